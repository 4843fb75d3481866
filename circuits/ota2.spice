.subckt ota2 inp inn outp outn ctl vbp vbpc vbnc vbn vdd vss
* Every device is a whole number of fingers of the replica in the bias cell, so each branch is a multiple of 5 uA.

* TAIL AND INPUT PAIR
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 80 uA, same density as the OTA1 tail
xinp fold_n inp tail vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; small input capacitance next to C2 and Ci2
xinn fold_p inn tail vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; matches xinp

* NMOS SINKS AND CASCODES
xsinkp fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=64.5 l=3 nf=15 ad=18.705 as=18.705 pd=129.58 ps=129.58 ; 75 uA
xsinkn fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=64.5 l=3 nf=15 ad=18.705 as=18.705 pd=129.58 ps=129.58 ; matches xsinkp
xncasp outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=35 l=0.6 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; 35 uA
xncasn outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=35 l=0.6 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58 ; matches xncasp

* PMOS CASCODES AND LOADS
xpcasp outp vbpc top_p vdd sky130_fd_pr__pfet_01v8 w=42 l=0.35 nf=7 ad=12.18 as=12.18 pd=84.58 ps=84.58 ; 35 uA at the OTA1 density
xpcasn outn vbpc top_n vdd sky130_fd_pr__pfet_01v8 w=42 l=0.35 nf=7 ad=12.18 as=12.18 pd=84.58 ps=84.58 ; matches xpcasp
xloadp top_p ctl vdd vdd sky130_fd_pr__pfet_01v8 w=9.45 l=1.5 nf=7 ad=2.7405 as=2.7405 pd=19.48 ps=19.48 ; same gate level as the OTA1 loads
xloadn top_n ctl vdd vdd sky130_fd_pr__pfet_01v8 w=9.45 l=1.5 nf=7 ad=2.7405 as=2.7405 pd=19.48 ps=19.48 ; matches xloadp

.ends ota2
