* Schematic of a small cell for the finger-merge tests
.subckt pair inp inn outp outn vdd vss
xa mid inp outp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.74 as=1.74 pd=12 ps=12 ; three fingers
xb mid inn outn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.74 as=1.74 pd=12 ps=12
xt mid bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8 ps=8
.ends pair

.subckt cell inp inn outp outn bias vdd vss
xamp inp inn outp outn vdd vss pair
xc outp outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cell
