Lowfeed, 50 clock cycles from reset in fast mode, for the run-time record
.include ../circuits/lowfeed.spice

* The dc record's sources and settings, cut to 16.25 cycles of reset and 33.75 converting cycles.
.param tclk=100n
.param trst={16.25*tclk}
.param tstop={50*tclk}

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50
vinp inps 0 0.475
rinp inps inp 100
vinn inns 0 0.225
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
xdut vdd 0 inp inn refp refn ibias clk rst slow pd chop dout lowfeed
cflop dout 0 1.7f                 $ D pin of the next stage's sky130_fd_sc_hd__dfxtp_1

.option klu
.tran 5n {tstop}

.control
save v(dout)
run
meas tran dout_mean avg v(dout) from=1.7u to=5u
.endc
.end
