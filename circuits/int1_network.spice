* Switched-capacitor network of the first integrator: C1, Cg, Ci1 and reset
.subckt int1_network inp inn w2p w2n sp sn w1p w1n refp refn p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb
+ rsti rstb vdd vss

* C1, POSITIVE BRANCH INTO SN
* Samples inp and dumps against the positive-side DAC level, so w1p gains a1 (inp - vdac).
xsip inp c1lp p1 p1b vdd vss tgate wn=8 wp=4          $ input path under 1 kohm at ss_cold
xsdpp refp c1lp dacp dacpb vdd vss tgate wn=16 wp=8   $ 0.6 V reference, widest; sized for the extracted layout's settling
xsdnp refn c1lp dacn dacnb vdd vss tgate wn=4 wp=2    $ 0.1 V, NMOS strong
xsr1p c1rp refn p1e p1eb vdd vss tgate wn=4 wp=2      $ bottom-plate switch opens first
xsr2p c1rp sn p2 p2b vdd vss tgate wn=16 wp=2         $ in the phase-2 series path, as wide as the DAC switch
xc1p1 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 8 units of 250 fF, top plate on the summing side
xc1p2 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p3 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p4 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p5 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p6 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p7 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p8 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C1, NEGATIVE BRANCH INTO SP
xsin inn c1ln p1 p1b vdd vss tgate wn=8 wp=4
xsdpn refn c1ln dacp dacpb vdd vss tgate wn=4 wp=2
xsdnn refp c1ln dacn dacnb vdd vss tgate wn=16 wp=8
xsr1n c1rn refn p1e p1eb vdd vss tgate wn=4 wp=2
xsr2n c1rn sp p2 p2b vdd vss tgate wn=16 wp=2
xc1n1 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n2 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n3 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n4 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n5 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n6 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n7 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n8 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* RESONATOR CAP CG
* Cg is one 13 fF plate a side, too small to split 4 : 1, so its left plates are shorted in
* phase 2 instead. They held the w2 common mode in phase 1, so no common-mode charge moves.
xsgp w2n cglp p1 p1b vdd vss tgate wn=1 wp=1          $ crossed, for -g1 w2
xsgn w2p cgln p1 p1b vdd vss tgate wn=1 wp=1
xsgs cglp cgln p2 p2b vdd vss tgate wn=1 wp=1
xsgr1p cgrp refn p1e p1eb vdd vss tgate wn=1 wp=1
xsgr2p cgrp sn p2 p2b vdd vss tgate wn=1 wp=1
xsgr1n cgrn refn p1e p1eb vdd vss tgate wn=1 wp=1
xsgr2n cgrn sp p2 p2b vdd vss tgate wn=1 wp=1
xcgp cgrp cglp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4   $ 13 fF, g1 = Cg/Ci1
xcgn cgrn cgln sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4

* INTEGRATING CAP CI1, 32 UNITS A SIDE
xcip01 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip02 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip03 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip04 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip05 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip06 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip07 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip08 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip09 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip10 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip11 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip12 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip13 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip14 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip15 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip16 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip17 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip18 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip19 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip20 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip21 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip22 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip23 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip24 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip25 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip26 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip27 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip28 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip29 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip30 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip31 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip32 sn w1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin01 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin02 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin03 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin04 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin05 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin06 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin07 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin08 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin09 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin10 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin11 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin12 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin13 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin14 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin15 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin16 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin17 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin18 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin19 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin20 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin21 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin22 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin23 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin24 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin25 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin26 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin27 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin28 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin29 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin30 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin31 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin32 sp w1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* RESET
* The outputs are shorted and the summing nodes tied to refn, while the clock and the CMFB keep
* running. That clears the differential charge on Ci1 and leaves both common modes at their
* working levels, the summing nodes at refn and the outputs at 0.50 V from the CMFB.
xsrst w1p w1n rsti rstb vdd vss tgate wn=4 wp=4        $ clears 8 pF within a cycle
xsrsp sp refn rsti rstb vdd vss tgate wn=2 wp=1
xsrsn sn refn rsti rstb vdd vss tgate wn=2 wp=1
.ends int1_network
