First integrator alone, integrating its own offset with zero input and an alternating DAC

* Phases, bias lines and next-stage load as in the int1 settle bench. After 16 cycles of reset the
* input is zero and the DAC alternates between +FS and -FS, so w1 moves only by the input-referred
* offset (OTA1, charge injection and clock feed-through) times a1 each cycle. The drift over eight
* cycles gives the offset.

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50
vinp inps 0 0.35
rinp inps inp 100
vinn inns 0 0.35
rinn inns inn 100
vw2p w2p 0 0.5
vw2n w2n 0 0.5

* PHASES
vp1r p1r 0 pulse(0 1 1n 0.3n 0.3n 49.5n 100n)
vp1er p1er 0 pulse(0 1 1n 0.3n 0.3n 48.7n 100n)
vp2r p2r 0 pulse(0 1 52n 0.3n 0.3n 47.7n 100n)
vdacr dacr 0 pulse(0 1 52.3n 0.3n 0.3n 47.4n 100n)
* The decision changes in phase 1, 10 ns into each cycle, so no DAC pulse is cut short.
bodd odd 0 v = floor((time - 10n)/100n) - 2*floor((time - 10n)/200n)
bp1 p1 0 v = v(vdd)*v(p1r)
bp1e p1e 0 v = v(vdd)*v(p1er)
bp2 p2 0 v = v(vdd)*v(p2r)
bdacp dacp 0 v = v(vdd)*v(dacr)*v(odd)
bdacn dacn 0 v = v(vdd)*v(dacr)*(1 - v(odd))
brst rsti 0 v = time < 1625n ? v(vdd) : 0
bp1b p1b 0 v = v(vdd) - v(p1)
bp1eb p1eb 0 v = v(vdd) - v(p1e)
bp2b p2b 0 v = v(vdd) - v(p2)
bdacnb dacnb 0 v = v(vdd) - v(dacn)
bdacpb dacpb 0 v = v(vdd) - v(dacp)
brstb rstb 0 v = v(vdd) - v(rsti)

* BIAS LINES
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

* DEVICE
xint1 inp inn w2p w2n w1p w1n refp refn p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb rsti rstb
+ vbp vbpc vbnc vbn vcmb vdd 0 int1

* NEXT STAGE
cwp w1p 0 30f
cwn w1n 0 30f
sloadp w1p loadp p1 0 sw1
sloadn w1n loadn p1 0 sw1
cloadp loadp 0 0.9p
cloadn loadn 0 0.9p
sresp loadp lref p2 0 sw1
sresn loadn lref p2 0 sw1
vlref lref 0 0.5
.model sw1 sw vt=0.9 vh=0.1 ron=200 roff=1e12

.tran 1n 2600n

.control
save v(w1p) v(w1n)
run
let w1 = v(w1p) - v(w1n)
meas tran w1start find w1 at=1799n
meas tran w1end find w1 at=2599n
* a1 = C1/Ci1 = 1/4 as drawn; the drift over eight cycles is 8 a1 times the offset.
let drift_mv = 1000*(w1end - w1start)/8
let offset_mv = drift_mv/0.25
print drift_mv offset_mv
.endc
.end
