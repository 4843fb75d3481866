* Switched-capacitor network of the second integrator: C2, Ci2 and reset
.subckt int2_network w1p w1n w2p w2n sp sn refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vdd vss

* C2, POSITIVE BRANCH INTO SN
* The left plate is split 4 : 1 between refp and refn in phase 2, which holds the
* 0.50 V common-mode charge that it sampled from w1p, so OTA2's summing node stays at refn.
xsap w1p c2lap p1 p1b vdd vss tgate wn=4 wp=4         $ w1 reaches 0.65 V, PMOS helps there
xsbp w1p c2lbp p1 p1b vdd vss tgate wn=2 wp=2         $ one unit only
xsrap c2lap refp p2 p2b vdd vss tgate wn=4 wp=2        $ 0.6 V into 400 fF
xsrbp c2lbp refn p2 p2b vdd vss tgate wn=2 wp=1        $ 0.1 V into 100 fF
xsr1p c2rp refn p1e p1eb vdd vss tgate wn=4 wp=2      $ bottom-plate switch
xsr2p c2rp sn p2 p2b vdd vss tgate wn=4 wp=2          $ near 0.1 V, NMOS strong
xc2p1 c2rp c2lap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ 100 fF units, 4 to refp
xc2p2 c2rp c2lap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2p3 c2rp c2lap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2p4 c2rp c2lap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2p5 c2rp c2lbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92   $ 1 to refn

* C2, NEGATIVE BRANCH INTO SP
xsan w1n c2lan p1 p1b vdd vss tgate wn=4 wp=4
xsbn w1n c2lbn p1 p1b vdd vss tgate wn=2 wp=2
xsran c2lan refp p2 p2b vdd vss tgate wn=4 wp=2
xsrbn c2lbn refn p2 p2b vdd vss tgate wn=2 wp=1
xsr1n c2rn refn p1e p1eb vdd vss tgate wn=4 wp=2
xsr2n c2rn sp p2 p2b vdd vss tgate wn=4 wp=2
xc2n1 c2rn c2lan sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2n2 c2rn c2lan sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2n3 c2rn c2lan sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2n4 c2rn c2lan sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2n5 c2rn c2lbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* INTEGRATING CAP CI2, 10 UNITS A SIDE
xcip01 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip02 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip03 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip04 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip05 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip06 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip07 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip08 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip09 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip10 sn w2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin01 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin02 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin03 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin04 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin05 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin06 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin07 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin08 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin09 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin10 sp w2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* RESET
* As in the first integrator, outputs shorted and summing nodes at refn while the CMFB runs.
xsrst w2p w2n rsti rstb vdd vss tgate wn=2 wp=2        $ clears 1 pF within a cycle
xsrsp sp refn rsti rstb vdd vss tgate wn=1 wp=1
xsrsn sn refn rsti rstb vdd vss tgate wn=1 wp=1
.ends int2_network
