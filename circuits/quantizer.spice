* Quantizer: passive summer and StrongARM comparator with its SR latch
.subckt quantizer inp inn w1p w1n w2p w2n refp refn p1 p1b p2d p2db clkc pd outp outn dout vdd vss
xsummer inp inn w1p w1n w2p w2n cmpp cmpn refp refn p1 p1b p2d p2db vdd vss summer
xcomp cmpp cmpn clkc pd outp outn dout vdd vss comparator
.ends quantizer
