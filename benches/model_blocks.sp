Loop coefficients of the blocks as built, under a chosen input and decision sequence
* The comparator stays as the summer's load, but the DAC gates follow decisions from sequence.spice,
* which also holds the input. Both integrators and the summer are wired as in the top level, so w1,
* w2 and the summer output can be fitted to the loop's difference equations.

.include sequence.spice

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50
rinp inps inp 100
rinn inns inn 100
vhost host 0 {vdd}
iibias host ibias 10u
vslow slow 0 0
vpd pd 0 0
vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} 1625n {vdd} 1626n 0)
rrst rsts rst 50

* BLOCKS
xbias ibias slow pd vbp vbpc vbnc vbn vcmb vdd 0 bias
xclock clk rst pd outp outn clkc p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb p2d p2db rsti rstb vdd 0 clockgen
xint1 inp inn w2p w2n w1p w1n refp refn p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb rsti rstb
+ vbp vbpc vbnc vbn vcmb vdd 0 int1
xint2 w1p w1n w2p w2n refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vbp vbpc vbnc vbn vcmb vdd 0 int2
xquant inp inn w1p w1n w2p w2n refp refn p1 p1b p2d p2db clkc pd compp compn compd vdd 0 quantizer

* ROUTES BETWEEN BLOCKS, AS IN THE TOP LEVEL
cwinp inp 0 20f
cwinn inn 0 20f
cww1p w1p 0 30f
cww1n w1n 0 30f
cww2p w2p 0 15f
cww2n w2n 0 15f
cwrefp refp 0 30f
cwrefn refn 0 30f

.option klu
.tran 1n {tstop}

.control
save v(vdd) v(p2) v(inp) v(inn) v(w1p) v(w1n) v(w2p) v(w2n) v(xquant.cmpp) v(xquant.cmpn)
run
set wr_singlescale
set wr_vecnames
let x = v(inp) - v(inn)
let w1 = v(w1p) - v(w1n)
let w2 = v(w2p) - v(w2n)
let y = v(xquant.cmpp) - v(xquant.cmpn)
let p2n = v(p2)/v(vdd)
wrdata blocks.txt p2n x w1 w2 y
.endc
.end
