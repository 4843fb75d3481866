* Non-overlapping clock generator and DAC gates
.subckt clockgen clk rst pd outp outn clkc p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb p2d p2db rsti rstb vdd vss

* CLOCK INPUT
* Both first stages are NANDs with pdb, so in power-down clkb and clkd are both held high,
* x1 and x2 both low, and p1, p2 and every DAC gate stay low whatever clk does.
xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives four gates
xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; drives four gates
xclkb_n1 clkb clk clkba vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the inverter's
xclkb_n2 clkba pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the inverter's
xclkb_p1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; rise as fast as fall
xclkb_p2 clkb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds clkb high in power-down
xclkd_n1 clkd clkb clkda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the inverter's
xclkd_n2 clkda pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the inverter's
xclkd_p1 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; rise as fast as fall
xclkd_p2 clkd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds clkd high in power-down

* FEEDBACK DELAYS
* Each phase is enabled only after the other has fallen at its loaded output, and these
* long-channel inverters set most of the non-overlap.
xf1a_n f1a p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; delay stage
xf1a_p f1a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; delay stage
xf1_n f1 f1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; delay stage
xf1_p f1 f1a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; delay stage
xf2a_n f2a p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; delay stage
xf2a_p f2a p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; delay stage
xf2_n f2 f2a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; delay stage
xf2_p f2 f2a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; delay stage

* PHASE 1
* p1 is x1 OR a delayed x1, so it rises with p1e but falls one delay later.
xx1_n1 x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR2, fanout 4
xx1_n2 x1 f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR2, fanout 4
xx1_p1 x1a clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair
xx1_p2 x1 f2 x1a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair
xe1_n e1 x1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives p1e, the delay, the NAND and clkc
xe1_p e1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; rise as fast as fall
xp1e_n p1e e1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 pF line
xp1e_p p1e e1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.2 pF line
xe2_n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xe2_p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fanout 4
xp1eb_n p1eb e2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 pF line
xp1eb_p p1eb e2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.2 pF line
xd1_n d1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sets the p1e lead
xd1_p d1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; sets the p1e lead
xd2_n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sets the p1e lead
xd2_p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; sets the p1e lead
xnp1_n1 np1 e1 np1a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series pair, fanout 4
xnp1_n2 np1a d2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series pair, fanout 4
xnp1_p1 np1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 4
xnp1_p2 np1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 4
xa1_n a1 np1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 4 into the driver
xa1_p a1 np1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fanout 4 into the driver
xp1_n p1 a1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.5 pF line
xp1_p p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.5 pF line
xb1_n b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 4 into the driver
xb1_p b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fanout 4 into the driver
xp1b_n p1b b1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.5 pF line
xp1b_p p1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.5 pF line

* PHASE 2
xx2_n1 x2 clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR2, as x1
xx2_n2 x2 f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR2, as x1
xx2_p1 x2a clkd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair
xx2_p2 x2 f1 x2a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair
xe3_n e3 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xe3_p e3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fanout 4
xm2_n m2 e3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stands for the NAND of phase 1
xm2_p m2 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stands for the NAND of phase 1
xa2_n a2 m2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 4 into the driver
xa2_p a2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fanout 4 into the driver
xp2_n p2 a2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.5 pF line
xp2_p p2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.5 pF line
xb2_n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 4 into the driver
xb2_p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fanout 4 into the driver
xp2b_n p2b b2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.5 pF line
xp2b_p p2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.5 pF line

* DAC GATES
xndp_n1 ndp p2 ndpa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, fanout 4
xndp_n2 ndpa outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, fanout 4
xndp_p1 ndp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 4
xndp_p2 ndp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 4
xdacp_n dacp ndp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.15 pF line
xdacp_p dacp ndp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.15 pF line
xqp_n qp ndp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xqp_p qp ndp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fanout 4
xdacpb_n dacpb qp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.15 pF line
xdacpb_p dacpb qp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.15 pF line
xndn_n1 ndn p2 ndna vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, fanout 4
xndn_n2 ndna outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, fanout 4
xndn_p1 ndn p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 4
xndn_p2 ndn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 4
xdacn_n dacn ndn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.15 pF line
xdacn_p dacn ndn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.15 pF line
xqn_n qn ndn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xqn_p qn ndn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fanout 4
xdacnb_n dacnb qn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.15 pF line
xdacnb_p dacnb qn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.15 pF line
xnone_n1 none outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the comparator
xnone_n2 none outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the comparator
xnone_p1 nonea outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair
xnone_p2 none outn nonea vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair
xany_n any none vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xany_p any none vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fanout 4
xndd_n1 ndd p2 ndda vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series pair, fanout 4
xndd_n2 ndda any vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series pair, fanout 4
xndd_p1 ndd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 4
xndd_p2 ndd any vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout 4
xp2d_n p2d ndd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.3 pF line
xp2d_p p2d ndd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 0.3 pF line
xqd_n qd ndd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fanout 4
xqd_p qd ndd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fanout 4
xp2db_n p2db qd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 0.3 pF line
xp2db_p p2db qd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 0.3 pF line

* COMPARATOR CLOCK
* clkc is x1 AND NOT busy, so the comparator is reset only once every DAC gate is low.
xidle_n1 idle dacp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the gate lines
xidle_n2 idle dacn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the gate lines
xidle_n3 idle p2d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the gate lines
xidle_p1 idlea dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series triple
xidle_p2 idleb dacn idlea vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series triple
xidle_p3 idle p2d idleb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series triple
xbusy_n busy idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives one NOR input
xbusy_p busy idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives one NOR input
xc0_n1 c0 e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR2, fanout 4
xc0_n2 c0 busy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR2, fanout 4
xc0_p1 c0a busy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair
xc0_p2 c0 e1 c0a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair
* c1 is NOR(c0, pd), so power-down holds clkc high and the comparator in reset.
xc1_n1 c1 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xc1_n2 c1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xc1_p1 c1a pd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series pair
xc1_p2 c1 c0 c1a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series pair
xclkc_n clkc c1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; comparator tail and resets
xclkc_p clkc c1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; comparator tail and resets

* RESET
xr1_n r1 rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the input
xr1_p r1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; light load on the input
xrsti_n rsti r1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 pF line
xrsti_p rsti r1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.2 pF line
xr2_n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4
xr2_p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fanout 4
xrstb_n rstb r2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 pF line
xrstb_p rstb r2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.2 pF line
.ends clockgen
