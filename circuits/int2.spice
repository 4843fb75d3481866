* Second integrator
.subckt int2 w1p w1n w2p w2n refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vbp vbpc vbnc vbn vcmb vdd vss
xota sp sn w2p w2n ctl vbp vbpc vbnc vbn vdd vss ota2
xcmfb w2p w2n ctl vcmb refp refn p1 p1b p2 p2b vdd vss cmfb
xnet w1p w1n w2p w2n sp sn refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vdd vss int2_network

.ends int2
