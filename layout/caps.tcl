namespace eval caps {
    # SMALL UNIT, 13 FF
    variable small_size 2.4
    variable small_width 4.26
    variable small_height 2.8
    variable small_pitch_x 5.46

    # Every metal3 island that does not belong to a bottom plate keeps 1.34 um from any
    # capm (capm.11), so tracks sit 1.2 um off the plates, whose capm is 0.2 um further in.
    variable plate_clearance 1.2

    variable top 0.0
    variable ring_right 0.0
    variable main_right 0.0
    variable pins {}                  ;# net, left and right of each pin on the top edge
}

# First integrator's main array: C1 (C, c) and Ci1 (I, i) of 250 fF, rows bottom first. Each
# group gives its instance name format, top and bottom plate nets, and the channel it reaches.
set int1_main_array {
    size 11.03 width 12.89 height 11.43 pitch_x 14.09 pitch_y 16.43 gap_y 5.0
    groups {
        C {xc1p%d c1rp c1lp up}
        c {xc1n%d c1rn c1ln down}
        I {xcip%02d sn w1p up}
        i {xcin%02d sp w1n down}
    }
    rows {
        IiIiIiIi iIiIiIiI IiIiIiIi iIiIiIiI CcCcCcCc cCcCcCcC IiIiIiIi iIiIiIiI IiIiIiIi iIiIiIiI
    }
    trunks {
        sn metal4 c1rp metal4 vss metal4 c1rn metal4 sp metal4
        w1p metal3 c1lp metal3 c1ln metal3 w1n metal3
    }
}

# Its small array: width, riser nets left to right, and the columns (bottom plate net, then
# units from the top down with their top plate nets)
set int1_small_arrays {
    {51.0 {cglp cgrp cgln cgrn w1p w1n ctl shp slp srp shn sln srn} {
        srn {xcsn4 sln xcsn0 shn xcsn1 shn xcsn2 shn xcsn3 shn}
        srp {xcsp4 slp xcsp0 shp xcsp1 shp xcsp2 shp xcsp3 shp}
        ctl {xccn0 w1n xccn1 w1n xccn2 w1n xccn3 w1n xccn4 w1n xccn5 w1n xccn6 w1n xccn7 w1n
             xccp0 w1p xccp1 w1p xccp2 w1p xccp3 w1p xccp4 w1p xccp5 w1p xccp6 w1p xccp7 w1p}
        cgln {xcgn cgrn}
        cglp {xcgp cgrp}
    }}
}

proc caps::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc caps::rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Magic checks the enclosure of a contact against the metal around the contact area,
# so every via is painted 0.05 um inside the metal overlap it joins.
proc caps::via {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

proc caps::unit {name x y size} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
}

proc caps::pin {net x1 x2} {
    variable top
    variable pins
    lappend pins $net $x1 $x2
    rect metal3 $x1 [expr {$top - 2.6}] $x2 $top
    box [um $x1]um [um [expr {$top - 1.0}]]um [um $x2]um [um $top]um
    label $net FreeSans 0.3 0 0 0 c metal3
}

# Main array: the units of the map in a ring of dummies. Each unit reaches the channel above
# (up) or below (down), where one metal3 and one metal4 track per row and side carry its
# bottom and top plate nets to trunks on the right of the ring. A unit whose bottom plate net
# differs from the first of its row and side takes a metal2 track of its own, between the
# plates and the metal3 track.
proc caps::draw_main {array} {
    variable plate_clearance
    variable top
    variable ring_right
    variable main_right

    dict with array {}
    set columns [string length [lindex $rows 0]]
    set row_count [llength $rows]
    set track_width 0.6
    set top [expr {($row_count + 1) * $pitch_y + $height + 3.0}]

    # Metal4 of the top plate on its way out, a plate's width in from its right edge
    set stub_left [expr {$size - 5.53}]
    set stub_right [expr {$size - 3.03}]

    # TRUNKS
    set ring_right [expr {($columns + 1) * $pitch_x + $width}]
    set trunk_bottom [expr {$pitch_y - $gap_y + 1.0}]
    set index 0
    foreach {net layer} $trunks {
        set x [expr {$ring_right + 1.0 + 2.8 * $index}]
        incr index
        set trunk_x($net) $x
        if {$layer eq "metal4"} {
            rect metal4 $x $trunk_bottom [expr {$x + 0.8}] [expr {$top - 1.6}]
            via via3 $x [expr {$top - 2.6}] [expr {$x + 0.8}] [expr {$top - 1.6}]
        } else {
            rect metal3 $x $trunk_bottom [expr {$x + 0.8}] $top
        }
        pin $net $x [expr {$x + 0.8}]
    }
    set main_right [expr {$x + 0.8}]

    # CHANNEL OF EACH ROW AND SIDE
    set index 0
    foreach line $rows {
        foreach key [split $line ""] {
            lassign [dict get $groups $key] format top_net bottom_net side
            set channel [expr {$side eq "up" ? $index + 1 : $index}]
            set track [expr {$side eq "up" ? "a" : "b"}]
            if {![info exists nets($track,$channel)]} {
                set nets($track,$channel) [list $top_net $bottom_net]
            } elseif {[lindex $nets($track,$channel) 0] ne $top_net} {
                error "caps: row $index has two top plate nets on one side"
            }
        }
        incr index
    }

    # UNITS
    foreach key [dict keys $groups] {
        set count($key) 0
    }
    set count(dummy) 0
    set extra {}
    for {set row -1} {$row <= $row_count} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set x [expr {($column + 1) * $pitch_x}]
            set y [expr {($row + 1) * $pitch_y}]
            if {$row < 0 || $row >= $row_count || $column < 0 || $column >= $columns} {
                unit xdm[incr count(dummy)] $x $y $size
                rect metal4 [expr {$x + $width - 2.39}] [expr {$y + 4.5}] [expr {$x + $width - 0.02}] [expr {$y + 7.0}]
                continue
            }
            set key [string index [lindex $rows $row] $column]
            lassign [dict get $groups $key] format top_net bottom_net side
            unit [format $format [incr count($key)]] $x $y $size

            if {$side eq "up"} {
                set channel [expr {$row + 1}]
                set own [expr {[lindex $nets(a,$channel) 1] eq $bottom_net}]
                set gap_bottom [expr {$y + $height}]
                set reach [expr {$gap_bottom + $plate_clearance + $track_width}]
                if {!$own} {
                    set m2 [list [expr {$gap_bottom + 0.3}] [expr {$gap_bottom + 0.9}]]
                    lappend extra $bottom_net $x {*}$m2
                    set reach [lindex $m2 1]
                }
                rect metal3 [expr {$x + 1.5}] [expr {$y + $height - 0.43}] [expr {$x + 3.5}] $reach
                rect metal4 [expr {$x + $stub_left}] [expr {$y + $height - 0.93}] [expr {$x + $stub_right}] \
                    [expr {$gap_bottom + $plate_clearance + $track_width}]
            } else {
                set channel $row
                set own [expr {[lindex $nets(b,$channel) 1] eq $bottom_net}]
                set reach [expr {$y - $plate_clearance - $track_width}]
                if {!$own} {
                    set m2 [list [expr {$y - 0.9}] [expr {$y - 0.3}]]
                    lappend extra $bottom_net $x {*}$m2
                    set reach [lindex $m2 0]
                }
                rect metal3 [expr {$x + 1.5}] $reach [expr {$x + 3.5}] [expr {$y + 0.4}]
                rect metal4 [expr {$x + $stub_left}] [expr {$y - $plate_clearance - $track_width}] \
                    [expr {$x + $stub_right}] [expr {$y + 0.9}]
            }
        }
    }

    # CHANNEL TRACKS
    # Metal3 tracks drop to metal2 and metal4 tracks to metal3 past the last core column,
    # so they cross the dummy column and the other trunks on a free layer.
    set track_left [expr {$pitch_x + 1.0}]
    set last_column [expr {$columns * $pitch_x}]
    set drop2 [expr {$last_column + 4.5}]
    set drop3 [expr {$last_column + 9.0}]
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set gap_bottom [expr {$channel * $pitch_y + $height}]
        set tracks {}
        if {[info exists nets(a,$channel)]} {
            lappend tracks [expr {$gap_bottom + $plate_clearance}] $nets(a,$channel)
        }
        if {[info exists nets(b,$channel)]} {
            lappend tracks [expr {$gap_bottom + $gap_y - $plate_clearance - $track_width}] \
                $nets(b,$channel)
        }
        # A vss shield on metal3 and metal4 between the P track and the N track, joined to
        # the metal4 bar of the left dummy column
        set y1 [expr {$gap_bottom + 0.5 * $gap_y - 0.3}]
        set y2 [expr {$y1 + $track_width}]
        set shield_right [expr {$drop2 - 1.0}]
        rect metal4 $stub_left $y1 $shield_right $y2
        rect metal3 $track_left $y1 $shield_right $y2
        foreach x [list $track_left [expr {$shield_right - 0.6}]] {
            via via3 $x $y1 [expr {$x + 0.6}] $y2
        }

        foreach {y1 pair} $tracks {
            lassign $pair top_net bottom_net
            set y2 [expr {$y1 + $track_width}]

            rect metal3 $track_left $y1 [expr {$drop2 + 0.6}] $y2
            via via2 $drop2 $y1 [expr {$drop2 + 0.6}] $y2
            set x $trunk_x($bottom_net)
            rect metal2 $drop2 $y1 [expr {$x + 0.8}] $y2
            via via2 $x $y1 [expr {$x + 0.8}] $y2

            rect metal4 $track_left $y1 [expr {$drop3 + 0.6}] $y2
            via via3 $drop3 $y1 [expr {$drop3 + 0.6}] $y2
            set x $trunk_x($top_net)
            rect metal3 $drop3 $y1 [expr {$x + 0.8}] $y2
            via via3 $x $y1 [expr {$x + 0.8}] $y2
        }
    }

    # Own bottom plate tracks, metal2 from the unit's stub to its trunk
    foreach {net x y1 y2} $extra {
        set right [expr {$trunk_x($net) + 0.8}]
        rect metal2 [expr {$x + 1.5}] $y1 $right $y2
        via via2 [expr {$x + 1.5}] $y1 [expr {$x + 3.5}] $y2
        via via2 $trunk_x($net) $y1 $right $y2
    }

    # DUMMY RING ON VSS
    # Every dummy has its top plate bridged to its own bottom plate strip. Metal4 bars
    # join the ring: across the rows at top and bottom, down the columns at the sides.
    set ring_top [expr {($row_count + 1) * $pitch_y}]
    foreach y [list 0.0 $ring_top] {
        rect metal4 0.5 [expr {$y + 4.5}] [expr {$ring_right - 0.02}] [expr {$y + 7.0}]
    }
    foreach x [list 0.0 [expr {($columns + 1) * $pitch_x}]] {
        rect metal4 [expr {$x + $stub_left}] 5.0 [expr {$x + $stub_right}] [expr {$ring_top + 6.0}]
    }
    set x [expr {$pitch_x + 5.0}]
    rect metal3 $x [expr {$ring_top + $height - 0.43}] [expr {$x + 2.0}] $top
    pin vss $x [expr {$x + 2.0}]
}

# Small array: the CMFB's Cc and Cs (and Cg in int1), one column of units per group, stacked
# down and to the left in the order of the pins. Every net drops from its pin on a metal4
# riser. Top plates reach the riser on their left through a metal4 stub; bottom plates join
# the riser on their right through the units' own metal4 strips, or the one on their left
# through metal3, so no two nets cross. Metal4 vss shields hang between the risers.
proc caps::draw_small {left width riser_nets columns} {
    variable small_size
    variable small_width
    variable small_height
    variable top
    variable ring_right

    set right [expr {$left + $width}]
    set index 0
    foreach net $riser_nets {
        set riser_x($net) [expr {$left + 0.5 + 2.8 * $index}]
        set order($net) $index
        incr index
    }
    set pitch 4.0
    set strip_x [expr {$small_width - 0.5}]     ;# bottom plate strip of the unit

    # UNITS AND STUBS
    set column_top [expr {$top - 6.0}]
    foreach {bottom_net units} $columns {
        set last 0
        foreach {name top_net} $units {
            set last [expr {max($last, $order($top_net))}]
        }
        set x [expr {$riser_x([lindex $riser_nets $last]) + 1.5}]
        set y [expr {$column_top - $small_height}]
        foreach {name top_net} $units {
            unit $name $x $y $small_size
            set stub_y [expr {$y + 1.1}]
            rect metal4 [expr {$riser_x($top_net) + 0.65}] $stub_y [expr {$x + 1.0}] [expr {$stub_y + 0.6}]
            set riser_end($top_net) $stub_y
            set lowest $y
            set y [expr {$y - $pitch}]
        }

        # Bottom plates to the right: a jog above the column onto the strips, with a vss arm
        # between the jog and the top unit.
        set rail $riser_x($bottom_net)
        if {$order($bottom_net) > $last} {
            set strip [expr {$x + $strip_x}]
            set jog [expr {$column_top + 2.0}]
            rect metal4 [expr {$rail + 0.15}] $jog [expr {$strip + 0.48}] [expr {$jog + 0.8}]
            rect metal4 $strip [expr {$lowest + 0.06}] [expr {$strip + 0.48}] [expr {$jog + 0.8}]
            set riser_end($bottom_net) $jog
            set arm($last) $column_top
        } else {
            rect metal3 $rail $lowest [expr {$x + 0.5}] [expr {$lowest + 0.8}]
            rect metal4 $rail $lowest [expr {$rail + 0.8}] [expr {$lowest + 0.8}]
            via via3 $rail $lowest [expr {$rail + 0.8}] [expr {$lowest + 0.8}]
            set riser_end($bottom_net) $lowest
        }
        set column_top [expr {$lowest - 5.0}]
    }

    # RISERS AND PINS
    foreach net $riser_nets {
        set x $riser_x($net)
        rect metal4 [expr {$x + 0.15}] $riser_end($net) [expr {$x + 0.65}] [expr {$top - 2.6}]
        rect metal4 $x [expr {$top - 2.6}] [expr {$x + 0.8}] [expr {$top - 1.6}]
        via via3 $x [expr {$top - 2.6}] [expr {$x + 0.8}] [expr {$top - 1.6}]
        pin $net $x [expr {$x + 0.8}]
    }

    # VSS SHIELDS
    # Each shield runs between two neighbouring risers for as long as both go straight down.
    # A bar over the pins joins them, and the outer shields and a bottom bar tie them to the
    # dummy ring of the main array. The right shield also keeps the cell's right edge.
    set bar_y [expr {$top - 1.3}]
    for {set index 0} {$index < [llength $riser_nets] - 1} {incr index} {
        set net [lindex $riser_nets $index]
        set next [lindex $riser_nets [expr {$index + 1}]]
        set x [expr {$riser_x($net) + 1.6}]
        if {[info exists arm($index)]} {
            set y [expr {$arm($index) + 0.6}]
            rect metal4 $x $y [expr {$x + $strip_x - 0.8}] [expr {$y + 0.6}]
        } else {
            set y [expr {max($riser_end($net), $riser_end($next))}]
        }
        rect metal4 $x $y [expr {$x + 0.4}] [expr {$bar_y + 0.6}]
    }
    set outer [expr {$riser_x([lindex $riser_nets 0]) - 1.2}]
    rect metal4 $outer $bar_y [expr {$x + 0.4}] [expr {$bar_y + 0.6}]
    rect metal4 $outer 4.5 [expr {$outer + 0.4}] $bar_y
    rect metal4 [expr {$right - 0.5}] 4.5 $right [expr {$top - 3.0}]
    rect metal4 [expr {$ring_right - 0.7}] 4.5 $right 7.0
    return $right
}

# The small arrays stand left to right beside the main array's trunks.
proc draw_caps {cell main small} {
    set caps::pins {}
    load $cell -silent
    caps::draw_main $main
    set left [expr {$caps::main_right + 3.0}]
    foreach array $small {
        lassign $array width risers columns
        set left [expr {[caps::draw_small $left $width $risers $columns] + 1.5}]
    }
    select clear
    box 0 0 0 0
}
