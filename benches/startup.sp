Lowfeed start-up from 0 V with a 10 us supply ramp
.include ../circuits/lowfeed.spice

.param slow=0
.param tclk={slow > 0.5 ? 400n : 100n}
.param tramp=10u
* The record ends 12 us after the ramp, so a start-up slower than the 10 us row still shows.
.param tstop=22u

* SUPPLIES AND BENCH SOURCES
* The clock, reference, input and bias current follow the supply, as a bench's own would.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
brefp refps 0 v = 0.6*min(v(vdd)/1.62, 1)
rrefp refps refp 50
brefn refns 0 v = 0.1*min(v(vdd)/1.62, 1)
rrefn refns refn 50
binp inps 0 v = 0.35*min(v(vdd)/1.62, 1)
rinp inps inp 100
binn inns 0 v = 0.35*min(v(vdd)/1.62, 1)
rinn inns inn 100
bibias host ibias i = 10u*min(v(vdd)/1.62, 1)
vhost host 0 {vdd}
vpd pd 0 0
vchop chop 0 0
vck ck 0 pulse(0 1 0 1n 1n {tclk/2-1n} {tclk})
bclk clks 0 v = v(vdd)*v(ck)
rclk clks clk 50
* Reset is held through the ramp and for 16 cycles after it, as the datasheet asks of a user.
brst rsts 0 v = time < {tramp + 16*tclk} ? v(vdd) : 0
rrst rsts rst 50
vtclk tclkv 0 {tclk}
rtclk tclkv 0 1meg
bslow slows 0 v = {slow}*v(vdd)
rslow slows slow 50

* DEVICE AND NEXT STAGE
xdut vdd 0 inp inn refp refn ibias clk rst slow pd chop dout lowfeed
cflop dout 0 1.7f                 $ D pin of the next stage's sky130_fd_sc_hd__dfxtp_1

* On the dc record KLU gave the same bits as the default solver, 17% sooner.
.option klu
.tran 10n {tstop} uic

.control
save v(vdd) v(tclkv) xdut.w1p xdut.w1n xdut.w2p xdut.w2n xdut.vbn xdut.vbp xdut.xquant.cmpp xdut.xquant.cmpn
run
let cm1 = (v(xdut.w1p) + v(xdut.w1n))/2
let cm2 = (v(xdut.w2p) + v(xdut.w2n))/2
let vbn = v(xdut.vbn)
let vsgp = v(vdd) - v(xdut.vbp)
let cmc = (v(xdut.xquant.cmpp) + v(xdut.xquant.cmpn))/2

* Each quantity is read once a cycle at the end of phase 2, where the loop is quiet.
let tclk = vecmax(v(tclkv))
let tramp = 10u
let tend = 22u - 0.1*tclk
meas tran cm1end find cm1 at=$&tend
meas tran cm2end find cm2 at=$&tend
meas tran vbnend find vbn at=$&tend
meas tran vsgpend find vsgp at=$&tend
let tlast = tramp
let t = tramp + 0.9*tclk
while t < tend
  meas tran cm1now find cm1 at=$&t
  meas tran cm2now find cm2 at=$&t
  meas tran vbnnow find vbn at=$&t
  meas tran vsgpnow find vsgp at=$&t
  if abs(cm1now - cm1end) > 0.01 | abs(cm2now - cm2end) > 0.01 | abs(vbnnow - vbnend) > 0.005 | abs(vsgpnow - vsgpend) > 0.005
    let tlast = t
  end
  let t = t + tclk
end
let settle_us = (tlast - tramp)*1e6
meas tran comp_icm_v find cmc at=$&tend
print settle_us cm1end cm2end
.endc
.end
