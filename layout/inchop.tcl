# Input chopper: the four switches in one row, with the latch and gate drivers in NMOS and PMOS
# rows on its right. Run from build/ with the kit's magicrc; writes inchop.gds there.

set layout [file dirname [file normalize [info script]]]
source [file join $layout caps.tcl]
source [file join $layout switches.tcl]
source [file join $layout comparator.tcl]

namespace eval inchop {
    variable gap 0.5                  ;# diffusion gap between devices of a row
    variable lane_pitch 0.8
    variable edge 1.0                 ;# cell edge to the first and last device
    variable cell_gap 3.0             ;# switch row to logic, room for the supply straps
    variable inputs {chop p2 p2b}
    variable outputs {s sb x xb}
}

# Switch row, left to right: each output has one straight and one crossed gate, and the negative
# side is the mirror image of the positive one about the supply column. Every switch has a switch
# on one side and no diffusion on the other, so the row needs no dummies.
set inchop_switch_row {
    {xsp inp  outp s sb 8 2}
    {xxn inn  outp x xb 8 2}
    {supply}
    {xxp inp  outn x xb 8 2}
    {xsn inn  outn s sb 8 2}
}

# Its tracks bottom to top. The gate lines of the two pairs lie next to each other, so the
# straight and crossed gates see nearly the same wire.
set inchop_switch_tracks {s x sb xb inp inn}

# Latch and gate drivers left to right, in groups: the lanes that stand over the group, then its
# columns, each an NMOS and a PMOS on one gate net as name, width and nets {left right gate}.
set inchop_logic_groups {
    {{chop p2 p2b m} {
        {{xdin_n 0.5 {chop m p2}} {xfb_p 0.5 {m q p2}}}
        {{xfb_n 0.5 {q m p2b}} {xdin_p 0.5 {m chop p2b}}}}}
    {{mb} {
        {{xmb_n 0.5 {mb vss m}} {xmb_p 1 {mb vdd m}}}}}
    {{q} {
        {{xq_n 0.5 {q vss mb}} {xq_p 1 {q vdd mb}}}}}
    {{sb} {
        {{xsb_n2 1 {vss sba mb}} {xsb_p2 1 {vdd sb mb}}}
        {{xsb_n1 0.5 {sba sb xb}} {xsb_p1 0.5 {sb vdd xb}}}}}
    {{s} {
        {{xs_n 1 {s vss sb}} {xs_p 2.5 {s vdd sb}}}}}
    {{xb} {
        {{xxb_n2 1 {vss xba q}} {xxb_p2 1 {vdd xb q}}}
        {{xxb_n1 0.5 {xba xb sb}} {xxb_p1 0.5 {xb vdd sb}}}}}
    {{x} {
        {{xx_n 1 {x vss xb}} {xx_p 2.5 {x vdd xb}}}}}
}

# Latch and drivers: NMOS row with its gates up, PMOS row with its gates down, metal2 tracks
# under the NMOS, between the rows and over the PMOS, and a metal3 lane for each net that joins
# bands. Inputs come up from the bottom edge and the gate lines leave at the top edge. Returns
# the lanes, and the heights of the supply tracks and the top edge.
proc inchop::logic {cell groups} {
    variable gap
    variable lane_pitch
    variable edge
    variable inputs
    variable outputs
    load $cell -silent

    # PLACEMENT
    set devices {}
    set lanes [dict create]
    set bands [dict create n {} g {} p {}]
    set x $edge
    set wide_n 0.0
    set wide_p 0.0
    foreach group $groups {
        lassign $group own columns
        set left $x
        foreach column $columns {
            foreach spec $column kind {nfet pfet} band {n p} {
                lassign $spec name w nets
                lappend devices [list $kind $name $w 0.15 $x $nets]
                foreach net [lrange $nets 0 1] cx [list [expr {$x + 0.145}] [expr {$x + 0.585}]] {
                    if {$net ni {vss vdd}} {
                        dict update bands $band points {dict lappend points $net $cx}
                    }
                }
                dict update bands g points {dict lappend points [lindex $nets 2] [expr {$x + 0.365}]}
                if {$kind eq "nfet"} {
                    set wide_n [expr {max($wide_n, $w)}]
                } else {
                    set wide_p [expr {max($wide_p, $w)}]
                }
            }
            set x [expr {$x + 0.73 + $gap}]
        }
        lassign [comparator::group_lanes $lanes $own $left $x $lane_pitch] lanes x
    }
    set right [expr {$x - $gap + $edge}]

    set rows [comparator::logic_rows $devices $bands $lanes $right $wide_n $wide_p $inputs $outputs]
    select clear
    box 0 0 0 0
    return [list $lanes [dict create vss [dict get $rows vss] vdd [dict get $rows vdd] top [dict get $rows top]]]
}

proc inchop::port {net layer x1 y1 x2 y2} {
    caps::rect $layer $x1 $y1 $x2 $y2
    box [caps::um $x1]um [caps::um $y1]um [caps::um $x2]um [caps::um $y2]um
    label $net FreeSans 0.3 0 0 0 c $layer
}

proc inchop::assemble {switches logic lanes sizes} {
    variable cell_gap
    variable inputs
    variable outputs
    set stubs $switches::stubs
    set edge_pins $switches::edge
    load $switches -silent
    select top cell
    lassign [box size] row_width
    set row_width [expr {$row_width / 200.0}]
    select clear
    load inchop -silent

    # CELLS
    set logic_x [expr {$row_width + $cell_gap}]
    foreach cell [list $switches $logic] x [list 0 $logic_x] {
        box [caps::um $x]um 0um [caps::um $x]um 0um
        getcell $cell
    }
    foreach {net y1 y2} $edge_pins {
        set track($net) [list $y1 $y2]
    }

    # GATE LINES
    # Each switch track runs on to its driver's lane, which rises from the logic's top edge.
    foreach net $outputs {
        lassign $track($net) y1 y2
        set x [expr {$logic_x + [dict get $lanes $net]}]
        caps::rect metal2 [expr {$row_width - 0.4}] $y1 [expr {$x + 0.2}] $y2
        caps::rect metal3 [expr {$x - 0.2}] [expr {[dict get $sizes top] - 0.4}] [expr {$x + 0.2}] $y2
        caps::via via2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }

    # SUPPLY STRAPS
    # In the gap, a metal3 strap joins each rail of the switch row to the logic's tap track of its
    # net, each piece of metal2 reaching into the gap.
    foreach net {vdd vss} offset {0.8 2.0} {
        lassign $track($net) y1 y2
        set y [dict get $sizes $net]
        set x [expr {$row_width + $offset}]
        caps::rect metal2 [expr {$row_width - 0.4}] $y1 [expr {$x + 0.4}] $y2
        caps::rect metal2 [expr {$x - 0.4}] [expr {$y - 0.25}] [expr {$logic_x + 0.9}] [expr {$y + 0.25}]
        caps::rect metal3 [expr {$x - 0.4}] [expr {min($y1, $y - 0.25)}] [expr {$x + 0.4}] [expr {max($y2, $y + 0.25)}]
        caps::via via2 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
        caps::via via2 [expr {$x - 0.4}] [expr {$y - 0.25}] [expr {$x + 0.4}] [expr {$y + 0.25}]
    }

    # PORTS
    foreach net {inp inn} {
        lassign $track($net) y1 y2
        port $net metal2 0 $y1 0.4 $y2
    }
    foreach {net x1 x2} $stubs {
        port $net metal3 $x1 0 $x2 1.0
    }
    foreach net $inputs {
        set x [expr {$logic_x + [dict get $lanes $net]}]
        port $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }

    select top cell
    set area [box size]
    puts [format "inchop area: %.2f x %.2f um" [expr {[lindex $area 0] / 200.0}] [expr {[lindex $area 1] / 200.0}]]
}

drc off
draw_switches inchop_switches $inchop_switch_row $inchop_switch_tracks
lassign [inchop::logic inchop_logic $inchop_logic_groups] logic_lanes logic_sizes
inchop::assemble inchop_switches inchop_logic $logic_lanes $logic_sizes
gds write inchop
quit -noprompt
