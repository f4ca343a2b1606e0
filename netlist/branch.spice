* switched-capacitor branch of 0.5 pF: the driven plate takes a in phase s and b in phase t,
* the top plate rests on vcmi in phase s and joins the virtual ground vg in phase t, so each
* cycle moves C (v(a) - v(b)) into vg. The top-plate switches run on the early phases, which
* open first (bottom-plate sampling). They are the smaller tg_top, since the share of their channel
* charge that stays on the capacitor moves with the driven plate's gate resistance.
.subckt branch a b vg vcmi s sb se seb t tb te teb vdd vss
xsa a bot s sb vdd vss tg
xsb b bot t tb vdd vss tg
xsr top vcmi se seb vdd vss tg_top
xsv top vg te teb vdd vss tg_top

* five 8 um units, matched to the 16-unit integrating capacitors
xc1 top bot cap_cmim w=8u l=8u
xc2 top bot cap_cmim w=8u l=8u
xc3 top bot cap_cmim w=8u l=8u
xc4 top bot cap_cmim w=8u l=8u
xc5 top bot cap_cmim w=8u l=8u

* bottom plate, about 1 fF a unit, and wiring
cbot bot vss 5f
cwbot bot vss 4f
cwtop top vss 3f
.ends branch

* the input branch samples the DAC through two gates in parallel. the gate's on-resistance moves
* with the signal and sets the sample's tracking lag, a source of the third harmonic at slow_cold.
.subckt input_branch a b vg vcmi s sb se seb t tb te teb vdd vss
xsa1 a bot s sb vdd vss tg
xsa2 a bot s sb vdd vss tg
xsb b bot t tb vdd vss tg
xsr top vcmi se seb vdd vss tg_top
xsv top vg te teb vdd vss tg_top

* five 8 um units, as branch
xc1 top bot cap_cmim w=8u l=8u
xc2 top bot cap_cmim w=8u l=8u
xc3 top bot cap_cmim w=8u l=8u
xc4 top bot cap_cmim w=8u l=8u
xc5 top bot cap_cmim w=8u l=8u

* bottom plate with the second gate's junctions, and wiring
cbot bot vss 5f
cwbot bot vss 6f
cwtop top vss 3f
.ends input_branch

* output padding of INT1 and INT2, top plates on the outputs, bottom plates on vss. Less padding lets the
* channel charge of the bottom-plate gates kick the outputs past the swing budget as their integrating
* phase ends, more holds settling past 11 ns at slow_cold.
* 0.8 pF a side on INT1
.subckt padding_int1 outp outn vss
xcp outp vss cap_cmim w=23u l=23u
xcn outn vss cap_cmim w=23u l=23u
.ends padding_int1

* 0.3 pF a side on INT2, since its 3.2 pF integrating capacitor holds the loop by itself
.subckt padding_int2 outp outn vss
xcp outp vss cap_cmim w=14u l=14u
xcn outn vss cap_cmim w=14u l=14u
.ends padding_int2
