.subckt cint ap am bp bm vss
* ap/am take the top plates, on the virtual grounds; bp/bm the bottom plates, which carry the substrate
* capacitance and face the driven outputs
* 8 um square units, 16 a side: 97.3 fF each, 96 fF of area at the kit's 1.5 fF/um2 and 1.3 fF of edge
* the cell is simulated from its drawn layout, whose extraction adds the plate-to-substrate and wiring
* capacitance, so this schematic carries none and serves LVS
xcp1 ap bp cap_cmim w=8u l=8u
xcp2 ap bp cap_cmim w=8u l=8u
xcp3 ap bp cap_cmim w=8u l=8u
xcp4 ap bp cap_cmim w=8u l=8u
xcp5 ap bp cap_cmim w=8u l=8u
xcp6 ap bp cap_cmim w=8u l=8u
xcp7 ap bp cap_cmim w=8u l=8u
xcp8 ap bp cap_cmim w=8u l=8u
xcp9 ap bp cap_cmim w=8u l=8u
xcp10 ap bp cap_cmim w=8u l=8u
xcp11 ap bp cap_cmim w=8u l=8u
xcp12 ap bp cap_cmim w=8u l=8u
xcp13 ap bp cap_cmim w=8u l=8u
xcp14 ap bp cap_cmim w=8u l=8u
xcp15 ap bp cap_cmim w=8u l=8u
xcp16 ap bp cap_cmim w=8u l=8u
xcm1 am bm cap_cmim w=8u l=8u
xcm2 am bm cap_cmim w=8u l=8u
xcm3 am bm cap_cmim w=8u l=8u
xcm4 am bm cap_cmim w=8u l=8u
xcm5 am bm cap_cmim w=8u l=8u
xcm6 am bm cap_cmim w=8u l=8u
xcm7 am bm cap_cmim w=8u l=8u
xcm8 am bm cap_cmim w=8u l=8u
xcm9 am bm cap_cmim w=8u l=8u
xcm10 am bm cap_cmim w=8u l=8u
xcm11 am bm cap_cmim w=8u l=8u
xcm12 am bm cap_cmim w=8u l=8u
xcm13 am bm cap_cmim w=8u l=8u
xcm14 am bm cap_cmim w=8u l=8u
xcm15 am bm cap_cmim w=8u l=8u
xcm16 am bm cap_cmim w=8u l=8u

* the drawn array gets a ring of 28 dummy units with both plates on vss; they carry no charge,
* and LVS drops shorted dummies, so they are left out of the schematic
.ends cint
