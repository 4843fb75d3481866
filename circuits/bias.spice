.subckt bias ibias slow pd vbp vbpc vbnc vbn vcmb vdd vss
* Each gate line comes from replicas made of the same fingers as the OTA devices, at 5 uA a finger in fast mode.

* MODE AND POWER-DOWN LOGIC
* fast = NOR(slow, pd) closes the three switched units, pdb closes the always-on unit.
xpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic only
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic only
xfastp1 fasta slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xfastp2 fast pd fasta vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xfastn1 fast slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic only
xfastn2 fast pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic only
xfastbp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic only
xfastbn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic only

* REFERENCE AND SWITCHED MIRROR UNITS
* The eight reference units share one closed switch eight unit switches wide, so every unit sees the same drop.
* In power-down the reference keeps its switch, so the host current still has its diode and ibias stays near 0.6 V.
xref ibias ibias rs vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; eight units take the 10 uA
xsref rs vss vdd vss vdd vss tgate wn=8 wp=8 ; always closed, eight unit switches wide
xunit0 vbp ibias us0 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA unit, long for matching
xsunit0 us0 vss pdb pd vdd vss tgate wn=1 wp=1 ; opens in power-down only, keeps the quarter in slow mode
xunit1 vbp ibias us1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA unit
xsunit1 us1 vss fast fastb vdd vss tgate wn=1 wp=1 ; opens in slow mode, few mV drop at 1.25 uA
xunit2 vbp ibias us2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA unit
xsunit2 us2 vss fast fastb vdd vss tgate wn=1 wp=1
xunit3 vbp ibias us3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA unit
xsunit3 us3 vss fast fastb vdd vss tgate wn=1 wp=1

* TAIL GATE LINE
* The input-pair replica holds the tail replica near the source-drain voltage of the real tail.
xpm mast vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one tail finger
xir vbp vss mast vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one input-pair finger

* SINK GATE LINE
xpa vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one tail finger
xca vbn vbnc xa vss sky130_fd_pr__nfet_01v8 w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one NMOS cascode finger
xsa xa vbn vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=3 ad=1.247 as=1.247 pd=9.18 ps=9.18 ; one sink finger at the fold-node voltage

* NMOS CASCODE GATE LINE
xpb vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one tail finger
xdb vbnc vbnc yb vss sky130_fd_pr__nfet_01v8 w=5 l=0.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one NMOS cascode finger
xeb yb vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; triode, sets the fold node near 0.25 V

* PMOS CASCODE GATE LINE
* At ss_cold vbpc sits near 50 mV and xsc leaves saturation, which only lowers this branch current.
xtc zc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode, sets the load source-drain voltage
xuc vbpc vbpc zc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one PMOS cascode finger
xsc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=3 ad=1.247 as=1.247 pd=9.18 ps=9.18 ; one sink finger

* LOAD GATE REPLICA
xld zr vcmb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1.5 nf=2 ad=0.783 as=0.783 pd=5.98 ps=5.98 ; two load fingers for matching
xlc vcmb vbpc zr vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two PMOS cascode fingers
xls vcmb vbn vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=3 nf=2 ad=2.494 as=2.494 pd=17.78 ps=17.78 ; two sink fingers, 10 uA

* POWER-DOWN CLAMPS
* Each line goes to the rail that turns its devices off. The tail replica is tied to vss through the
* input-pair replica, so vbp is clamped at vdd and draws no current once the units are cut.
xclp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tails off
xclpc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS cascodes off
xclcm vcmb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load replica off
xcln vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks off
xclnc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NMOS cascodes off

.ends bias
