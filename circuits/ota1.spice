.subckt ota1 inp inn outp outn ctl vbp vbpc vbnc vbn vdd vss
* Every device is a whole number of fingers of the replica in the bias cell, so each branch is a multiple of 5 uA.

* TAIL AND INPUT PAIR
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=40 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; 200 uA, Vdsat near 0.23 V for 0.3 V of room at ss_cold
xinp fold_n inp tail vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; wide for a low Vsg at a 0.1 V gate, area for flicker
xinn fold_p inn tail vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; matches xinp

* NMOS SINKS AND CASCODES
xsinkp fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=150.5 l=3 nf=35 ad=43.645 as=43.645 pd=301.58 ps=301.58 ; 175 uA, long and large for flicker and output resistance
xsinkn fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=150.5 l=3 nf=35 ad=43.645 as=43.645 pd=301.58 ps=301.58 ; matches xsinkp
xncasp outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=75 l=0.6 nf=15 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; 75 uA, low Vdsat, short enough for the fold pole
xncasn outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=75 l=0.6 nf=15 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; matches xncasp

* PMOS CASCODES AND LOADS
xpcasp outp vbpc top_p vdd sky130_fd_pr__pfet_01v8 w=90 l=0.35 nf=15 ad=26.1 as=26.1 pd=180.58 ps=180.58 ; wide and short for the least Vsg under the load
xpcasn outn vbpc top_n vdd sky130_fd_pr__pfet_01v8 w=90 l=0.35 nf=15 ad=26.1 as=26.1 pd=180.58 ps=180.58 ; matches xpcasp
xloadp top_p ctl vdd vdd sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 nf=15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08 ; narrow for a large Vsg, so ctl stays low
xloadn top_n ctl vdd vdd sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 nf=15 ad=5.8725 as=5.8725 pd=41.08 ps=41.08 ; matches xloadp

* OUTPUT COMPENSATION
xcompp outp vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 ; 150 fF, holds phase-1 margin when C1 leaves
xcompn outn vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 ; matches xcompp
.ends ota1
