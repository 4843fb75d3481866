Lowfeed DC input, 200 bits after 16 cycles of reset
.include ../circuits/lowfeed.spice

.param xin=0.5 slow=0
.param tclk={slow > 0.5 ? 400n : 100n}
.param trst={16.25*tclk}
.param tstop={217.5*tclk}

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
vpd pd 0 0
vchop chop 0 0
vxin xin 0 {xin}
rxin xin 0 1meg
vtclk tclkv 0 {tclk}
rtclk tclkv 0 1meg

* DEVICE AND NEXT STAGE
xdut vdd 0 inp inn refp refn ibias clk rst slow pd chop dout lowfeed
cflop dout 0 1.7f                 $ D pin of the next stage's sky130_fd_sc_hd__dfxtp_1

* On the dc record KLU gave the same bits as the default solver, 17% sooner.
.option klu
.tran 5n {tstop}

.control
save v(vdd) v(clk) v(dout) v(rst) v(xin) i(vdd) v(tclkv) xdut.xint1.xota_tail xdut.xint2.xota_tail xdut.xint1.sp xdut.xint1.sn xdut.w1p xdut.w1n
+ xdut.xint2.sp xdut.xint2.sn xdut.w2p xdut.w2n xdut.xquant.cmpp xdut.xquant.cmpn
run
set wr_singlescale
set wr_vecnames
let w1p = v(xdut.w1p)
let w1n = v(xdut.w1n)
let w2p = v(xdut.w2p)
let w2n = v(xdut.w2n)
wrdata dc.txt v(clk) v(dout) v(rst) v(xin) i(vdd) w1p w1n w2p w2n

* COMMON MODES AT THE FIRST COUNTED EDGE
let tclk = vecmax(v(tclkv))
let tfirst = 17*tclk
let icm1 = (v(xdut.xint1.sp) + v(xdut.xint1.sn))/2
let ocm1 = (v(xdut.w1p) + v(xdut.w1n))/2
let icm2 = (v(xdut.xint2.sp) + v(xdut.xint2.sn))/2
let ocm2 = (v(xdut.w2p) + v(xdut.w2n))/2
let ccm = (v(xdut.xquant.cmpp) + v(xdut.xquant.cmpn))/2
meas tran ota1_icm_v find icm1 at=$&tfirst
meas tran ota1_ocm_v find ocm1 at=$&tfirst
meas tran ota2_icm_v find icm2 at=$&tfirst
meas tran ota2_ocm_v find ocm2 at=$&tfirst
meas tran comp_icm_v find ccm at=$&tfirst

* LEAST TAIL VSD OVER THE COUNTED BITS
let tlast = 217*tclk
let vsd1 = v(vdd) - v(xdut.xint1.xota_tail)
let vsd2 = v(vdd) - v(xdut.xint2.xota_tail)
meas tran ota1_tail_vsd_v min vsd1 from=$&tfirst to=$&tlast
meas tran ota2_tail_vsd_v min vsd2 from=$&tfirst to=$&tlast
.endc
.end
