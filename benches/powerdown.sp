Lowfeed power-down: supply current and pin levels with pd high and the clock running
.include ../circuits/lowfeed.spice

.param tclk=100n
.param tpd={10*tclk}
.param tstop={30*tclk}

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
vrst rsts 0 pwl(0 {vdd} {4.25*tclk} {vdd} {4.25*tclk+1n} 0)
rrst rsts rst 50
vslow slow 0 0
* pd rises mid-phase, with the loop running and the latch holding a decision
vpd pds 0 pwl(0 0 {tpd+0.3*tclk} 0 {tpd+0.3*tclk+1n} {vdd})
rpd pds pd 50
vchop chop 0 0
vtclk tclkv 0 {tclk}
rtclk tclkv 0 1meg

xdut vdd 0 inp inn refp refn ibias clk rst slow pd chop dout lowfeed

.option klu
.tran 2n {tstop}

.control
save i(vdd) v(vdd) v(ibias) v(dout) v(tclkv) v(xdut.p1) v(xdut.p2) v(xdut.clkc) v(xdut.dacp) v(xdut.dacn)
+ v(xdut.vbp) v(xdut.vbn)
run

* WINDOWS
* Running: the last five cycles before pd rises. Power-down: ten whole cycles from 10 cycles after it.
let tclk = vecmax(v(tclkv))
let trun1 = 5*tclk
let trun2 = 10*tclk
let tpd1 = 20*tclk
let tpd2 = 30*tclk
meas tran irun avg i(vdd) from=$&trun1 to=$&trun2
meas tran ipd avg i(vdd) from=$&tpd1 to=$&tpd2
meas tran ibias_pd_v avg v(ibias) from=$&tpd1 to=$&tpd2

* HELD LEVELS
* The sum of the phases, the DAC gates and dout bounds each of them.
let held = abs(v(xdut.p1)) + abs(v(xdut.p2)) + abs(v(xdut.dacp)) + abs(v(xdut.dacn)) + abs(v(dout))
let drop = abs(v(vdd) - v(xdut.clkc))
meas tran held_max_v max held from=$&tpd1 to=$&tpd2
meas tran strobe_drop_v max drop from=$&tpd1 to=$&tpd2
meas tran vbp_pd_v avg v(xdut.vbp) from=$&tpd1 to=$&tpd2
meas tran vbn_pd_v avg v(xdut.vbn) from=$&tpd1 to=$&tpd2
let current_ua = -1e6*ipd
let run_current_ua = -1e6*irun
print current_ua run_current_ua
.endc
.end
