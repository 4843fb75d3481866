* Lowfeed modulator, top level
.subckt lowfeed vdd vss inp inn refp refn ibias clk rst slow pd chop dout
xbias ibias slow pd vbp vbpc vbnc vbn vcmb vdd vss bias
xclock clk rst pd outp outn clkc p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb p2d p2db rsti rstb vdd vss clockgen
xchop inp inn chop p2 p2b inpc innc vdd vss inchop
xint1 inpc innc w2p w2n w1p w1n refp refn p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb rsti rstb
+ vbp vbpc vbnc vbn vcmb vdd vss int1
xint2 w1p w1n w2p w2n refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vbp vbpc vbnc vbn vcmb vdd vss int2
xquant inpc innc w1p w1n w2p w2n refp refn p1 p1b p2d p2db clkc pd outp outn dout vdd vss quantizer

* ROUTES BETWEEN BLOCKS
* The first integrator's own wiring comes from its extracted layout. These are the routes
* to the second integrator, the quantizer and the pins.
cwinp inp vss 5f         $ pin to the chopper
cwinn inn vss 5f
cwinpc inpc vss 20f      $ chopper to int1 and summer
cwinnc innc vss 20f
cww1p w1p vss 30f        $ int1 to int2 and summer
cww1n w1n vss 30f
cww2p w2p vss 15f        $ int2 back to Cg and summer
cww2n w2n vss 15f
cwrefp refp vss 30f
cwrefn refn vss 30f
cwoutp outp vss 5f       $ quantizer to the DAC gates
cwoutn outn vss 5f
cwdout dout vss 5f       $ quantizer to the pin
.ends lowfeed
