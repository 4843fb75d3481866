Transmission gate resistance on the input and phase-2 paths
.include ../circuits/tgate.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* INPUT SWITCH, SWEPT OVER THE INPUT RANGE
va a 0 0.1
ba b 0 v=v(a)-1m
xinput a b en enb vdd 0 tgate wn=8 wp=4

* PHASE-2 PATH: DAC SWITCH AT REFP, RIGHT-PLATE SWITCH AT REFN
vdac dac 0 0.6
bdac dacb 0 v=v(dac)-1m
xdac dac dacb en enb vdd 0 tgate wn=16 wp=8
vplate plate 0 0.1
bplate plateb 0 v=v(plate)-1m
xplate plate plateb en enb vdd 0 tgate wn=16 wp=2

* CMFB SWITCH AT 0.8 V, WHERE ITS CONTROL SITS IN SLOW MODE AT 1.98 V
vcm cm 0 0.8
bcm cmb 0 v=v(cm)-1m
xcm cm cmb en enb vdd 0 tgate wn=1 wp=1

.control
dc va 0.1 0.6 0.01
let r = 1m / abs(i(ba))
meas dc input_r_max_ohm max r
let rdac = 1m / abs(i(bdac))
let rplate = 1m / abs(i(bplate))
let series = 50 + rdac[0] + rplate[0]
let phase2_path_ohm = series
let rcm = 1m / abs(i(bcm))
let cmfb_r_ohm = rcm[0]
print phase2_path_ohm cmfb_r_ohm
.endc
.end
