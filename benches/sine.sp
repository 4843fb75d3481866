Lowfeed -6 dBFS sine, 2048 bits after 16 settling cycles
.include ../circuits/lowfeed.spice

* Five cycles of the input in 2048 clock periods, so the record is coherent.
.param tclk=100n
.param fin={5/(2048*tclk)}
.param trst={16.25*tclk}
.param tstop={2081*tclk}

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50
vinp inps 0 sin(0.35 0.125 {fin})
rinp inps inp 100
vinn inns 0 sin(0.35 -0.125 {fin})
rinn inns inn 100
vhost host 0 {vdd}
iibias host ibias 10u
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
rrst rsts rst 50
vslow slow 0 0
vpd pd 0 0
vchop chop 0 0

* DEVICE AND NEXT STAGE
* The next stage's flip-flop is its D-pin load, because its transistors cost a record
* 6.5% of its time.
xdut vdd 0 inp inn refp refn ibias clk rst slow pd chop dout lowfeed
cflop dout 0 1.7f

* On the dc record KLU gave the same bits as the default solver, 17% sooner. Looser time-step control
* saved too little for what it cost in accuracy, so the tolerances stay at their defaults.
.option klu
.tran 10n {tstop}

.control
save v(clk) v(dout) v(rst) xdut.w1p xdut.w1n
run
let w1p = v(xdut.w1p)
let w1n = v(xdut.w1n)
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(dout) v(rst) w1p w1n
.endc
.end
