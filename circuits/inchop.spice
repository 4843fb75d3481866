* Input chopper
.subckt inchop inp inn chop p2 p2b outp outn vdd vss

* CHOP LATCH
* Transparent while p2 is high, when neither C1 nor Cx takes charge from the input.
xdin_n chop p2 m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on p2
xdin_p chop p2b m vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on p2b
xmb_n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives two gate pairs
xmb_p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two gate pairs
xq_n q mb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives two gate pairs
xq_p q mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two gate pairs
xfb_n q p2b m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds while p2 is low
xfb_p q p2 m vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds while p2 is low

* GATE DRIVE
* Each pair's NAND waits for the other pair's NAND output, so a pair closes only after the other
* has opened, and the host's inputs are never joined. The latch changes only while p2 is high,
* so a swap lands between samples, and between swaps the latched pair stays closed, which keeps
* the sampling paths driven from the pins.
xsb_n1 sb xb sba vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; waits for the crossed pair
xsb_n2 sba mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xsb_p1 sb xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; opens at once
xsb_p2 sb mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two 2 um gates and the inverter
xs_n s sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two 8 um gates
xs_p s sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; two 8 um gates
xxb_n1 xb sb xba vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; waits for the straight pair
xxb_n2 xba q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xxb_p1 xb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; opens at once
xxb_p2 xb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two 2 um gates and the inverter
xx_n x xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two 8 um gates
xx_p x xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; two 8 um gates

* STRAIGHT AND CROSSED PAIRS
* Only the NMOS conducts near 0.6 V at 1.62 V. At 8 um it takes about 440 ohm at ss_hot, which
* leaves the path to C1 near 860 ohm of its 1 kohm. Every gate is the same size and each output
* has one straight and one crossed gate, so both outputs take the same charge at every edge.
xsp inp outp s sb vdd vss tgate wn=8 wp=2
xsn inn outn s sb vdd vss tgate wn=8 wp=2
xxp inp outn x xb vdd vss tgate wn=8 wp=2
xxn inn outp x xb vdd vss tgate wn=8 wp=2
.ends inchop
