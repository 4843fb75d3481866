First integrator alone, settling after a full DAC step, with ideal phases

* Phases follow the clock generator's timing: 0.3 ns edges, p1e 0.8 ns ahead of p1, 1.2 ns of
* non-overlap before p2. The comparator has decided on the falling clk edge, so each DAC gate
* follows p2 by its gate delay alone, 0.3 ns here against 0.1 to 0.23 ns in the whole-modulator
* settle bench over the corners.
* After 16 cycles of reset the DAC gives -FS against x = -FS for four cycles, so w1 stays at
* zero. In cycle 20 it steps to +FS and p2 is held high for 600 ns so that the final value is
* read where nothing moves any more.

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50
vinp inps 0 0.1
rinp inps inp 100
vinn inns 0 0.6
rinn inns inn 100
vw2p w2p 0 0.5
vw2n w2n 0 0.5

* PHASES
vp1r p1r 0 pulse(0 1 1n 0.3n 0.3n 49.5n 100n)
vp1er p1er 0 pulse(0 1 1n 0.3n 0.3n 48.7n 100n)
vp2r p2r 0 pulse(0 1 52n 0.3n 0.3n 47.7n 100n)
vdacr dacr 0 pulse(0 1 52.3n 0.3n 0.3n 47.4n 100n)
bp1 p1 0 v = time < 2060n ? v(vdd)*v(p1r) : 0
bp1e p1e 0 v = time < 2060n ? v(vdd)*v(p1er) : 0
bp2 p2 0 v = time < 2100n ? v(vdd)*v(p2r) : v(vdd)
bdacn dacn 0 v = time < 2010n ? v(vdd)*v(dacr) : 0
bdacp dacp 0 v = time < 2010n ? 0 : (time < 2100n ? v(vdd)*v(dacr) : v(vdd))
brst rsti 0 v = time < 1625n ? v(vdd) : 0
bp1b p1b 0 v = v(vdd) - v(p1)
bp1eb p1eb 0 v = v(vdd) - v(p1e)
bp2b p2b 0 v = v(vdd) - v(p2)
bdacnb dacnb 0 v = v(vdd) - v(dacn)
bdacpb dacpb 0 v = v(vdd) - v(dacp)
brstb rstb 0 v = v(vdd) - v(rsti)

* BIAS LINES
.include $ROOT/benches/replica_bias.sp
xbias vbp vbpc vbnc vbn vcmb vdd replica_bias

* DEVICE
xint1 inp inn w2p w2n w1p w1n refp refn p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb rsti rstb
+ vbp vbpc vbnc vbn vcmb vdd 0 int1

* NEXT STAGE
* Phase 1 samples w1 onto C2 (0.5 pF) and the summer's Cw1 (0.4 pF); in phase 2, while int1
* settles, both are on the references and load it with their route alone.
cwp w1p 0 30f
cwn w1n 0 30f
sloadp w1p loadp p1 0 sw1
sloadn w1n loadn p1 0 sw1
cloadp loadp 0 0.9p
cloadn loadn 0 0.9p
sresp loadp lref p2 0 sw1
sresn loadn lref p2 0 sw1
vlref lref 0 0.5
.model sw1 sw vt=0.9 vh=0.1 ron=200 roff=1e12

* Fine steps, as in the whole-modulator settle bench, so both read the 0.1% exit alike.
.tran 0.25n 2650n

.control
save v(vdd) v(p2) v(w1p) v(w1n)
run
let w1 = v(w1p) - v(w1n)
let p2n = v(p2)/v(vdd)
meas tran tp2 when p2n=0.5 rise=1 from=2050n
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
print t_ns step_v
.endc
.end
