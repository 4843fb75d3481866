.subckt cmfb outp outn ctl vcmb refp refn p1 p1b p2 p2b vdd vss
* Cs is refreshed in p1 and shares charge with Cc in p2. Its left plate is split 4 : 1 between refp and refn,
* so it holds 0.50 V against vcmb without a source of its own.

* P SIDE
xccp0 outp ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; Cc, eight 13 fF units
xccp1 outp ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccp2 outp ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccp3 outp ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccp4 outp ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccp5 outp ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccp6 outp ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccp7 outp ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsp0 shp srp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; Cs, four units to refp
xcsp1 shp srp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsp2 shp srp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsp3 shp srp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsp4 slp srp sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; Cs, one unit to refn
xsp1 shp refp p1 p1b vdd vss tgate wn=1 wp=1 ; small switches, these nodes carry only charge
xsp2 slp refn p1 p1b vdd vss tgate wn=1 wp=1
xsp3 srp vcmb p1 p1b vdd vss tgate wn=1 wp=1
xsp4 shp outp p2 p2b vdd vss tgate wn=1 wp=1
xsp5 slp outp p2 p2b vdd vss tgate wn=1 wp=1
xsp6 srp ctl p2 p2b vdd vss tgate wn=1 wp=1

* N SIDE
xccn0 outn ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; Cc, eight 13 fF units
xccn1 outn ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccn2 outn ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccn3 outn ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccn4 outn ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccn5 outn ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccn6 outn ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xccn7 outn ctl sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsn0 shn srn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; Cs, four units to refp
xcsn1 shn srn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsn2 shn srn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsn3 shn srn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xcsn4 sln srn sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; Cs, one unit to refn
xsn1 shn refp p1 p1b vdd vss tgate wn=1 wp=1 ; small switches, these nodes carry only charge
xsn2 sln refn p1 p1b vdd vss tgate wn=1 wp=1
xsn3 srn vcmb p1 p1b vdd vss tgate wn=1 wp=1
xsn4 shn outn p2 p2b vdd vss tgate wn=1 wp=1
xsn5 sln outn p2 p2b vdd vss tgate wn=1 wp=1
xsn6 srn ctl p2 p2b vdd vss tgate wn=1 wp=1
.ends cmfb
