.subckt ota1 inp inn outp outn ctl vbp vbpc vbnc vbn vdd vss
* Every device is a whole number of fingers of the replica in the bias cell, so each branch is a multiple of 5 uA.

* TAIL AND INPUT PAIR
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=176 l=2 nf=44 ad=51.04 as=51.04 pd=352.58 ps=352.58 ; 220 uA, Vdsat near 0.23 V for 0.3 V of room at ss_cold
xinp fold_n inp tail vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58 ; wide for a low Vsg at a 0.1 V gate, area for flicker
xinn fold_p inn tail vdd sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=32 ad=74.24 as=74.24 pd=512.58 ps=512.58 ; matches xinp

* NMOS SINKS AND CASCODES
xsinkp fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=180.6 l=3 nf=42 ad=52.374 as=52.374 pd=361.78 ps=361.78 ; 210 uA, long and large for flicker and output resistance
xsinkn fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=180.6 l=3 nf=42 ad=52.374 as=52.374 pd=361.78 ps=361.78 ; matches xsinkp
xncasp outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=100 l=0.6 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; 100 uA, low Vdsat, short enough for the fold pole
xncasn outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=100 l=0.6 nf=20 ad=29 as=29 pd=200.58 ps=200.58 ; matches xncasp

* PMOS CASCODES AND LOADS
xpcasp outp vbpc top_p vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=20 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; wide and short for the least Vsg under the load
xpcasn outn vbpc top_n vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=20 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; matches xpcasp
xloadp top_p ctl vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 nf=20 ad=7.83 as=7.83 pd=54.58 ps=54.58 ; narrow for a large Vsg, so ctl stays low
xloadn top_n ctl vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5 nf=20 ad=7.83 as=7.83 pd=54.58 ps=54.58 ; matches xloadp

* OUTPUT COMPENSATION
xcompp outp vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 ; 150 fF, holds phase-1 margin when C1 leaves
xcompn outn vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 ; matches xcompp
.ends ota1
