First integrator settling after a full DAC step
.include ../circuits/lowfeed.spice

* After 16 cycles of reset, the comparator reads -1 mV for four cycles, so the DAC gives -FS
* against x = -FS and w1 stays at zero. Then it reads +1 mV, the DAC steps to +FS, and clk is
* held low for 600 ns so that the final value is read where nothing moves any more.

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50
vinp inps 0 0.1
rinp inps inp 100
vinn inns 0 0.6
rinn inns inn 100
vhost host 0 {vdd}
iibias host ibias 10u
vslow slow 0 0
vpd pd 0 0
vck ck 0 pulse(0 1 0 1n 1n 49n 100n)
bclk clks 0 v = time < 2060n ? v(vdd)*v(ck) : 0
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} 1625n {vdd} 1626n 0)
rrst rsts rst 50

* COMPARATOR INPUT, 1 MV AROUND REFN
* Each side comes through 2 kohm onto 0.85 pF, like a summer output, so kickback is not absorbed.
vcp cps 0 pwl(0 0.0995 2005n 0.0995 2006n 0.1005)
rcp cps cmpp 2k
vcn cns 0 pwl(0 0.1005 2005n 0.1005 2006n 0.0995)
rcn cns cmpn 2k
xccp cmpp 0 sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47
xccn cmpn 0 sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47

* DEVICE, WITH ITS NEXT STAGES
xbias ibias slow pd vbp vbpc vbnc vbn vcmb vdd 0 bias
xclock clk rst pd outp outn clkc p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb p2d p2db rsti rstb vdd 0 clockgen
xint1 inp inn w2p w2n w1p w1n refp refn p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb rsti rstb
+ vbp vbpc vbnc vbn vcmb vdd 0 int1
xint2 w1p w1n w2p w2n refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vbp vbpc vbnc vbn vcmb vdd 0 int2
xsummer inp inn w1p w1n w2p w2n sump sumn refp refn p1 p1b p2d p2db vdd 0 summer
xcomp cmpp cmpn clkc pd outp outn dout vdd 0 comparator
xload sump sumn clkc pd loadp loadn loadd vdd 0 comparator
xflop clk dout 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1

* ROUTES BETWEEN BLOCKS, AS IN THE TOP LEVEL
cwinp inp 0 20f
cwinn inn 0 20f
cww1p w1p 0 30f
cww1n w1n 0 30f
cww2p w2p 0 15f
cww2n w2n 0 15f
cwrefp refp 0 30f
cwrefn refn 0 30f

* A 1 mV decision through a summer-like source needs a tight transient: at the default reltol,
* with a 2 ns or a 0.25 ns step, the error on the pair's drain-to-input path is as large as the
* input, and the comparator decided the wrong way at one corner or another.
.option reltol=1e-4
.tran 0.25n 2650n

.control
save v(vdd) v(p2) v(dacp) v(w1p) v(w1n)
run
let w1 = v(w1p) - v(w1n)
let p2n = v(p2)/v(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle.txt w1 p2n
meas tran tp2 when p2n=0.5 rise=1 from=2050n
let dacpn = v(dacp)/v(vdd)
meas tran tdac when dacpn=0.5 rise=1 from=2050n
let dac_delay_ns = (tdac - tp2)*1e9
meas tran w1start find w1 at=2048n
meas tran w1final find w1 at=2649n
let band = 0.001*abs(w1final - w1start)
let upper = w1final + band
let lower = w1final - band
let tupper = 0
let tlower = 0
meas tran tupper when w1=$&upper cross=LAST from=2050n
meas tran tlower when w1=$&lower cross=LAST from=2050n
let tlast = tupper
if tlower > tupper
  let tlast = tlower
end
let t_ns = (tlast - tp2)*1e9
let step_v = w1final - w1start
print t_ns step_v dac_delay_ns
.endc
.end
