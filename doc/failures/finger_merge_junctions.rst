Finger merge moved source junctions onto the drain
==================================================

The finger merge grouped the fingers of the extracted ota by the unordered pair of their nets, but
summed the ad, as, pd and ps fields by their labels. Magic writes roughly half the fingers of a device
with drain and source the other way round, so the merged device carried the mean of its drain and source
junctions on both sides. In ``make layout`` at commit 0e6c29f the cascodes xmn3 and xmn4 came out with
25.52 um2 on drain and source where the layout has 24.32 um2 of drain and 26.72 um2 of source, and xmp5
and xmp6 with 31.9 um2 on both sides against 30.4 and 33.4, so each output carried 2.7 um2 of junction
that belongs to the fold and load nodes. The tail, the loads and the pmos boost sinks were shifted the
same way. The unit test asserted the same wrong sum (1.5 um2 of drain area for three fingers, one of
them reversed, where the drain has 1.25 um2), so it passed.

Each finger's junctions are now summed by net, in the drain and source order of the schematic device (or
of the group's first finger where the schematic has no such device): a finger written the other way
round gives its ad and pd to the source side and its as and ps to the drain side. The test asserts the
true totals on each side, and a new test with a reversed finger whose two sides differ fails on the old
merge.
