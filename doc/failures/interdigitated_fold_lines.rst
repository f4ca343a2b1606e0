Interdigitated sinks coupled one fold node to cmfb
==================================================

In the first common-centroid draw of the ota, each fold-sink device carried its trimp line along the
bottom edge, next to the cmfb gate line, and its trimn line along the top edge, next to the vbn gate
line. Both lines lay 0.27 um from the gate lines over the whole device. Magic's extraction (``make
layout``, every wiring capacitor of a net summed) gave 54.8 fF from trimp to cmfb against 8.9 fF from
trimn, 163.5 fF and 164.7 fF of wiring on the fold nodes against 122.5 fF and 126.2 fF in the mirrored
draw of commit 0e6c29f, and 90.2 fF on pn against 69.3 fF on pp, since the load devices had the same
fault with the vbp line. DRC and LVS were clean.

The drain lines of the sinks now keep 1 um from each device edge and those of the loads 0.6 um, and the
two drain lines swap places between the left and the right devices, so each fold node and each load node
sees the same gate lines over the same length. In the extraction of commit 3c5202e the fold nodes carry
132.0 fF and 135.3 fF, with 13.2 fF and 14.2 fF to cmfb, and pp and pn 78.5 fF and 79.8 fF.
