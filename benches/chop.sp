Lowfeed chopped record: a half with chop low, a swap under a two-cycle reset, a half with chop high
.include ../circuits/lowfeed.spice

.param xin=0 nbits=100
.param tclk=100n
.param trst={16.25*tclk}
.param tswap={(17.25+nbits)*tclk}
.param tclear={(19.25+nbits)*tclk}
.param tstop={(19.75+2*nbits)*tclk}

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
vslow slow 0 0
vpd pd 0 0

* The host raises rst and chop together, and the chopper takes chop at the next phase 2.
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0 {tswap} 0 {tswap+1n} {vdd} {tclear} {vdd} {tclear+1n} 0)
rrst rsts rst 50
vchop chops 0 pwl(0 0 {tswap} 0 {tswap+1n} {vdd})
rchop chops chop 50
vmark swapv 0 {tswap}
rmark swapv 0 1meg
vtclk tclkv 0 {tclk}
rtclk tclkv 0 1meg

* DEVICE AND NEXT STAGE
xdut vdd 0 inp inn refp refn ibias clk rst slow pd chop dout lowfeed
cflop dout 0 1.7f                 $ D pin of the next stage's sky130_fd_sc_hd__dfxtp_1

.option klu
.tran 10n {tstop}

.control
save v(vdd) v(clk) v(dout) v(rst) v(tclkv) v(swapv) xdut.w1p xdut.w1n xdut.w2p xdut.w2n xdut.xint1.sp xdut.xint1.sn
+ xdut.xint2.sp xdut.xint2.sn xdut.xint1.xota_tail xdut.xint2.xota_tail
run
set wr_singlescale
set wr_vecnames
let w1p = v(xdut.w1p)
let w1n = v(xdut.w1n)
let w2p = v(xdut.w2p)
let w2n = v(xdut.w2n)
wrdata chop.txt v(clk) v(dout) v(rst) w1p w1n w2p w2n

* COMMON MODES AT THE FIRST BIT AFTER THE CLEAR
let tclk = vecmax(v(tclkv))
let tfirst = vecmax(v(swapv)) + 2.75*tclk
let icm1 = (v(xdut.xint1.sp) + v(xdut.xint1.sn))/2
let ocm1 = (v(xdut.w1p) + v(xdut.w1n))/2
let icm2 = (v(xdut.xint2.sp) + v(xdut.xint2.sn))/2
let ocm2 = (v(xdut.w2p) + v(xdut.w2n))/2
meas tran ota1_icm_v find icm1 at=$&tfirst
meas tran ota1_ocm_v find ocm1 at=$&tfirst
meas tran ota2_icm_v find icm2 at=$&tfirst
meas tran ota2_ocm_v find ocm2 at=$&tfirst

* LEAST TAIL VSD OVER THE SECOND HALF
let vsd1 = v(vdd) - v(xdut.xint1.xota_tail)
let vsd2 = v(vdd) - v(xdut.xint2.xota_tail)
meas tran ota1_tail_vsd_v min vsd1 from=$&tfirst
meas tran ota2_tail_vsd_v min vsd2 from=$&tfirst
print ota1_tail_vsd_v ota2_tail_vsd_v
.endc
.end
