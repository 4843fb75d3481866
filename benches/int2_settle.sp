Second integrator alone, settling after a full-scale step at its input, with ideal phases

* Phases follow the clock generator's timing: 0.3 ns edges, p1e 0.8 ns ahead of p1, 1.2 ns of
* non-overlap before p2. After 16 cycles of reset w1 stays at zero for four cycles. At the rise
* of p1 in cycle 20 it steps by 0.5 V differential (full scale) about its 0.50 V common mode,
* C2 samples it, and p2 is then held high for 600 ns so that the final value of w2 is read where
* nothing moves any more.

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50
vw1p w1p 0 pwl(0 0.5 2001n 0.5 2001.3n 0.75)
vw1n w1n 0 pwl(0 0.5 2001n 0.5 2001.3n 0.25)

* PHASES
vp1r p1r 0 pulse(0 1 1n 0.3n 0.3n 49.5n 100n)
vp1er p1er 0 pulse(0 1 1n 0.3n 0.3n 48.7n 100n)
vp2r p2r 0 pulse(0 1 52n 0.3n 0.3n 47.7n 100n)
bp1 p1 0 v = time < 2060n ? v(vdd)*v(p1r) : 0
bp1e p1e 0 v = time < 2060n ? v(vdd)*v(p1er) : 0
bp2 p2 0 v = time < 2100n ? v(vdd)*v(p2r) : v(vdd)
brst rsti 0 v = time < 1625n ? v(vdd) : 0
bp1b p1b 0 v = v(vdd) - v(p1)
bp1eb p1eb 0 v = v(vdd) - v(p1e)
bp2b p2b 0 v = v(vdd) - v(p2)
brstb rstb 0 v = v(vdd) - v(rsti)

* BIAS LINES
.include $ROOT/benches/replica_bias.sp
xbias vbp vbpc vbnc vbn vcmb vdd replica_bias

* DEVICE
xint2 w1p w1n w2p w2n refp refn p1 p1b p1e p1eb p2 p2b rsti rstb vbp vbpc vbnc vbn vcmb vdd 0 int2

* NEXT STAGE
* Phase 1 samples w2 onto the summer's Cw2 (0.4 pF) and, crossed, onto int1's Cg (13 fF); in
* phase 2, while int2 settles, both are on the references and load it with their route alone.
cwp w2p 0 15f
cwn w2n 0 15f
sloadp w2p loadp p1 0 sw1
sloadn w2n loadn p1 0 sw1
cloadp loadp 0 0.413p
cloadn loadn 0 0.413p
sresp loadp lref p2 0 sw1
sresn loadn lref p2 0 sw1
vlref lref 0 0.5
.model sw1 sw vt=0.9 vh=0.1 ron=200 roff=1e12

.tran 0.25n 2650n

.control
save v(vdd) v(p2) v(w2p) v(w2n)
run
let w2 = v(w2p) - v(w2n)
let p2n = v(p2)/v(vdd)
meas tran tp2 when p2n=0.5 rise=1 from=2050n
meas tran w2start find w2 at=2048n
meas tran w2final find w2 at=2649n
let band = 0.001*abs(w2final - w2start)
let upper = w2final + band
let lower = w2final - band
let tupper = 0
let tlower = 0
meas tran tupper when w2=$&upper cross=LAST from=2050n
meas tran tlower when w2=$&lower cross=LAST from=2050n
let tlast = tupper
if tlower > tupper
  let tlast = tlower
end
let t_ns = (tlast - tp2)*1e9
let step_v = w2final - w2start
print t_ns step_v
.endc
.end
