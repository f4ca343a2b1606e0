Slow NMOS boost loaded the output
=================================

With a 240 um by 0.7 um NMOS cascode, the cascode gate carried about 1 pF and its boost amplifier
crossed unity near 16 MHz. Above that frequency the boosted output resistance falls like a
capacitor, so the OTA output looked like 0.8 pF to 1.3 pF more load, the loop of INT1 in its
integrating phase crossed at 72 MHz, and the doublet would have left a settling tail of about
10 ns. The cascode was shortened to 128 um by 0.3 um and the boost was rebuilt as a common-gate
sense stage with a fast mirror, which moves the boost bandwidth above the main loop.
