* Passive summer ahead of the comparator
.subckt summer inp inn w1p w1n w2p w2n cmpp cmpn refp refn p1 p1b p2d p2db vdd vss

* POSITIVE SIDE
* Phase-2 switches wait for a decision (p2d), so the comparator inputs hold until it has one.
* Left plates are split so that phase 2 holds the common-mode charge of phase 1:
* 1 : 1 for x (0.35 V) and 4 : 1 for w1 and w2 (0.50 V).
xsxap inp cxap p1 p1b vdd vss tgate wn=2 wp=2          $ 25 fF settles in well under 1 ns
xsxbp inp cxbp p1 p1b vdd vss tgate wn=2 wp=2
xsxrap cxap refp p2d p2db vdd vss tgate wn=2 wp=2
xsxrbp cxbp refn p2d p2db vdd vss tgate wn=1 wp=1       $ 0.1 V, least switch
xcxap cmpp cxap sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386   $ 25 fF, Cx half
xcxbp cmpp cxbp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386

xs1ap w1p c1ap p1 p1b vdd vss tgate wn=2 wp=2          $ 320 fF, w1 up to 0.65 V
xs1bp w1p c1bp p1 p1b vdd vss tgate wn=1 wp=1          $ one 80 fF unit
xs1rap c1ap refp p2d p2db vdd vss tgate wn=2 wp=2
xs1rbp c1bp refn p2d p2db vdd vss tgate wn=1 wp=1
xc1ap1 cmpp c1ap sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175   $ 80 fF units, Cw1 = 400 fF
xc1ap2 cmpp c1ap sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc1ap3 cmpp c1ap sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc1ap4 cmpp c1ap sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc1bp cmpp c1bp sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175

xs2ap w2p c2ap p1 p1b vdd vss tgate wn=2 wp=2
xs2bp w2p c2bp p1 p1b vdd vss tgate wn=1 wp=1
xs2rap c2ap refp p2d p2db vdd vss tgate wn=2 wp=2
xs2rbp c2bp refn p2d p2db vdd vss tgate wn=1 wp=1
xc2ap1 cmpp c2ap sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175   $ Cw2 = 400 fF
xc2ap2 cmpp c2ap sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc2ap3 cmpp c2ap sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc2ap4 cmpp c2ap sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc2bp cmpp c2bp sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175

xsrp cmpp refn p2d p2db vdd vss tgate wn=2 wp=1         $ comparator common mode at refn, 0.85 pF in 2 ns

* NEGATIVE SIDE
xsxan inn cxan p1 p1b vdd vss tgate wn=2 wp=2
xsxbn inn cxbn p1 p1b vdd vss tgate wn=2 wp=2
xsxran cxan refp p2d p2db vdd vss tgate wn=2 wp=2
xsxrbn cxbn refn p2d p2db vdd vss tgate wn=1 wp=1
xcxan cmpn cxan sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
xcxbn cmpn cxbn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386

xs1an w1n c1an p1 p1b vdd vss tgate wn=2 wp=2
xs1bn w1n c1bn p1 p1b vdd vss tgate wn=1 wp=1
xs1ran c1an refp p2d p2db vdd vss tgate wn=2 wp=2
xs1rbn c1bn refn p2d p2db vdd vss tgate wn=1 wp=1
xc1an1 cmpn c1an sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc1an2 cmpn c1an sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc1an3 cmpn c1an sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc1an4 cmpn c1an sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc1bn cmpn c1bn sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175

xs2an w2n c2an p1 p1b vdd vss tgate wn=2 wp=2
xs2bn w2n c2bn p1 p1b vdd vss tgate wn=1 wp=1
xs2ran c2an refp p2d p2db vdd vss tgate wn=2 wp=2
xs2rbn c2bn refn p2d p2db vdd vss tgate wn=1 wp=1
xc2an1 cmpn c2an sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc2an2 cmpn c2an sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc2an3 cmpn c2an sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc2an4 cmpn c2an sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175
xc2bn cmpn c2bn sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175

xsrn cmpn refn p2d p2db vdd vss tgate wn=2 wp=1
.ends summer
