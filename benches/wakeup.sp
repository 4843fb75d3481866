Lowfeed wake-up: pd falls with the clock running, reset held for a count of cycles, then 32 bits
.include ../circuits/lowfeed.spice

.param xin=0.5 slow=0 rstcycles=32
.param tclk={slow > 0.5 ? 400n : 100n}
.param tpd={2*tclk}
.param trst={rstcycles*tclk + tpd + 0.25*tclk}
.param tstop={rstcycles*tclk + tpd + 33.5*tclk}

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50
vinp inps 0 {0.35 + 0.25*xin}
rinp inps inp 100
vinn inns 0 {0.35 - 0.25*xin}
rinn inns inn 100
vhost host 0 {vdd}
iibias host ibias 10u
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
rrst rsts rst 50
vslow slows 0 {slow*vdd}
rslow slows slow 50
* The operating point is taken in power-down, and pd falls on a clock edge.
vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pds pd 50
vchop chop 0 0
vmark tpdv 0 {tpd}
rmark tpdv 0 1meg
vtclk tclkv 0 {tclk}
rtclk tclkv 0 1meg

xdut vdd 0 inp inn refp refn ibias clk rst slow pd chop dout lowfeed

.option klu
.tran 5n {tstop}

.control
save v(vdd) v(clk) v(rst) v(tpdv) v(tclkv) xdut.xint1.xota_tail xdut.xint2.xota_tail xdut.xint1.sp xdut.xint1.sn
+ xdut.w1p xdut.w1n xdut.xint2.sp xdut.xint2.sn xdut.w2p xdut.w2n
run

* FIRST COUNTED EDGE
* As in the dc record, the first clock edge after reset falls counts the first bit.
let tclk = vecmax(v(tclkv))
let tpd = vecmax(v(tpdv))
let vhalf = vecmax(v(vdd))/2
meas tran trst_fall when v(rst)=$&vhalf fall=1
meas tran tfirst when v(clk)=$&vhalf rise=1 from=$&trst_fall
let wake_us = 1e6*(tfirst - tpd)

let icm1 = (v(xdut.xint1.sp) + v(xdut.xint1.sn))/2
let ocm1 = (v(xdut.w1p) + v(xdut.w1n))/2
let icm2 = (v(xdut.xint2.sp) + v(xdut.xint2.sn))/2
let ocm2 = (v(xdut.w2p) + v(xdut.w2n))/2
meas tran ota1_icm_v find icm1 at=$&tfirst
meas tran ota1_ocm_v find ocm1 at=$&tfirst
meas tran ota2_icm_v find icm2 at=$&tfirst
meas tran ota2_ocm_v find ocm2 at=$&tfirst

* LEAST TAIL VSD OVER THE FIRST 32 COUNTED BITS
let tlast = tfirst + 32*tclk
let vsd1 = v(vdd) - v(xdut.xint1.xota_tail)
let vsd2 = v(vdd) - v(xdut.xint2.xota_tail)
meas tran ota1_tail_vsd_v min vsd1 from=$&tfirst to=$&tlast
meas tran ota2_tail_vsd_v min vsd2 from=$&tfirst to=$&tlast
print wake_us
.endc
.end
