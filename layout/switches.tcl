# The SC CMFB's switches of an integrator with outputs outp and outn, in the order of its
# small array's risers
proc cmfb_switches {outp outn} {
    return [list \
        [list xsp5 slp $outp p2 p2b 1 1] \
        [list xsp4 shp $outp p2 p2b 1 1] \
        {xsp1 shp refp p1 p1b 1 1} \
        {xsp2 slp refn p1 p1b 1 1} \
        {xsp3 srp vcmb p1 p1b 1 1} \
        {xsp6 srp ctl p2 p2b 1 1} \
        {xsn6 srn ctl p2 p2b 1 1} \
        {xsn3 srn vcmb p1 p1b 1 1} \
        {xsn2 sln refn p1 p1b 1 1} \
        {xsn1 shn refp p1 p1b 1 1} \
        [list xsn4 shn $outn p2 p2b 1 1] \
        [list xsn5 sln $outn p2 p2b 1 1]]
}

# First integrator's row: name a b en enb wn wp, left to right; "supply" is the vdd and vss
# stub column
set int1_switch_row [concat {
    {xsip   inp  c1lp p1   p1b   8 4}
    {xsdpp  refp c1lp dacp dacpb 16 8}
    {xsdnp  refn c1lp dacn dacnb 4 2}
    {xsr1p  c1rp refn p1e  p1eb  4 2}
    {xsr2p  c1rp sn   p2   p2b   16 2}
    {xsgr2p cgrp sn   p2   p2b   1 1}
    {xsgr1p cgrp refn p1e  p1eb  1 1}
    {xsgp   w2n  cglp p1   p1b   1 1}
    {xsgs   cglp cgln p2   p2b   1 1}
    {xsgn   cgln w2p  p1   p1b   1 1}
    {xsgr1n refn cgrn p1e  p1eb  1 1}
    {xsgr2n sp   cgrn p2   p2b   1 1}
    {xsr2n  sp   c1rn p2   p2b   16 2}
    {xsr1n  refn c1rn p1e  p1eb  4 2}
    {xsdnn  c1ln refp dacn dacnb 16 8}
    {xsdpn  c1ln refn dacp dacpb 4 2}
    {xsin   c1ln inn  p1   p1b   8 4}
    {xsrsn  sn   refn rsti rstb  2 1}
    {xsrsp  sp   refn rsti rstb  2 1}
    {xsrst  w1p  w1n  rsti rstb  4 4}
    {supply}
} [cmfb_switches w1p w1n]]

# Its horizontal tracks above the devices, bottom to top, between the vdd and vss rails
set int1_switch_tracks {p1 p1b p1e p1eb p2 p2b dacp dacpb dacn dacnb rsti rstb
                        refp refn vcmb inp inn w2p w2n}

namespace eval switches {
    # Pins as drawn: stubs on the bottom edge (net, left, right) and left-edge tracks
    # (net, bottom, top)
    variable stubs {}
    variable edge {}
}

proc switches::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc switches::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc switches::pin {net layer x1 y1 x2 y2} {
    variable stubs
    variable edge
    if {$layer eq "metal3"} {
        lappend stubs $net $x1 $x2
    } else {
        lappend edge $net $y1 $y2
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
}

# li pad up to a metal3 line
proc switches::li_to_m3 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 strip onto a metal2 track
proc switches::m1_to_m2 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc switches::m3_to_m2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc switches::draw {cell row tracks} {
    variable stubs {}
    variable edge {}
    load $cell -silent

    # COLUMNS
    # Each gate is one column: nfet gate line on the left, device slots of at most 4 um,
    # pfet gate line on the right.
    set tie_left 0.4
    set cursor 2.1
    set columns {}
    set strips {}
    foreach entry $row {
        if {$entry eq "supply"} {
            set supply_x $cursor
            set cursor [expr {$cursor + 6.8 + 0.5}]
            continue
        }
        lassign $entry name a b en enb wn wp
        set slots [expr {int(ceil($wn / 4.0))}]
        set first [expr {$cursor + 0.6}]
        set last [expr {$first + 1.1 * ($slots - 1)}]
        lappend columns [list $name $a $b $en $enb $wn $wp $slots $first]
        set pfinger [expr {$wp / double($slots)}]
        # Slots alternate a-b and b-a, so neighbouring strips of two slots are one net
        for {set slot 0} {$slot < $slots} {incr slot} {
            set x [expr {$first + 1.1 * $slot}]
            lassign [expr {$slot % 2 ? [list $b $a] : [list $a $b]}] left right
            lappend strips [list [expr {$x + 0.145}] $left $pfinger] \
                [list [expr {$x + 0.585}] $right $pfinger]
        }
        set cursor [expr {$last + 1.33 + 0.5}]
    }
    set tie_right $cursor
    set width [expr {$tie_right + 1.2 + 0.4}]

    # PIN STUBS
    # Stubs sit under the middle of their switches, pushed apart to keep 2 um between them
    # and clear of the 2 um vdd and vss lines.
    set vss_x [expr {$supply_x + 1.4}]
    set vdd_x [expr {$supply_x + 5.4}]
    foreach strip $strips {
        lassign $strip x net
        if {$net in $tracks} continue
        lappend users($net) $x
    }
    set wanted {}
    foreach net [array names users] {
        set xs [lsort -real $users($net)]
        lappend wanted [list $net [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]]
    }
    set blocked [list [expr {$vss_x - 1.0}] [expr {$vdd_x + 1.0}]]
    set previous -1e9
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set x [expr {max($x, $previous + 2.8)}]
        if {$x + 2.4 > [lindex $blocked 0] && $x - 2.4 < [lindex $blocked 1]} {
            set x [expr {[lindex $blocked 1] + 2.4}]
        }
        set stub($net) $x
        set previous $x
    }

    # LOCAL TRACKS
    # One metal2 track per stub net below the devices, packed greedily.
    set spans {}
    foreach net [array names stub] {
        set xs [concat $users($net) $stub($net)]
        set xs [lsort -real $xs]
        lappend spans [list $net [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index 0
        foreach end $ends {
            if {$end + 0.5 < $left} break
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $index $right
        }
        set level($net) $index
        set extent($net) [list $left $right]
    }
    set local_count [llength $ends]

    # HEIGHTS
    set ndiff [expr {2.4 + 0.8 * $local_count}]
    set ptap [expr {$ndiff + 4.4}]
    set well [expr {$ndiff + 5.3}]
    set ntap [expr {$ndiff + 5.6}]
    set pdiff [expr {$ndiff + 6.5}]
    set vdd_rail [expr {$pdiff + 5.0}]
    set index 0
    foreach net $tracks {
        set track_y($net) [expr {$pdiff + 7.6 + 0.8 * $index}]
        incr index
    }
    set vss_rail [expr {$track_y([lindex $tracks end]) + 0.6}]
    foreach net [array names level] {
        set track_y($net) [expr {2.0 + 0.8 * $level($net)}]
    }

    # DEVICES AND GATE LINES
    foreach column $columns {
        lassign $column name a b en enb wn wp slots first
        set nfinger [expr {$wn / double($slots)}]
        set pfinger [expr {$wp / double($slots)}]
        for {set slot 0} {$slot < $slots} {incr slot} {
            set x [expr {$first + 1.1 * $slot}]
            box [um $x] [um [expr {$ndiff - 0.44}]] [um $x] [um [expr {$ndiff - 0.44}]]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_n$slot w $nfinger l 0.15 nf 1 \
                guard 0 topc 0 botc 1 viagate 0
            box [um [expr {$x - 0.18}]] [um [expr {$pdiff - 0.31}]] \
                [um [expr {$x - 0.18}]] [um [expr {$pdiff - 0.31}]]
            magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${name}_p$slot w $pfinger l 0.15 nf 1 \
                guard 0 topc 1 botc 0 viagate 0
        }
        set last [expr {$first + 1.1 * ($slots - 1)}]

        set x [expr {$first - 0.4}]
        set y [expr {$ndiff - 0.275}]
        rect locali [expr {$x - 0.1}] [expr {$y - 0.085}] [expr {$last + 0.53}] [expr {$y + 0.085}]
        li_to_m3 $x $y
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$track_y($en) + 0.2}]
        m3_to_m2 $x $track_y($en)

        set x [expr {$last + 1.13}]
        set y [expr {$pdiff + $pfinger + 0.32}]
        rect locali [expr {$first + 0.2}] [expr {$y - 0.085}] [expr {$x + 0.1}] [expr {$y + 0.085}]
        li_to_m3 $x $y
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$track_y($enb) + 0.2}]
        m3_to_m2 $x $track_y($enb)
    }

    # SOURCE AND DRAIN STRIPS
    # Strips run straight from the nfet through the pfet, then up to a track or down to a
    # local track.
    foreach strip $strips {
        lassign $strip x net pfinger
        set y $track_y($net)
        if {$net in $tracks} {
            rect metal1 [expr {$x - 0.115}] $ndiff [expr {$x + 0.115}] $y
        } else {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$pdiff + $pfinger}]
        }
        m1_to_m2 $x $y
    }

    # TRACKS AND RAILS
    foreach net $tracks {
        set y $track_y($net)
        rect metal2 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
        pin $net metal2 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
    }
    rect metal2 0 $vdd_rail $width [expr {$vdd_rail + 2.0}]
    pin vdd metal2 0 $vdd_rail 0.4 [expr {$vdd_rail + 2.0}]
    rect metal2 0 $vss_rail $width [expr {$vss_rail + 2.0}]
    pin vss metal2 0 $vss_rail 0.4 [expr {$vss_rail + 2.0}]

    foreach net [array names stub] {
        lassign $extent($net) left right
        set x $stub($net)
        set y $track_y($net)
        rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        rect metal3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] [expr {max(2.2, $y + 0.2)}]
        m3_to_m2 $x $y
        pin $net metal3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 2.0
    }

    # TAPS AND WELL
    set ties [list [expr {$tie_left + 0.2}] [expr {$tie_left + 1.0}] $vss_x $vdd_x \
                  [expr {$tie_right + 0.2}] [expr {$tie_right + 1.0}]]
    rect nwell 0.2 $well [expr {$width - 0.2}] [expr {$pdiff + 4.5}]
    rect psubdiff 0.2 $ptap [expr {$width - 0.2}] [expr {$ptap + 0.5}]
    rect nsubdiff 0.5 $ntap [expr {$width - 0.5}] [expr {$ntap + 0.5}]
    rect locali 0.3 [expr {$ptap + 0.165}] [expr {$width - 0.3}] [expr {$ptap + 0.335}]
    rect locali 0.6 [expr {$ntap + 0.165}] [expr {$width - 0.6}] [expr {$ntap + 0.335}]
    set left_end 0.0
    foreach x [concat $ties [expr {$width + 0.5}]] {
        set right_end [expr {$x - 0.5}]
        set from [expr {max($left_end, 0.65)}]
        set to [expr {min($right_end, $width - 0.65)}]
        if {$to - $from > 0.5} {
            rect psubdiffcont $from [expr {$ptap + 0.165}] $to [expr {$ptap + 0.335}]
            rect nsubdiffcont $from [expr {$ntap + 0.165}] $to [expr {$ntap + 0.335}]
        }
        set left_end [expr {$x + 0.5}]
    }

    # SUPPLY TIES
    foreach x [list [expr {$tie_left + 0.2}] [expr {$tie_right + 0.2}]] {
        set y [expr {$ptap + 0.25}]
        li_to_m3 $x $y
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$vss_rail + 2.0}]
        rect via2 [expr {$x - 0.14}] [expr {$vss_rail + 0.3}] [expr {$x + 0.14}] [expr {$vss_rail + 1.7}]
    }
    foreach x [list [expr {$tie_left + 1.0}] [expr {$tie_right + 1.0}]] {
        set y [expr {$ntap + 0.25}]
        li_to_m3 $x $y
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$vdd_rail + 2.0}]
        rect via2 [expr {$x - 0.14}] [expr {$vdd_rail + 0.3}] [expr {$x + 0.14}] [expr {$vdd_rail + 1.7}]
    }

    li_to_m3 $vss_x [expr {$ptap + 0.25}]
    rect metal3 [expr {$vss_x - 1.0}] 0 [expr {$vss_x + 1.0}] [expr {$vss_rail + 2.0}]
    rect via2 [expr {$vss_x - 0.8}] [expr {$vss_rail + 0.2}] [expr {$vss_x + 0.8}] [expr {$vss_rail + 1.8}]
    pin vss metal3 [expr {$vss_x - 1.0}] 0 [expr {$vss_x + 1.0}] 2.0
    li_to_m3 $vdd_x [expr {$ntap + 0.25}]
    rect metal3 [expr {$vdd_x - 1.0}] 0 [expr {$vdd_x + 1.0}] [expr {$vdd_rail + 2.0}]
    rect via2 [expr {$vdd_x - 0.8}] [expr {$vdd_rail + 0.2}] [expr {$vdd_x + 0.8}] [expr {$vdd_rail + 1.8}]
    pin vdd metal3 [expr {$vdd_x - 1.0}] 0 [expr {$vdd_x + 1.0}] 2.0

    box 0 0 0 0
}

proc draw_switches {cell row tracks} {
    switches::draw $cell $row $tracks
}
