* First integrator
.subckt int1 inp inn w2p w2n w1p w1n refp refn p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb rsti rstb
+ vbp vbpc vbnc vbn vcmb vdd vss
xota sp sn w1p w1n ctl vbp vbpc vbnc vbn vdd vss ota1
xcmfb w1p w1n ctl vcmb refp refn p1 p1b p2 p2b vdd vss cmfb
xnet inp inn w2p w2n sp sn w1p w1n refp refn p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb rsti rstb vdd vss
+ int1_network
.ends int1
