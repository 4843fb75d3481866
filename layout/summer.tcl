# Summer capacitors of one side: Cx (two 25 fF units), Cw1 and Cw2 (five 80 fF units each) in a
# common-centroid core of 3 rows by 5 columns, inside a ring of dummy units. Needs caps.tcl.
#
#     Cw2  Cw2  dummy  Cw1  Cw1
#     Cw1b Cxa  dummy  Cxb  Cw2b
#     Cw1  Cw2  dummy  Cw1  Cw2
#
# Bottom plates drop through via2 onto metal2 tracks under their row, which run left to metal3
# trunks beside the ring. Top plates are joined down each column on metal4 and along one gap
# between rows to the right edge. The negative side is this cell mirrored.

namespace eval summer {
    variable big 6.175
    variable small 3.386
    variable pitch_x 9.24             ;# 8.04 um plate and 1.2 um gap
    variable pitch_y 7.78             ;# 6.58 um plate and 1.2 um gap
    variable left 8.6                 ;# trunks, then 1.34 um to the ring's capm
    variable trunk_order {c1a c2a c1b cxa cxb c2b}
    variable width 0.0
    variable height 0.0
    variable trunks {}                ;# net (no side), left and right of each trunk at the top edge
    variable top_bus {}               ;# bottom and top of the top-plate bus at the right edge
    variable vss_bus {}               ;# bottom and top of the dummy bus at the right edge

    # Core slot of each unit, column and row from the lower left, with its bottom plate net
    variable core {
        0 2 c2a   1 2 c2a   3 2 c1a   4 2 c1a
        0 1 c1b   1 1 cxa   3 1 cxb   4 1 c2b
        0 0 c1a   1 0 c2a   3 0 c1a   4 0 c2a
    }
    variable tracks {0 {c1a 2.2 c2a 3.4} 1 {c1b 1.0 cxa 2.2 cxb 3.4 c2b 4.6} 2 {c2a 2.2 c1a 3.4}}
}

# Lower left corner of a slot of the 7 by 5 grid (ring included)
proc summer::slot {column row} {
    variable left
    variable pitch_x
    variable pitch_y
    return [list [expr {$left + $column * $pitch_x}] [expr {$row * $pitch_y}]]
}

proc draw_summer_side {cell side} {
    set summer::trunks {}
    load $cell -silent
    set px $summer::pitch_x
    set py $summer::pitch_y
    set summer::width [expr {$summer::left + 7 * $px - 1.2 + 1.0}]
    set summer::height [expr {5 * $py - 1.2}]

    # UNITS
    # Core units go in slots 1 to 5 and rows 1 to 3; every other slot holds a dummy.
    set count [dict create]
    foreach {column row net} $summer::core {
        set used([expr {$column + 1}],[expr {$row + 1}]) $net
    }
    set dummies 0
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 7} {incr column} {
            lassign [summer::slot $column $row] x y
            if {![info exists used($column,$row)]} {
                caps::unit xdm[incr dummies] $x $y $summer::big
                # top plate bridged to the bottom plate strip
                caps::rect metal4 [expr {$x + 5.9}] [expr {$y + 2.5}] [expr {$x + 8.02}] [expr {$y + 4.0}]
                continue
            }
            set net $used($column,$row)
            dict incr count $net
            set name x${net}${side}[dict get $count $net]
            if {$net in {cxa cxb}} {
                caps::unit $name $x [expr {$y + 1.395}] $summer::small
                set via_x [expr {$x + 3.95}]
            } else {
                caps::unit $name $x $y $summer::big
                set via_x [expr {$x + 6.75}]
            }
            set track_y [expr {$y + [dict get [dict get $summer::tracks [expr {$row - 1}]] $net]}]
            caps::rect via2 [expr {$via_x - 0.15}] [expr {$track_y - 0.15}] [expr {$via_x + 0.15}] \
                [expr {$track_y + 0.15}]
            set far($net,$track_y) $via_x
        }
    }

    # BOTTOM PLATES
    set index 0
    foreach net $summer::trunk_order {
        set trunk_x($net) [expr {1.2 * $index}]
        incr index
    }
    set lowest [dict create]
    foreach key [array names far] {
        lassign [split $key ,] net y
        set x1 $trunk_x($net)
        caps::rect metal2 $x1 [expr {$y - 0.25}] [expr {$far($key) + 0.25}] [expr {$y + 0.25}]
        caps::rect via2 [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.45}] [expr {$y + 0.15}]
        if {![dict exists $lowest $net] || $y < [dict get $lowest $net]} {
            dict set lowest $net $y
        }
    }
    foreach net $summer::trunk_order {
        set x $trunk_x($net)
        caps::rect metal3 $x [expr {[dict get $lowest $net] - 0.3}] [expr {$x + 0.6}] $summer::height
        lappend summer::trunks $net $x [expr {$x + 0.6}]
    }

    # TOP PLATES
    # Each core column is strapped from its bottom unit to its top unit, and the straps meet on a
    # bus in the gap above the middle row.
    set bus_y [expr {2 * $py + 6.85}]
    set summer::top_bus [list $bus_y [expr {$bus_y + 0.6}]]
    foreach column {1 2 4 5} {
        lassign [summer::slot $column 1] x y1
        lassign [summer::slot $column 3] x y3
        caps::rect metal4 [expr {$x + 1.0}] [expr {$y1 + 1.0}] [expr {$x + 3.0}] [expr {$y3 + 5.5}]
    }
    lassign [summer::slot 1 0] x
    caps::rect metal4 [expr {$x + 1.0}] $bus_y $summer::width [expr {$bus_y + 0.6}]

    # DUMMIES ON VSS
    # Buses in the lowest and highest gaps join the dummies. The left ring column is strapped
    # whole; the middle and right columns stop short of the top-plate bus.
    set low_y [expr {$py - 0.93}]
    set high_y [expr {4 * $py - 0.93}]
    set summer::vss_bus [list $high_y [expr {$high_y + 0.6}]]
    foreach y [list $low_y $high_y] {
        lassign [summer::slot 0 0] x
        caps::rect metal4 [expr {$x + 1.0}] $y $summer::width [expr {$y + 0.6}]
    }
    foreach column {0 1 2 3 4 5 6} {
        lassign [summer::slot $column 0] x y
        caps::rect metal4 [expr {$x + 1.0}] [expr {$y + 5.5}] [expr {$x + 3.0}] [expr {$low_y + 0.6}]
        lassign [summer::slot $column 4] x y
        caps::rect metal4 [expr {$x + 1.0}] $high_y [expr {$x + 3.0}] [expr {$y + 1.0}]
    }
    lassign [summer::slot 0 1] x y1
    caps::rect metal4 [expr {$x + 1.0}] $low_y [expr {$x + 3.0}] [expr {$high_y + 0.6}]
    foreach column {3 6} {
        lassign [summer::slot $column 1] x y1
        lassign [summer::slot $column 2] x y2
        lassign [summer::slot $column 3] x y3
        caps::rect metal4 [expr {$x + 1.0}] $low_y [expr {$x + 3.0}] [expr {$y2 + 5.5}]
        caps::rect metal4 [expr {$x + 1.0}] [expr {$y3 + 1.0}] [expr {$x + 3.0}] [expr {$high_y + 0.6}]
    }
    select clear
    box 0 0 0 0
}
