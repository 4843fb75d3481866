# Clock generator: one NMOS row under one PMOS row, gate by gate, with metal2 tracks under the
# NMOS, between the rows for the gates, and over the PMOS, joined by a metal3 lane for each gate
# output and input. Run from build/ with the kit's magicrc; writes clockgen.gds there.

set layout [file dirname [file normalize [info script]]]
source [file join $layout caps.tcl]
source [file join $layout comparator.tcl]

namespace eval clockgen {
    variable gap 0.5                  ;# diffusion gap between fingers
    variable lane_pitch 0.8
    variable edge 1.0                 ;# cell edge to the first and last finger
    variable inputs {clk rst pd outp outn}
    variable outputs {p1 p1b p2 p2b p1e p1eb dacp dacpb dacn dacnb p2d p2db clkc rsti rstb}
    variable lines {p1 p1b p2 p2b}    ;# equal wire from driver to pin
}

# Inverter x<out>_n, x<out>_p: finger width and count of each, and the channel length
proc clockgen::inverter {out in wn nn wp np {l 0.15}} {
    return [list $out [list [list \
        [list x${out}_n $wn $l $nn [list vss $out $in]] \
        [list x${out}_p $wp $l $np [list vdd $out $in]]]]]
}

# Gates left to right: output net, then columns of an NMOS and a PMOS on one input, each as name,
# finger width, length, fingers and nets {left right gate}. Both devices of a column take their
# gate from one track, so an input's NMOS and PMOS always share a column.
# Each feedback delay stands beside the gate it feeds, and the comparator clock beside e1, so
# the long runs fall on the strong phase and DAC lines. Wire on the slow f2 and e1 nets lengthens
# the non-overlap, which reached 2.52 ns at ss_cold with the delays beside their drivers.
set clockgen_gates [list \
    [clockgen::inverter pdb pd 1 1 2.5 1] \
    {clkb {
        {{xclkb_n1 2 0.15 1 {clkb clkba clk}} {xclkb_p1 2.5 0.15 1 {vdd clkb clk}}}
        {{xclkb_n2 2 0.15 1 {clkba vss pdb}} {xclkb_p2 1 0.15 1 {clkb vdd pdb}}}}} \
    {clkd {
        {{xclkd_n1 2 0.15 1 {clkd clkda clkb}} {xclkd_p1 2.5 0.15 1 {vdd clkd clkb}}}
        {{xclkd_n2 2 0.15 1 {clkda vss pdb}} {xclkd_p2 1 0.15 1 {clkd vdd pdb}}}}} \
    [clockgen::inverter f2a p2 0.5 1 1.5 1 0.7] \
    [clockgen::inverter f2 f2a 0.5 1 1.5 1 0.7] \
    {x1 {
        {{xx1_n1 1 0.15 1 {vss x1 clkb}} {xx1_p1 4 0.15 1 {vdd x1a clkb}}}
        {{xx1_n2 1 0.15 1 {x1 vss f2}} {xx1_p2 4 0.15 1 {x1a x1 f2}}}}} \
    [clockgen::inverter e1 x1 2 1 5 1] \
    [clockgen::inverter p1e e1 2 2 5 2] \
    [clockgen::inverter e2 e1 1 1 2.5 1] \
    [clockgen::inverter p1eb e2 2 2 5 2] \
    {idle {
        {{xidle_n1 0.5 0.15 1 {vss idle dacp}} {xidle_p1 2 0.15 1 {vdd idlea dacp}}}
        {{xidle_n2 0.5 0.15 1 {idle vss dacn}} {xidle_p2 2 0.15 1 {idlea idleb dacn}}}
        {{xidle_n3 0.5 0.15 1 {vss idle p2d}} {xidle_p3 2 0.15 1 {idleb idle p2d}}}}} \
    [clockgen::inverter busy idle 0.5 1 1.5 1] \
    {c0 {
        {{xc0_n2 1 0.15 1 {vss c0 busy}} {xc0_p1 4 0.15 1 {vdd c0a busy}}}
        {{xc0_n1 1 0.15 1 {c0 vss e1}} {xc0_p2 4 0.15 1 {c0a c0 e1}}}}} \
    {c1 {
        {{xc1_n2 1 0.15 1 {vss c1 pd}} {xc1_p1 5 0.15 1 {vdd c1a pd}}}
        {{xc1_n1 1 0.15 1 {c1 vss c0}} {xc1_p2 5 0.15 1 {c1a c1 c0}}}}} \
    [clockgen::inverter clkc c1 3 1 4 2] \
    [clockgen::inverter d1 e1 0.5 1 1.5 1 0.8] \
    [clockgen::inverter d2 d1 0.5 1 1.5 1 0.8] \
    {np1 {
        {{xnp1_n1 3 0.15 1 {np1 np1a e1}} {xnp1_p1 3 0.15 1 {vdd np1 e1}}}
        {{xnp1_n2 3 0.15 1 {np1a vss d2}} {xnp1_p2 3 0.15 1 {np1 vdd d2}}}}} \
    [clockgen::inverter a1 np1 3 1 4 2] \
    [clockgen::inverter p1 a1 3 4 5 6] \
    [clockgen::inverter b1 a1 3 1 4 2] \
    [clockgen::inverter p1b b1 3 4 5 6] \
    [clockgen::inverter f1a p1 0.5 1 1.5 1 0.7] \
    [clockgen::inverter f1 f1a 0.5 1 1.5 1 0.7] \
    {x2 {
        {{xx2_n1 1 0.15 1 {vss x2 clkd}} {xx2_p1 4 0.15 1 {vdd x2a clkd}}}
        {{xx2_n2 1 0.15 1 {x2 vss f1}} {xx2_p2 4 0.15 1 {x2a x2 f1}}}}} \
    [clockgen::inverter e3 x2 1 1 2.5 1] \
    [clockgen::inverter m2 e3 3 1 4 1] \
    [clockgen::inverter a2 m2 3 1 4 2] \
    [clockgen::inverter p2 a2 3 4 5 6] \
    [clockgen::inverter b2 a2 3 1 4 2] \
    [clockgen::inverter p2b b2 3 4 5 6] \
    {ndp {
        {{xndp_n1 2 0.15 1 {ndp ndpa p2}} {xndp_p1 2 0.15 1 {vdd ndp p2}}}
        {{xndp_n2 2 0.15 1 {ndpa vss outp}} {xndp_p2 2 0.15 1 {ndp vdd outp}}}}} \
    [clockgen::inverter dacp ndp 3 1 4 2] \
    [clockgen::inverter qp ndp 1 1 2.5 1] \
    [clockgen::inverter dacpb qp 3 1 4 2] \
    {ndn {
        {{xndn_n1 2 0.15 1 {ndn ndna p2}} {xndn_p1 2 0.15 1 {vdd ndn p2}}}
        {{xndn_n2 2 0.15 1 {ndna vss outn}} {xndn_p2 2 0.15 1 {ndn vdd outn}}}}} \
    [clockgen::inverter dacn ndn 3 1 4 2] \
    [clockgen::inverter qn ndn 1 1 2.5 1] \
    [clockgen::inverter dacnb qn 3 1 4 2] \
    {none {
        {{xnone_n1 0.5 0.15 1 {vss none outp}} {xnone_p1 2 0.15 1 {vdd nonea outp}}}
        {{xnone_n2 0.5 0.15 1 {none vss outn}} {xnone_p2 2 0.15 1 {nonea none outn}}}}} \
    [clockgen::inverter any none 1 1 2.5 1] \
    {ndd {
        {{xndd_n1 3 0.15 1 {ndd ndda p2}} {xndd_p1 3 0.15 1 {vdd ndd p2}}}
        {{xndd_n2 3 0.15 1 {ndda vss any}} {xndd_p2 3 0.15 1 {ndd vdd any}}}}} \
    [clockgen::inverter p2d ndd 3 2 5 3] \
    [clockgen::inverter qd ndd 1.5 1 4 1] \
    [clockgen::inverter p2db qd 3 2 5 3] \
    [clockgen::inverter r1 rst 1 1 2.5 1] \
    [clockgen::inverter rsti r1 2 2 5 2] \
    [clockgen::inverter r2 r1 1 1 2.5 1] \
    [clockgen::inverter rstb r2 2 2 5 2] \
]

proc clockgen::draw {gates} {
    variable gap
    variable lane_pitch
    variable edge
    variable inputs
    variable outputs
    variable lines
    load clockgen -silent

    # PLACEMENT
    # Fingers of a column stand side by side, NMOS under PMOS; the gate's lanes lie over it.
    set devices {}
    set lanes [dict create]
    set bands [dict create n {} g {} p {}]
    set x $edge
    set wide_n 0.0
    set wide_p 0.0
    foreach gate $gates {
        lassign $gate out columns
        set own {}
        foreach column $columns {
            foreach spec $column {
                set input [lindex $spec 4 2]
                if {$input in $inputs && ![dict exists $lanes $input] && $input ni $own} {
                    lappend own $input
                }
            }
        }
        lappend own $out
        set left $x
        foreach column $columns {
            set width 0.0
            foreach spec $column kind {nfet pfet} band {n p} {
                lassign $spec name w l nf nets
                set pitch [expr {$l + 0.58 + $gap}]
                for {set finger 0} {$finger < $nf} {incr finger} {
                    set fx [expr {$x + $finger * $pitch}]
                    set instance [expr {$nf > 1 ? "${name}_$finger" : $name}]
                    lappend devices [list $kind $instance $w $l $fx $nets]
                    foreach net [lrange $nets 0 1] cx [list [expr {$fx + 0.145}] [expr {$fx + 0.435 + $l}]] {
                        if {$net ni {vss vdd}} {
                            dict update bands $band points {dict lappend points $net $cx}
                        }
                    }
                    dict update bands g points {dict lappend points [lindex $nets 2] [expr {$fx + 0.29 + $l / 2.0}]}
                }
                set width [expr {max($width, $nf * $pitch)}]
                if {$kind eq "nfet"} {
                    set wide_n [expr {max($wide_n, $w)}]
                } else {
                    set wide_p [expr {max($wide_p, $w)}]
                }
            }
            set x [expr {$x + $width}]
        }
        lassign [comparator::group_lanes $lanes $own $left $x $lane_pitch] lanes x
    }
    set right [expr {$x - $gap + $edge}]

    set rows [comparator::logic_rows $devices $bands $lanes $right $wide_n $wide_p $inputs $outputs $lines]
    set top [dict get $rows top]
    set heights [dict get $rows heights]
    set levels [dict get $rows levels]

    # WIRE FROM DRIVER TO PIN
    set lengths [dict create]
    foreach net $lines {
        set length [expr {$top - [dict get $heights n $net]}]
        foreach band {n p} {
            lassign [dict get $levels $band $net] - x1 x2
            set length [expr {$length + $x2 - $x1 - 0.4}]
        }
        dict set lengths $net $length
    }

    dict for {net length} $lengths {
        puts [format "clockgen %s wire from driver to pin: %.2f um" $net $length]
    }
    select top cell
    set area [box size]
    puts [format "clockgen area: %.2f x %.2f um" [expr {[lindex $area 0] / 200.0}] [expr {[lindex $area 1] / 200.0}]]
}

drc off
clockgen::draw $clockgen_gates
gds write clockgen
quit -noprompt
