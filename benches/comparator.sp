Comparator offset by bisection, decision time and supply current
.include ../circuits/comparator.spice
.include ../circuits/clockgen.spice
.include ../circuits/tgate.spice

* SUPPLIES
vddc vddc 0 {vdd}
vddg vddg 0 {vdd}
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}
vpd pd 0 0
vrefn refn_source 0 0.1
rrefn refn_source refn 50

* CLOCK AND CLOCK GENERATOR
vclk clk 0 pulse({vdd} 0 4n 1n 1n 49n 100n)
vrst rst 0 0
xclockgen clk rst pd outp outn clkc p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb p2d p2db rsti rstb vddg 0 clockgen
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp1e p1e 0 0.2p
cp1eb p1eb 0 0.2p
cdacp dacp 0 0.15p
cdacpb dacpb 0 0.15p
cdacn dacn 0 0.15p
cdacnb dacnb 0 0.15p
cp2d p2d 0 0.3p
cp2db p2db 0 0.3p
crsti rsti 0 0.2p
crstb rstb 0 0.2p

* SUMMER NODES
* The left plates step to 0.35 V plus or minus half the input during phase 1 and return in phase 2,
* while the right plates float in phase 1 and are reset to refn once a decision exists in phase 2.
vdiff differential 0 0
vwindow window 0 pulse(0 1 0.5n 1n 1n 20n 100n)
bstep left_step 0 v=v(differential)*v(window)
bleftp leftp_source 0 v=0.35+0.5*v(left_step)
bleftn leftn_source 0 v=0.35-0.5*v(left_step)
rleftp leftp_source leftp 50
rleftn leftn_source leftn 50
xcapp leftp inp sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47
xcapn leftn inn sky130_fd_pr__cap_mim_m3_1 w=20.47 l=20.47
xresetp inp refn p2d p2db vdds 0 tgate wn=2 wp=1
xresetn inn refn p2d p2db vdds 0 tgate wn=2 wp=1

* COMPARATOR AND ITS LOAD
xdut inp inn clkc pd outp outn dout vddc 0 comparator
xflop clk dout 0 0 vddf vddf q sky130_fd_sc_hd__dfxtp_1
cq q 0 2f

* The summer nodes float at the start, and the SR latch starts from a set state.
.ic v(inp)=0.1 v(inn)=0.1 v(xdut.q)=0
.csparam supply={vdd}

.control
save v(inp) v(inn) v(outp) v(outn) v(clkc) v(dout) i(vddc)
let half = 0.5 * supply
let offset = vector(2)
let scale = 1
let middle = 0
let source = 0
let decision_ns = 0
let idd_ua = 0
let overdrive_mv = 0

* OFFSET SEARCH
* Every step is one strobe from the reset state. The offset is the measured differential at the
* strobe, halfway between the last input that gave outn and the last that gave outp.
let pass = 0
while pass < 2
  let low = -0.1
  let high = 0.1
  let vlow = -0.1
  let vhigh = 0.1
  let count = 0
  while count < 10
    let middle = 0.5 * (low + high)
    alter vdiff dc = $&middle
    tran 0.1n 12n
    let input = v(inp) - v(inn)
    meas tran vstrobe find input at=3.5n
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
  let offset[pass] = 0.5 * (vlow + vhigh)
  let pass = pass + 1
end
let offset_mv = 1000 * abs(offset[0])
let offset_repeat_mv = 1000 * abs(offset[1])
let offset_repeat_diff_mv = 1000 * abs(offset[0] - offset[1])
let offset_signed_mv = 1000 * offset[0]
print offset_mv offset_repeat_mv offset_repeat_diff_mv offset_signed_mv

* DECISION AT 1 MV AND SUPPLY CURRENT
* The run above the offset covers one whole clock period for the supply current, and dout must
* hold its decision through the following reset.
let middle = 0.5 * (low + high)
let source = middle + 0.001 * scale
alter vdiff dc = $&source
tran 0.1n 110n
let input = v(inp) - v(inn)
meas tran applied_p find input at=3.5n
meas tran delay_p trig v(clkc) val=$&half fall=1 targ v(outp) val=$&half rise=1
meas tran current avg i(vddc) from=3n to=103n
meas tran dout_held_v find v(dout) at=100n
let idd_ua = -1e6 * current
let decision_ns = 1e9 * delay_p
let overdrive_mv = 1000 * (applied_p - offset[0])

let source = middle - 0.001 * scale
alter vdiff dc = $&source
tran 0.1n 12n
let input = v(inp) - v(inn)
meas tran applied_n find input at=3.5n
meas tran delay_n trig v(clkc) val=$&half fall=1 targ v(outn) val=$&half rise=1
if 1e9 * delay_n > decision_ns
  let decision_ns = 1e9 * delay_n
end
if 1000 * (offset[0] - applied_n) < overdrive_mv
  let overdrive_mv = 1000 * (offset[0] - applied_n)
end
print decision_ns idd_ua overdrive_mv
.endc
.end
