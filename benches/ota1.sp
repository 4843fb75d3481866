OTA1 loop gain in both switch states of the first integrator
.include ../circuits/tgate.spice
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/cmfb.spice
.include ../circuits/ota2.spice
.include ../circuits/int1_network.spice
.include ../circuits/int2_network.spice
.include ../circuits/summer.spice

.param slow=0

* FIRST INTEGRATOR, BOTH HALVES
* ap and an are the OTA outputs, bp and bn the same nets beyond the loop break. Everything beyond the
* break is the integrator's own network and CMFB, and the next stage's own network and summer.
* Gate pins: s1 sample, s1e early sample, s2 integrate, dp and dn the two DAC decisions, rst reset.
.subckt loop1 ap an bp bn refp refn vinp vinn w2 s1 s1b s1e s1eb s2 s2b dp dpb dn dnb rst rstb
+ vdd vss slow vddbias vddota
iref vdd ibias 10u
vpd pd 0 0
xbias ibias slow pd vbp vbpc vbnc vbn vcmb vddbias vss bias
xota sump sumn ap an ctl vbp vbpc vbnc vbn vddota vss ota1
xcmfb bp bn ctl vcmb refp refn s1 s1b s2 s2b vdd vss cmfb
xnet vinp vinn w2 w2 sump sumn bp bn refp refn s1 s1b s1e s1eb s2 s2b dp dpb dn dnb rst rstb vdd vss
+ int1_network

* NEXT STAGE, OTA2 HELD AT ITS OPERATING POINT
xnet2 bp bn w2 w2 sum2p sum2n refp refn s1 s1b s1e s1eb s2 s2b rst rstb vdd vss int2_network
xsummer vinp vinn bp bn w2 w2 cmpp cmpn refp refn s1 s1b s2 s2b vdd vss summer

* WIRE LOADS
* Parasitics of the drawn integrator, rounded from the extraction of its layout (commit a1271be),
* and 30 fF of route to the next stage on each output.
cwbp bp vss 272f
cwbn bn vss 276f
cwbb bp bn 98f
cwfp bp sumn 434f        $ fringe beside Ci1
cwfn bn sump 438f
cwsp sump vss 134f
cwsn sumn vss 132f
cwss sump sumn 44f

* DC-ONLY HELPERS
* The summing nodes, the summer and ctl have no DC path in an AC analysis. A 1e12 ohm resistor there lets the
* pA leakage of the open switches move a node by volts, so each helper is a 1e12 H inductor instead: a short at DC,
* over 6e13 ohm from 10 Hz up. Each sets what charge balance sets in the circuit: the summing nodes at refn with
* the outputs fed back, and ctl at vcmb plus the output common-mode error.
bhp hp 0 v = v(refn) - 0.5*(v(ap) - v(an))
bhn hn 0 v = v(refn) + 0.5*(v(ap) - v(an))
lhp hp sump 1e12
lhn hn sumn 1e12
bhc hc 0 v = v(vcmb) + 0.5*(v(ap) + v(an)) - 0.8*v(refp) - 0.2*v(refn)
lhc hc ctl 1e12
lhs2p sum2p refn 1e12
lhs2n sum2n refn 1e12
lhcp cmpp refn 1e12
lhcn cmpn refn 1e12
.ends loop1

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vslow slowin 0 {slow*vdd}
vrefp refp0 0 0.6
vrefn refn0 0 0.1
rrefp refp0 refp 50
rrefn refn0 refn 50
vcmi vcmi 0 0.35
rinp vcmi vinp 100
rinn vcmi vinn 100
vw2 w2 0 0.5
vhi hi 0 {vdd}
vlo lo 0 0

* LOOP BREAKS
* Tian's two-injection method at each OTA output: a series voltage and a shunt current injection, combined,
* give the exact return ratio whatever the impedances on either side, which no single injection point does
* here because the outputs, Ci1 and the CMFB are all capacitive. Differential and common-mode injections
* give the differential loop and the CM loop (CMFB) from the same breaks.

* PHASE 1 COPY (sample)
vdd1 vdd vdd1 0
vbias1 vdd vbias1 0
xph1 a1p a1n b1p b1n refp refn vinp vinn w2 hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 slowin vbias1 vdd1 loop1
vinj1p b1p a1p dc 0 ac 0
vinj1n b1n a1n dc 0 ac 0
iinj1p 0 b1p dc 0 ac 0
iinj1n 0 b1n dc 0 ac 0

* PHASE 2 COPY (integrate, DAC at +FS)
vdd2 vdd vdd2 0
vbias2 vdd vbias2 0
xph2 a2p a2n b2p b2n refp refn vinp vinn w2 lo hi lo hi hi lo hi lo lo hi lo hi vdd 0 slowin vbias2 vdd2 loop1
vinj2p b2p a2p dc 0 ac 0
vinj2n b2n a2n dc 0 ac 0
iinj2p 0 b2p dc 0 ac 0
iinj2n 0 b2n dc 0 ac 0

* STARTING GUESS
.nodeset v(a1p)=0.5 v(a1n)=0.5 v(a2p)=0.5 v(a2n)=0.5
.nodeset v(xph1.sump)=0.1 v(xph1.sumn)=0.1 v(xph2.sump)=0.1 v(xph2.sumn)=0.1
.nodeset v(xph1.ctl)=0.4 v(xph2.ctl)=0.4 v(xph1.vcmb)=0.4 v(xph2.vcmb)=0.4
.nodeset v(xph1.vbp)=0.5 v(xph2.vbp)=0.5 v(xph1.vbn)=0.75 v(xph2.vbn)=0.75
.nodeset v(xph1.vbnc)=1 v(xph2.vbnc)=1 v(xph1.vbpc)=0.1 v(xph2.vbpc)=0.1

.control
save a1p a1n b1p b1n a2p a2n b2p b2n xph1.sump xph1.sumn xph2.sump xph2.sumn
+ xph1.xota.tail xph2.xota.tail xph1.ctl xph2.ctl xph2.vcmb vdd
+ vinj1p#branch vinj1n#branch vinj2p#branch vinj2n#branch vdd2#branch vbias2#branch

* OPERATING POINT
op
let vocm_mv = 1000*(v(a2p) + v(a2n))/2
let vicm_mv = 1000*(v(xph2.sump) + v(xph2.sumn))/2
let tail_vsd_mv = 1000*min(v(vdd) - v(xph1.xota.tail), v(vdd) - v(xph2.xota.tail))
let idd_ua = 1e6*abs(i(vdd2))
let bias_ua = 1e6*abs(i(vbias2)) + 10
let ctl_mv = 1000*max(v(xph1.ctl), v(xph2.ctl))
let vcmb_mv = 1000*v(xph2.vcmb)

* DIFFERENTIAL, VOLTAGE INJECTION
alter vinj1p acmag = 0.5
alter vinj1n acmag = 0.5
alter vinj1n acphase = 180
alter vinj2p acmag = 0.5
alter vinj2n acmag = 0.5
alter vinj2n acphase = 180
ac dec 20 10 2g
let tv1 = -(v(a1p) - v(a1n))/(v(b1p) - v(b1n))
let tv2 = -(v(a2p) - v(a2n))/(v(b2p) - v(b2n))
let av1 = (v(a1p) - v(a1n))/(v(xph1.sump) - v(xph1.sumn))
let av2 = (v(a2p) - v(a2n))/(v(xph2.sump) - v(xph2.sumn))
let gain1_db = vdb(av1)[0]
let gain2_db = vdb(av2)[0]

* DIFFERENTIAL, CURRENT INJECTION
alter vinj1p acmag = 0
alter vinj1n acmag = 0
alter vinj2p acmag = 0
alter vinj2n acmag = 0
alter iinj1p acmag = 0.5
alter iinj1n acmag = 0.5
alter iinj1n acphase = 180
alter iinj2p acmag = 0.5
alter iinj2n acmag = 0.5
alter iinj2n acphase = 180
ac dec 20 10 2g
let ia1 = -(i(vinj1p) - i(vinj1n))
let ia2 = -(i(vinj2p) - i(vinj2n))
let ti1 = -ia1/(ia1 + 1)
let ti2 = -ia2/(ia2 + 1)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t1db = vdb(t1)
let t2db = vdb(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
set wr_singlescale
set wr_vecnames
wrdata ota1_loop.txt t1db t1ph t2db t2ph
meas ac ugf1_hz when t1db=0 fall=1
meas ac ugf2_hz when t2db=0 fall=1
meas ac phase1_deg find t1ph at=ugf1_hz
meas ac phase2_deg find t2ph at=ugf2_hz

* COMMON MODE, VOLTAGE INJECTION
alter iinj1p acmag = 0
alter iinj1n acmag = 0
alter iinj2p acmag = 0
alter iinj2n acmag = 0
alter vinj1p acmag = 1
alter vinj1n acmag = 1
alter vinj1n acphase = 0
alter vinj2p acmag = 1
alter vinj2n acmag = 1
alter vinj2n acphase = 0
ac dec 20 10 2g
let tv1 = -(v(a1p) + v(a1n))/(v(b1p) + v(b1n))
let tv2 = -(v(a2p) + v(a2n))/(v(b2p) + v(b2n))

* COMMON MODE, CURRENT INJECTION
alter vinj1p acmag = 0
alter vinj1n acmag = 0
alter vinj2p acmag = 0
alter vinj2n acmag = 0
alter iinj1p acmag = 1
alter iinj1n acmag = 1
alter iinj1n acphase = 0
alter iinj2p acmag = 1
alter iinj2n acmag = 1
alter iinj2n acphase = 0
ac dec 20 10 2g
let ia1 = -(i(vinj1p) + i(vinj1n))
let ia2 = -(i(vinj2p) + i(vinj2n))
let ti1 = -ia1/(ia1 + 2)
let ti2 = -ia2/(ia2 + 2)
let c1 = (ac3.tv1*ti1 - 1)/(ac3.tv1 + ti1 + 2)
let c2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let c1db = vdb(c1)
let c2db = vdb(c2)
let c1ph = 180/pi*cph(c1)
let c2ph = 180/pi*cph(c2)
meas ac cm_ugf1_hz when c1db=0 fall=1
meas ac cm_ugf2_hz when c2db=0 fall=1
meas ac cm_phase1_deg find c1ph at=cm_ugf1_hz
meas ac cm_phase2_deg find c2ph at=cm_ugf2_hz

* FIGURES
let gain_db = min(ac1.gain1_db, ac1.gain2_db)
let pm1_deg = 180 + ac2.phase1_deg
let pm2_deg = 180 + ac2.phase2_deg
let pm_deg = min(pm1_deg, pm2_deg)
let cm_pm1_deg = 180 + cm_phase1_deg
let cm_pm2_deg = 180 + cm_phase2_deg
let cm_pm_deg = min(cm_pm1_deg, cm_pm2_deg)
let ugf_mhz = ac2.ugf2_hz/1e6
let ugf1_mhz = ac2.ugf1_hz/1e6
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "tail_vsd_mv = $&op1.tail_vsd_mv"
echo "idd_ua = $&op1.idd_ua"
echo "vocm_mv = $&op1.vocm_mv"
echo "vicm_mv = $&op1.vicm_mv"
echo "pm1_deg = $&pm1_deg"
echo "pm2_deg = $&pm2_deg"
echo "cm_pm1_deg = $&cm_pm1_deg"
echo "cm_pm2_deg = $&cm_pm2_deg"
echo "ugf1_mhz = $&ugf1_mhz"
echo "bias_ua = $&op1.bias_ua"
echo "ctl_mv = $&op1.ctl_mv"
echo "vcmb_mv = $&op1.vcmb_mv"

* DC ACCURACY
* The helpers close each copy's DC loop at unity, so the summing nodes sit apart by the offset times
* A/(1 + A). The phase-2 copy gives the offset that C1 and Cg carry into the loop (DC accuracy note).
* The gain error, a least-squares slope over +-0.6 FS, is the resonator's: g1/a1 times the slope of the
* mean of w2 against the input (0.101 in the model), with the leakage of both integrators added and OTA2
* taken at OTA1's gain.
setplot op1
let g1_a1 = 1.6e-3/0.25
let w2_per_x = 0.101
let av1 = 10^(ac1.gain1_db/20)
let av2 = 10^(ac1.gain2_db/20)
let ota1_offset_mv = 1000*(v(xph2.sump) - v(xph2.sumn))*(1 + 1/av2)
let ota1_offset_ph1_mv = 1000*(v(xph1.sump) - v(xph1.sumn))*(1 + 1/av1)
let offset_mv = -(1 + g1_a1)*ota1_offset_mv
let offset_ppm = 1e6*offset_mv/500
let m1 = (1 + 0.25 + 1.6e-3)/av2
let p1 = (0.25 + 1.6e-3)/av2/(1 + m1)
let m2 = 1.5/av2
let p2 = 0.5/av2/(1 + m2)
let gain_error_ppm = -1e6*w2_per_x*(g1_a1 + p1*p2/(0.25*0.5*(1 - m1)*(1 - m2)))
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota1_offset_ph1_mv = $&ota1_offset_ph1_mv"
echo "offset_mv = $&offset_mv"
echo "offset_ppm = $&offset_ppm"
echo "gain_error_ppm = $&gain_error_ppm"
.endc
.end
