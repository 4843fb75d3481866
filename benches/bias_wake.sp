Bias cell waking from power-down in fast mode, its gate lines loaded by both OTAs and CMFBs
.include ../circuits/tgate.spice
.include ../circuits/bias.spice
* The OTAs are loads here, simulated from their schematics.
.include $ROOT/circuits/ota1.spice
.include $ROOT/circuits/ota2.spice

* pd falls at 2 us. Each line is read 5 us later, at 7 us, and its final value is taken over the
* last microsecond of the record, from 29 to 30 us.

* SUPPLIES AND BENCH SOURCES
vdd vdd 0 {vdd}
vhost host 0 {vdd}
iibias host ibias 10u
vslow slow 0 0
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

* DEVICE
xdut ibias slow pd vbp vbpc vbnc vbn vcmb vdd 0 bias

* LOADS
* Both OTAs with their inputs at 0.10 V and their outputs at 0.50 V. The CMFB holds each load gate
* at the level of the replica in the bias cell, so ctl follows vcmb through an ideal buffer; a fixed
* level would turn the loads off or push them to the rail at some corners.
vin in 0 0.1
vout out 0 0.5
ectl ctl 0 vcmb 0 1
xota1 in in out out ctl vbp vbpc vbnc vbn vdd 0 ota1
xota2 in in out out ctl vbp vbpc vbnc vbn vdd 0 ota2
* In phase 1 each of the four CMFB sides puts its five Cs units of 13 fF and about 2 fF of switch
* junction on vcmb.
cvcmb vcmb 0 268f
* Route from the cell to the two integrators on each line
crvbp vbp 0 20f
crvbpc vbpc 0 20f
crvbnc vbnc 0 20f
crvbn vbn 0 20f
crvcmb vcmb 0 20f

.tran 5n 30u 0 20n

.control
save v(vdd) v(ibias) v(vbp) v(vbpc) v(vcmb) v(vbn) v(vbnc)
run

* Gate drive of each line: from vdd for the PMOS lines, from vss for the NMOS ones
let gate_vbp = v(vdd) - v(vbp)
let gate_vbpc = v(vdd) - v(vbpc)
let gate_vcmb = v(vdd) - v(vcmb)
let gate_vbn = v(vbn)
let gate_vbnc = v(vbnc)

meas tran ibias_pd_v find v(ibias) at=1.9u
let error_pct = 0
let t_last = 0
foreach line vbp vbpc vcmb vbn vbnc
  meas tran early_$line find gate_$line at=7u
  meas tran drive_$line avg gate_$line from=29u to=30u
  let error_pct_$line = 100*abs(early_$line - drive_$line)/drive_$line
  print error_pct_$line
  if error_pct_$line gt error_pct
    let error_pct = error_pct_$line
  end

  * Time of the last sample outside the 1% band, never before the fall since every line starts clamped
  let outside = abs(gate_$line - drive_$line) gt 0.01*drive_$line
  let last = vecmax(outside*time)
  if last gt t_last
    let t_last = last
  end
end
let in_band_us = (t_last - 2u)*1e6
print error_pct in_band_us
.endc
.end
