namespace eval caps {
    # LARGE UNIT, 250 FF
    variable big_size 11.03
    variable big_width 12.89          ;# bottom plate including the via3 strip
    variable big_height 11.43
    variable big_pitch_x 14.09
    variable big_pitch_y 16.43
    variable big_gap_y 5.0

    # SMALL UNIT, 13 FF
    variable small_size 2.4
    variable small_width 4.26
    variable small_height 2.8
    variable small_pitch_x 5.46

    # Every metal3 island that does not belong to a bottom plate keeps 1.34 um from any
    # capm (capm.11), so tracks sit 1.2 um off the plates, whose capm is 0.2 um further in.
    variable plate_clearance 1.2

    variable top 0.0
    variable main_right 0.0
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
    rect metal3 $x1 [expr {$top - 2.6}] $x2 $top
    box [um $x1]um [um [expr {$top - 1.0}]]um [um $x2]um [um $top]um
    label $net FreeSans 0.3 0 0 0 c metal3
}

# Main array: 8 columns by 10 rows of C1 and Ci1 in a ring of dummies. Each unit reaches
# the channel above (P side) or below (N side), where one metal3 and one metal4 track per
# row carry its bottom and top plate nets to trunks on the right of the ring.
proc caps::draw_main {} {
    variable big_size
    variable big_width
    variable big_height
    variable big_pitch_x
    variable big_pitch_y
    variable big_gap_y
    variable plate_clearance
    variable top
    variable main_right

    set columns 8
    set rows 10
    set track_width 0.6
    set top [expr {($rows + 1) * $big_pitch_y + $big_height + 3.0}]

    # TRUNKS
    set ring_right [expr {($columns + 1) * $big_pitch_x + $big_width}]
    # In phase 2 c1rp joins sn and c1rn joins sp, so a vss trunk parts the two pairs. The
    # driven left plates part w1p from w1n.
    set trunk_nets {sn c1rp vss c1rn sp w1p c1lp c1ln w1n}
    set trunk_layers {metal4 metal4 metal4 metal4 metal4 metal3 metal3 metal3 metal3}
    set trunk_bottom [expr {$big_pitch_y - $big_gap_y + 1.0}]
    set index 0
    foreach net $trunk_nets layer $trunk_layers {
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

    # UNITS
    set count(c1p) 0
    set count(c1n) 0
    set count(cip) 0
    set count(cin) 0
    set count(dummy) 0
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set x [expr {($column + 1) * $big_pitch_x}]
            set y [expr {($row + 1) * $big_pitch_y}]
            if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
                unit xdm[incr count(dummy)] $x $y $big_size
                rect metal4 [expr {$x + 10.5}] [expr {$y + 4.5}] [expr {$x + 12.87}] [expr {$y + 7.0}]
                continue
            }
            set positive [expr {($row + $column) % 2 == 0}]
            if {$row == 4 || $row == 5} {
                if {$positive} {
                    set name xc1p[incr count(c1p)]
                    lassign {c1rp c1lp} top_net bottom_net
                } else {
                    set name xc1n[incr count(c1n)]
                    lassign {c1rn c1ln} top_net bottom_net
                }
            } elseif {$positive} {
                set name xcip[format %02d [incr count(cip)]]
                lassign {sn w1p} top_net bottom_net
            } else {
                set name xcin[format %02d [incr count(cin)]]
                lassign {sp w1n} top_net bottom_net
            }
            unit $name $x $y $big_size

            # P units go up to track A of the channel above, N units down to track B below
            if {$positive} {
                set channel [expr {$row + 1}]
                set track_a($channel) [list $top_net $bottom_net]
                rect metal3 [expr {$x + 1.5}] [expr {$y + 11.0}] [expr {$x + 3.5}] \
                    [expr {$y + $big_height + $plate_clearance + $track_width}]
                rect metal4 [expr {$x + 5.5}] [expr {$y + 10.5}] [expr {$x + 8.0}] \
                    [expr {$y + $big_height + $plate_clearance + $track_width}]
            } else {
                set channel $row
                set track_b($channel) [list $top_net $bottom_net]
                rect metal3 [expr {$x + 1.5}] [expr {$y - $plate_clearance - $track_width}] \
                    [expr {$x + 3.5}] [expr {$y + 0.4}]
                rect metal4 [expr {$x + 5.5}] [expr {$y - $plate_clearance - $track_width}] \
                    [expr {$x + 8.0}] [expr {$y + 0.9}]
            }
        }
    }

    # CHANNEL TRACKS
    # Metal3 tracks drop to metal2 and metal4 tracks to metal3 past the last core column,
    # so they cross the dummy column and the other trunks on a free layer.
    set track_left [expr {$big_pitch_x + 1.0}]
    set last_column [expr {$columns * $big_pitch_x}]
    set drop2 [expr {$last_column + 4.5}]
    set drop3 [expr {$last_column + 9.0}]
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set gap_bottom [expr {$channel * $big_pitch_y + $big_height}]
        set tracks {}
        if {[info exists track_a($channel)]} {
            lappend tracks [expr {$gap_bottom + $plate_clearance}] $track_a($channel)
        }
        if {[info exists track_b($channel)]} {
            lappend tracks [expr {$gap_bottom + $big_gap_y - $plate_clearance - $track_width}] \
                $track_b($channel)
        }
        # A vss shield on metal3 and metal4 between the P track and the N track, joined to
        # the metal4 bar of the left dummy column
        set y1 [expr {$gap_bottom + 0.5 * $big_gap_y - 0.3}]
        set y2 [expr {$y1 + $track_width}]
        set shield_right [expr {$drop2 - 1.0}]
        rect metal4 5.5 $y1 $shield_right $y2
        rect metal3 $track_left $y1 $shield_right $y2
        foreach x [list $track_left [expr {$shield_right - 0.6}]] {
            via via3 $x $y1 [expr {$x + 0.6}] $y2
        }

        foreach {y1 nets} $tracks {
            lassign $nets top_net bottom_net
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

    # DUMMY RING ON VSS
    # Every dummy has its top plate bridged to its own bottom plate strip. Metal4 bars
    # join the ring: across the rows at top and bottom, down the columns at the sides.
    set ring_top [expr {($rows + 1) * $big_pitch_y}]
    foreach y [list 0.0 $ring_top] {
        rect metal4 0.5 [expr {$y + 4.5}] [expr {$ring_right - 0.02}] [expr {$y + 7.0}]
    }
    foreach x [list 0.0 [expr {($columns + 1) * $big_pitch_x}]] {
        rect metal4 [expr {$x + 5.5}] 5.0 [expr {$x + 8.0}] [expr {$ring_top + 6.0}]
    }
    set x [expr {$big_pitch_x + 5.0}]
    rect metal3 $x [expr {$ring_top + 11.0}] [expr {$x + 2.0}] $top
    pin vss $x [expr {$x + 2.0}]
}

# Small array: Cg and the CMFB's Cc and Cs in 4 rows of 7, mirrored about the centre.
# Top plates reach metal3 tracks in channels 1 and 3 through metal4 stubs, bottom plates
# reach metal2 tracks in channels 0, 2 and 4 through metal3 stubs, so stubs cross freely.
# Metal4 risers on the right take every net up and fan out to the pins above the array.
proc caps::draw_small {} {
    variable small_size
    variable small_width
    variable small_height
    variable small_pitch_x
    variable plate_clearance
    variable top
    variable main_right

    set left [expr {$main_right + 3.0}]
    set plan {
        {ccn ccp csnh cspl csph ccn ccp}
        {ccp ccn csph cgp csnh ccp ccn}
        {ccn ccp csnh cgn csph ccn ccp}
        {ccp ccn csph csnl csnh ccp ccn}
    }
    array set plates {
        ccp {w1p ctl} ccn {w1n ctl}
        csph {shp srp} cspl {slp srp} csnh {shn srn} csnl {sln srn}
        cgp {cgrp cglp} cgn {cgrn cgln}
    }
    array set names {
        ccp xccp ccn xccn csph xcsp cspl xcsp4 csnh xcsn csnl xcsn4 cgp xcgp cgn xcgn
    }
    set riser_nets {cglp cgrp cgln cgrn w1p w1n ctl shp slp srp shn sln srn}
    set rows [llength $plan]
    set columns [llength [lindex $plan 0]]

    # CHANNEL NETS
    # Channel c lies below row c. Odd channels hold top plate nets, even ones bottom plate nets.
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set nets($channel) {}
    }
    for {set row 0} {$row < $rows} {incr row} {
        set odd_above [expr {$row % 2 == 0}]
        foreach group [lindex $plan $row] {
            lassign $plates($group) top_net bottom_net
            set top_channel [expr {$odd_above ? $row + 1 : $row}]
            set bottom_channel [expr {$odd_above ? $row : $row + 1}]
            if {$top_net ni $nets($top_channel)} {
                lappend nets($top_channel) $top_net
            }
            if {$bottom_net ni $nets($bottom_channel)} {
                lappend nets($bottom_channel) $bottom_net
            }
        }
    }

    # VERTICAL PLAN
    set height 0.0
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set track_count [llength $nets($channel)]
        set tracks [expr {0.8 * $track_count - 0.3}]
        if {$channel == 0} {
            set channel_height [expr {$tracks + 0.5}]
            set first 0.0
        } elseif {$channel == $rows} {
            set channel_height [expr {$tracks + 0.5}]
            set first 0.5
        } else {
            set channel_height [expr {$tracks + 2 * $plate_clearance}]
            set first $plate_clearance
        }
        set channel_y($channel) $height
        set track_first($channel) $first
        set height [expr {$height + $channel_height}]
        if {$channel < $rows} {
            set row_y($channel) $height
            set height [expr {$height + $small_height}]
        }
    }
    set riser_count [llength $riser_nets]
    set bottom [expr {$top - 3.5 - $riser_count - 1.0 - $height}]
    foreach channel [array names channel_y] {
        set index 0
        foreach net $nets($channel) {
            set y [expr {$bottom + $channel_y($channel) + $track_first($channel) + 0.8 * $index}]
            set track_y($channel,$net) $y
            incr index
        }
    }

    # UNITS AND STUBS
    foreach group [array names plates] {
        set count($group) 0
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row_y($row)}]
        set odd_above [expr {$row % 2 == 0}]
        set column 0
        foreach group [lindex $plan $row] {
            lassign $plates($group) top_net bottom_net
            set x [expr {$left + $column * $small_pitch_x}]
            set name $names($group)
            if {$group in {ccp ccn csph csnh}} {
                append name $count($group)
                incr count($group)
            }
            unit $name $x $y $small_size

            # Top plate, metal4 stub onto a metal3 track
            if {$odd_above} {
                set channel [expr {$row + 1}]
                set ty $track_y($channel,$top_net)
                set x1 [expr {$x + 0.45}]
                rect metal4 $x1 [expr {$y + 2.0}] [expr {$x1 + 0.6}] [expr {$ty + 0.5}]
            } else {
                set channel $row
                set ty $track_y($channel,$top_net)
                set x1 [expr {$x + 1.75}]
                rect metal4 $x1 $ty [expr {$x1 + 0.6}] [expr {$y + 0.8}]
            }
            via via3 $x1 $ty [expr {$x1 + 0.6}] [expr {$ty + 0.5}]
            lappend stubs($channel,$top_net) $x1

            # Bottom plate, metal3 stub onto a metal2 track
            if {$odd_above} {
                set channel $row
                set ty $track_y($channel,$bottom_net)
                set x1 [expr {$x + 0.5}]
                rect metal3 $x1 $ty [expr {$x1 + 0.6}] [expr {$y + 0.3}]
            } else {
                set channel [expr {$row + 1}]
                set ty $track_y($channel,$bottom_net)
                set x1 [expr {$x + 2.0}]
                rect metal3 $x1 [expr {$y + 2.5}] [expr {$x1 + 0.6}] [expr {$ty + 0.5}]
            }
            via via2 $x1 $ty [expr {$x1 + 0.6}] [expr {$ty + 0.5}]
            lappend stubs($channel,$bottom_net) $x1
            incr column
        }
    }

    # RISERS AND FAN-OUT
    # Riser n turns left at its own height onto pin n; the heights rise with n so no
    # riser crosses another.
    set riser_left [expr {$left + ($columns - 1) * $small_pitch_x + $small_width + 1.5}]
    set fan_bottom [expr {$bottom + $height + 1.0}]
    set index 0
    foreach net $riser_nets {
        set x [expr {$riser_left + $index}]
        set turn [expr {$fan_bottom + $index}]
        set pin_x [expr {$left + 0.5 + 2.8 * $index}]
        rect metal4 $x $bottom [expr {$x + 0.5}] [expr {$turn + 0.5}]
        rect metal4 $pin_x $turn [expr {$x + 0.5}] [expr {$turn + 0.5}]
        rect metal4 $pin_x $turn [expr {$pin_x + 0.8}] [expr {$top - 1.6}]
        via via3 $pin_x [expr {$top - 2.6}] [expr {$pin_x + 0.8}] [expr {$top - 1.6}]
        pin $net $pin_x [expr {$pin_x + 0.8}]
        incr index

        foreach key [array names stubs *,$net] {
            set channel [lindex [split $key ,] 0]
            set y $track_y($key)
            set x1 [tcl::mathfunc::min {*}$stubs($key)]
            if {$channel % 2} {
                rect metal3 $x1 $y [expr {$x + 0.5}] [expr {$y + 0.5}]
            } else {
                rect metal2 $x1 $y [expr {$x - 0.45}] [expr {$y + 0.5}]
                via via2 [expr {$x - 0.95}] $y [expr {$x - 0.45}] [expr {$y + 0.5}]
                rect metal3 [expr {$x - 0.95}] $y [expr {$x + 0.5}] [expr {$y + 0.5}]
            }
            via via3 $x $y [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
    }
}

proc draw_caps {} {
    load int1_caps -silent
    caps::draw_main
    caps::draw_small
    select clear
    box 0 0 0 0
}
