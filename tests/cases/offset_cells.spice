* Cells for the offset-share tests: an extracted int1 with two P-input fingers and one N-input finger,
* a schematic int1, and a switch whose drain is sp.
.subckt int1 inp inn sp sn w1p w1n vdd vss
X1 xota_tail sp xota_fold_n vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X2 xota_fold_n sp xota_tail vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X3 xota_tail sn xota_fold_p vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X4 xnet_c1rn p2 sp vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw1 sp vss 1e-15
.ends
.subckt int1_schematic sp sn
xota sp sn w1p w1n ctl vbp vbpc vbnc vbn vdd vss ota1
.ends
.subckt other sp sn
X1 tail sp fold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
.ends
