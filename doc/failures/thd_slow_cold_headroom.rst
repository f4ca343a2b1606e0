THD at slow_cold on the output stack's headroom
===============================================

At slow_cold the THD of a full-scale 625 kHz tone is -59.8 dB against the limit of -60 dB, while tt gives
-64.6 dB and fast_hot -74.4 dB. At 1.08 V the INT1 output swings from 0.318 V to 0.765 V about vcmo at
0.543 V. The regulated cascodes hold the fold nodes at 0.2 V above vss and the load drains at 0.2 V below
vdd, so with about 0.1 V across each cascode the output has room from 0.30 V to 0.78 V, and both peaks
reach the edge of it. The planned fix lowers both references in the bias cell to about 0.15 V (7.5 kOhm in
place of 10 kOhm) and checks the sinks' and loads' saturation, the DC gain and the phase margins again at
every corner. The row stays pending until then.
