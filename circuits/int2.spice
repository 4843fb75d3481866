* Second integrator
.subckt int2 w1p w1n w2p w2n refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vbp vbpc vbnc vbn vcmb vdd vss
xota sp sn w2p w2n ctl vbp vbpc vbnc vbn vdd vss ota2
xcmfb w2p w2n ctl vcmb refp refn p1 p1b p2 p2b vdd vss cmfb
xnet w1p w1n w2p w2n sp sn refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vdd vss int2_network

* WIRE AND PLATE LOADS
cww1p w1p vss 15f        $ wire estimate
cww1n w1n vss 15f        $ wire estimate
cwsp sp vss 10f          $ wire estimate
cwsn sn vss 10f          $ wire estimate
cww2p w2p vss 40f        $ 10 bottom plates and wire
cww2n w2n vss 40f        $ 10 bottom plates and wire
cwctl ctl vss 5f         $ wire estimate
cwrefp refp vss 15f      $ wire estimate
cwrefn refn vss 15f      $ wire estimate
cwp1 p1 vss 10f          $ wire estimate
cwp1b p1b vss 10f        $ wire estimate
cwp1e p1e vss 8f         $ wire estimate
cwp1eb p1eb vss 8f       $ wire estimate
cwp2 p2 vss 10f          $ wire estimate
cwp2b p2b vss 10f        $ wire estimate
cwrsti rsti vss 5f       $ wire estimate
cwrstb rstb vss 5f       $ wire estimate
.ends int2
