* Bias lines of the integrator benches, each from a replica of one finger of the OTA device it
* drives, fed by an ideal source at the fast-mode current of the bias cell's branch. The bias cell
* holds transmission gates, which are not drawn on their own, so the benches of the drawn cells
* keep these replicas in its place. OTA1 and OTA2 share their finger sizes.
.subckt replica_bias vbp vbpc vbnc vbn vcmb vdd
ibp vbp 0 5u
xpm mast vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xir vbp 0 mast vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibn vdd vbn 5u
xca vbn vbnc xa 0 sky130_fd_pr__nfet_01v8 w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsa xa vbn 0 0 sky130_fd_pr__nfet_01v8 w=4.3 l=3 ad=1.247 as=1.247 pd=9.18 ps=9.18
ibnc vdd vbnc 5u
xdb vbnc vbnc yb 0 sky130_fd_pr__nfet_01v8 w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xeb yb vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
ibpc vbpc 0 5u
xtc zc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuc vbpc vbpc zc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
ibcm vcmb 0 10u
xld zr vcmb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1.5 nf=2 ad=0.783 as=0.783 pd=5.98 ps=5.98
xlc vcmb vbpc zr vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends replica_bias
