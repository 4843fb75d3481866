Quantizer decision at 1 mV through the summer, with bench-made phases
.include ../circuits/quantizer.spice
.include ../circuits/summer.spice
.include ../circuits/comparator.spice
.include ../circuits/tgate.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vpd pd 0 0
vrefp refps 0 0.6
rrefp refps refp 50
vrefn refns 0 0.1
rrefn refns refn 50

* LEFT-PLATE INPUTS
* One differential d drives x, w1 and w2 alike, around 0.35 V for x and 0.50 V for the integrator
* outputs. x comes through the bench's 100 ohm, w1 and w2 through 1 kohm, above the closed-loop
* output resistance of either OTA.
vdiff differential 0 0
binp inps 0 v = 0.35 + 0.5*v(differential)
binn inns 0 v = 0.35 - 0.5*v(differential)
rinp inps inp 100
rinn inns inn 100
bw1p w1ps 0 v = 0.5 + 0.5*v(differential)
bw1n w1ns 0 v = 0.5 - 0.5*v(differential)
rw1p w1ps w1p 1k
rw1n w1ns w1n 1k
bw2p w2ps 0 v = 0.5 + 0.5*v(differential)
bw2n w2ns 0 v = 0.5 - 0.5*v(differential)
rw2p w2ps w2p 1k
rw2n w2ns w2n 1k

* PHASES
* Edges follow the clock generator at tt: p2d ends the reset 0.8 ns before p1 rises, clkc falls
* 48.9 ns after p1 rises, and p1 falls 0.8 ns after clkc. The generator raises p2d only once a
* decision exists, so here it stays low to the end of each run, 3.3 ns after the strobe, and a
* slow decision is never cut short by the reset.
vp2dr p2dr 0 pwl(0 1 1n 1 1.25n 0)
vp1r p1r 0 pwl(0 0 1.8n 0 2.0n 1 51.4n 1 51.6n 0)
vclkcr clkcr 0 pwl(0 1 50.67n 1 50.73n 0)
bp2d p2d 0 v = v(vdd)*v(p2dr)
bp2db p2db 0 v = v(vdd)*(1 - v(p2dr))
bp1 p1 0 v = v(vdd)*v(p1r)
bp1b p1b 0 v = v(vdd)*(1 - v(p1r))
bclkc clkc 0 v = v(vdd)*v(clkcr)

* DEVICE AND ITS LOADS
* Each output drives the DAC gates and the decision detector of the clock generator.
xdut inp inn w1p w1n w2p w2n refp refn p1 p1b p2d p2db clkc pd outp outn dout vdd 0 quantizer
coutp outp 0 15f
coutn outn 0 15f
cdout dout 0 5f

.csparam supply={vdd}
.option reltol=1e-4

.control
save v(xdut.cmpp) v(xdut.cmpn) v(outp) v(outn) v(clkc)
let half = 0.5 * supply
let scale = 1
let middle = 0
let source = 0
let threshold = 0
let threshold_mv = 0
let summer_gain = 0
let decision_ns = 0
let overdrive_mv = 0

* THRESHOLD SEARCH
* Every step is one phase 1 from the summer's reset and one strobe. The threshold is the summer output
* at the strobe, halfway between the last input that gave outn and the last that gave outp.
let low = -0.1
let high = 0.1
let vlow = -0.1
let vhigh = 0.1
let count = 0
while count < 10
  let middle = 0.5 * (low + high)
  alter vdiff dc = $&middle
  tran 0.1n 54n
  let input = v(xdut.cmpp) - v(xdut.cmpn)
  meas tran vstrobe find input at=50.6n
  let last = length(time) - 1
  let decision = v(outp)[last] - v(outn)[last]
  if decision > 0
    let high = middle
    let vhigh = vstrobe
  else
    let low = middle
    let vlow = vstrobe
  end
  if count = 1
    let scale = middle / vstrobe
  end
  let count = count + 1
end
let threshold = 0.5 * (vlow + vhigh)
let threshold_mv = 1000 * threshold
let summer_gain = 1 / scale

* DECISION AT 1 MV, BOTH SIGNS
let middle = 0.5 * (low + high)
let source = middle + 0.001 * scale
alter vdiff dc = $&source
tran 0.1n 54n
let input = v(xdut.cmpp) - v(xdut.cmpn)
meas tran applied_p find input at=50.6n
meas tran delay_p trig v(clkc) val=$&half fall=1 targ v(outp) val=$&half rise=1
let decision_ns = 1e9 * delay_p
let overdrive_mv = 1000 * (applied_p - threshold)

let source = middle - 0.001 * scale
alter vdiff dc = $&source
tran 0.1n 54n
let input = v(xdut.cmpp) - v(xdut.cmpn)
meas tran applied_n find input at=50.6n
meas tran delay_n trig v(clkc) val=$&half fall=1 targ v(outn) val=$&half rise=1
if 1e9 * delay_n > decision_ns
  let decision_ns = 1e9 * delay_n
end
if 1000 * (threshold - applied_n) < overdrive_mv
  let overdrive_mv = 1000 * (threshold - applied_n)
end
print decision_ns overdrive_mv threshold_mv summer_gain
.endc
.end
