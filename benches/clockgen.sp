Clock generator phases, DAC gates and supply current
.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice

* SUPPLIES
vddg vddg 0 {vdd}
vddc vddc 0 {vdd}
vpd pd 0 0

* CLOCK AND RESET
vclk clk 0 pulse({vdd} 0 20n 1n 1n 49n 100n)
vrst rst 0 pulse({vdd} 0 10n 1n 1n 200n 400n)

* CLOCK GENERATOR AND LINE LOADS
xdut clk rst pd outp outn clkc p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb p2d p2db rsti rstb vddg 0 clockgen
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

* COMPARATOR
* The input changes sign in the middle of every phase 2, so the decisions alternate.
vsign sign 0 pulse(-5m 5m 50n 1n 1n 99n 200n)
binp inp_source 0 v=0.1+v(sign)
binn inn_source 0 v=0.1-v(sign)
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 0.85p
cinn inn 0 0.85p
xcomparator inp inn clkc pd outp outn dout vddc 0 comparator
cdout dout 0 5f

.ic v(xcomparator.q)=0
.csparam supply={vdd}

.control
save v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(clkc) v(dacp) v(dacpb) v(dacn) v(dacnb) v(p2d) v(p2db)
+ v(rsti) v(rstb) i(vddg)
tran 0.05n 320n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* NON-OVERLAP
* Gaps are taken from the second cycle on, p1 falling to p2 rising and p2 falling to p1 rising.
meas tran gap1 trig v(p1) val=$&half fall=2 targ v(p2) val=$&half rise=2
meas tran gap2 trig v(p1) val=$&half fall=3 targ v(p2) val=$&half rise=3
meas tran gap3 trig v(p2) val=$&half fall=2 targ v(p1) val=$&half rise=2
meas tran gap4 trig v(p2) val=$&half fall=3 targ v(p1) val=$&half rise=3
let gaps = vector(4)
let gaps[0] = 1e9 * gap1
let gaps[1] = 1e9 * gap2
let gaps[2] = 1e9 * gap3
let gaps[3] = 1e9 * gap4
let nonoverlap_min_ns = vecmin(gaps)
let nonoverlap_max_ns = vecmax(gaps)

* EARLY PHASE 1
meas tran lead1 trig v(p1e) val=$&half fall=2 targ v(p1) val=$&half fall=2
meas tran lead2 trig v(p1e) val=$&half fall=3 targ v(p1) val=$&half fall=3
let p1e_lead_ns = 1e9 * lead1
if lead2 < lead1
  let p1e_lead_ns = 1e9 * lead2
end
meas tran p1e_late trig v(p2) val=$&half fall=2 targ v(p1e) val=$&half rise=2
let p1e_rise_after_p2_ns = 1e9 * p1e_late
meas tran p1e_early trig v(p1e) val=$&half rise=2 targ v(p1) val=$&half rise=2
let p1e_rise_lead_ns = 1e9 * p1e_early

* STROBE AND COMPARATOR RESET
meas tran strobe trig v(p1e) val=$&half fall=2 targ v(clkc) val=$&half fall=2
let clkc_after_p1e_ns = 1e9 * strobe
meas tran dacp_fall when v(dacp)=$&half fall=1
meas tran dacn_fall when v(dacn)=$&half fall=1
meas tran p2d_fall when v(p2d)=$&half fall=2
meas tran clkc_p when v(clkc)=$&half rise=1 td=$&dacp_fall
meas tran clkc_n when v(clkc)=$&half rise=1 td=$&dacn_fall
meas tran clkc_d when v(clkc)=$&half rise=1 td=$&p2d_fall
let reset_margin = vector(3)
let reset_margin[0] = clkc_p - dacp_fall
let reset_margin[1] = clkc_n - dacn_fall
let reset_margin[2] = clkc_d - p2d_fall
let clkc_after_dac_ns = 1e9 * vecmin(reset_margin)
let both = 0.5 * (v(dacp) + v(dacn) - abs(v(dacp) - v(dacn)))
meas tran dac_both_v max both

* EDGES
meas tran p1_rise trig v(p1) val=$&low rise=2 targ v(p1) val=$&high rise=2
meas tran p1_fall trig v(p1) val=$&high fall=2 targ v(p1) val=$&low fall=2
meas tran p2_rise trig v(p2) val=$&low rise=2 targ v(p2) val=$&high rise=2
meas tran p2_fall trig v(p2) val=$&high fall=2 targ v(p2) val=$&low fall=2
meas tran dacp_rise trig v(dacp) val=$&low rise=1 targ v(dacp) val=$&high rise=1
meas tran dacp_tail trig v(dacp) val=$&high fall=1 targ v(dacp) val=$&low fall=1
let edges = vector(6)
let edges[0] = p1_rise
let edges[1] = p1_fall
let edges[2] = p2_rise
let edges[3] = p2_fall
let edges[4] = dacp_rise
let edges[5] = dacp_tail
let edge_max_ns = 1e9 * vecmax(edges)
let edge_other_max_ns = 0
foreach line p1b p2b p1e p1eb dacpb dacn dacnb p2d p2db clkc rsti rstb
  meas tran line_rise trig v($line) val=$&low rise=1 targ v($line) val=$&high rise=1
  meas tran line_fall trig v($line) val=$&high fall=1 targ v($line) val=$&low fall=1
  if 1e9 * line_rise > edge_other_max_ns
    let edge_other_max_ns = 1e9 * line_rise
  end
  if 1e9 * line_fall > edge_other_max_ns
    let edge_other_max_ns = 1e9 * line_fall
  end
end

* SUPPLY
meas tran current avg i(vddg) from=100n to=300n
let idd_ua = -1e6 * current

print nonoverlap_min_ns nonoverlap_max_ns p1e_lead_ns p1e_rise_lead_ns p1e_rise_after_p2_ns clkc_after_p1e_ns clkc_after_dac_ns edge_max_ns edge_other_max_ns idd_ua
.endc
.end
