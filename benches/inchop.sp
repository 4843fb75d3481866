Input chopper path resistance and off-pair current, chop low and chop high
.include ../circuits/tgate.spice
.include ../circuits/inchop.spice

* Each state has two choppers of its own. p2 is high from 5 to 25 ns with chop held, so every
* latch starts from a known state, and stays low after that. The inputs ramp from 0.1 to 0.6 V
* between 0.1 and 10.1 us, slowly enough that charging currents stay under 0.1% of the measured
* path current.

* SUPPLIES, CLOCK AND CHOP
vdd vdd 0 {vdd}
.csparam supply={vdd}
vp2 p2 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vp2b p2b 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
vlow low 0 0
vhigh high 0 {vdd}

* INT1'S INPUT SWITCH
* The schematic of tgate wn=8 wp=4, written out here: an instance of tgate, which has no layout,
* would leave the rows judged on a schematic.
.subckt input_switch a b vdd vss
xn a vdd b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp a vss b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends input_switch

* PATH FROM THE INPUT TO C1
* Both inputs ramp together, and each output goes through an input switch, held on, to a source
* 1 mV below the input.
vin in 0 pwl(0 0.1 100n 0.1 10.1u 0.6)
xstraight in in low p2 p2b sp sn vdd 0 inchop
xswsp sp sp1 vdd 0 input_switch
xswsn sn sn1 vdd 0 input_switch
bsp sp1 0 v=v(in)-1m
bsn sn1 0 v=v(in)-1m
xcrossed in in high p2 p2b cp cn vdd 0 inchop
xswcp cp cp1 vdd 0 input_switch
xswcn cn cn1 vdd 0 input_switch
bcp cp1 0 v=v(in)-1m
bcn cn1 0 v=v(in)-1m

* OFF PAIR
* 0.6 V on inp and 0.1 V on inn, each output held where its closed pair puts it, so the current
* into an output's source is what its open pair passes.
vhi hi 0 0.6
vlo lo 0 0.1
xleaks hi lo low p2 p2b lsp lsn vdd 0 inchop
vlsp lsp 0 0.6
vlsn lsn 0 0.1
xleakx hi lo high p2 p2b lxp lxn vdd 0 inchop
vlxp lxp 0 0.1
vlxn lxn 0 0.6

* Gear integration: with the trapezoidal rule the outputs rang from p2's fall on, by about the
* 1 mV that the path resistance is read from.
.option method=gear

.control
save i(bsp) i(bsn) i(bcp) i(bcn) i(vlsp) i(vlsn) i(vlxp) i(vlxn) i(vp2) i(vp2b)
tran 2n 10.1u 0 20n

* PATH RESISTANCE
let rsp = 1m / abs(i(bsp))
let rsn = 1m / abs(i(bsn))
let rcp = 1m / abs(i(bcp))
let rcn = 1m / abs(i(bcn))
meas tran rsp_max max rsp from=100n to=10.1u
meas tran rsn_max max rsn from=100n to=10.1u
meas tran rcp_max max rcp from=100n to=10.1u
meas tran rcn_max max rcn from=100n to=10.1u
let path_straight_ohm = max(rsp_max, rsn_max)
let path_crossed_ohm = max(rcp_max, rcn_max)

* OFF-PAIR CURRENT
meas tran ilsp avg i(vlsp) from=9u to=10u
meas tran ilsn avg i(vlsn) from=9u to=10u
meas tran ilxp avg i(vlxp) from=9u to=10u
meas tran ilxn avg i(vlxn) from=9u to=10u
let offpair_straight_pa = 1e12 * max(abs(ilsp), abs(ilsn))
let offpair_crossed_pa = 1e12 * max(abs(ilxp), abs(ilxn))

* LOAD ON P2 AND P2B
* Charge drawn through the fall of p2 and the rise of p2b, shared by the four choppers
meas tran qp2 integ i(vp2) from=24.9n to=28n
meas tran qp2b integ i(vp2b) from=24.9n to=28n
let p2_load_ff = 1e15 * abs(qp2) / (4 * supply)
let p2b_load_ff = 1e15 * abs(qp2b) / (4 * supply)
print path_straight_ohm path_crossed_ohm offpair_straight_pa offpair_crossed_pa p2_load_ff p2b_load_ff
.endc
.end
