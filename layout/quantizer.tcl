# Quantizer: the summer's two capacitor arrays either side of the comparator, each with a channel
# and its switch row above it. Run from build/ with the kit's magicrc; writes quantizer.gds there.

set layout [file dirname [file normalize [info script]]]
source [file join $layout caps.tcl]
source [file join $layout switches.tcl]
source [file join $layout channel.tcl]
source [file join $layout summer.tcl]
source [file join $layout comparator.tcl]

namespace eval quantizer {
    variable riser_gap 1.0            ;# array edge to the top-plate riser
    variable riser_width 0.6
    variable track_width 0.5
    variable track_space 0.35
    variable stubs {}                 ;# the positive row's stubs and edge tracks, as drawn
    variable edge {}
}

# Summer switch rows, name a b en enb wn wp from the outer end in; the negative row is the
# positive one on the negative nets, placed mirrored
set quantizer_switch_row {
    {xsxap  inp  cxap p1  p1b  2 2}
    {xsxrap cxap refp p2d p2db 2 2}
    {xsxbp  inp  cxbp p1  p1b  2 2}
    {xsxrbp cxbp refn p2d p2db 1 1}
    {xs1ap  w1p  c1ap p1  p1b  2 2}
    {xs1rap c1ap refp p2d p2db 2 2}
    {xs1bp  w1p  c1bp p1  p1b  1 1}
    {xs1rbp c1bp refn p2d p2db 1 1}
    {xs2ap  w2p  c2ap p1  p1b  2 2}
    {xs2rap c2ap refp p2d p2db 2 2}
    {xs2bp  w2p  c2bp p1  p1b  1 1}
    {xs2rbp c2bp refn p2d p2db 1 1}
    {xsrp   cmpp refn p2d p2db 2 1}
    {supply}
}
set quantizer_switch_tracks {p1 p1b p2d p2db refp refn inp w1p w2p}
set quantizer_side_nets {inp inn w1p w1n w2p w2n cmpp cmpn cxap cxan cxbp cxbn c1ap c1an c1bp c1bn c2ap c2an c2bp c2bn}

# Names of a positive row entry or track list on the negative side
proc quantizer::negative {items} {
    global quantizer_side_nets
    set out {}
    foreach item $items {
        set index [lsearch -exact $quantizer_side_nets $item]
        if {$index >= 0 && $index % 2 == 0} {
            lappend out [lindex $quantizer_side_nets [expr {$index + 1}]]
        } elseif {[regexp {^x.*p$} $item]} {
            lappend out [string range $item 0 end-1]n
        } else {
            lappend out $item
        }
    }
    return $out
}

proc quantizer::port {net layer x1 y1 x2 y2} {
    caps::rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

proc quantizer::place {cell x y {flip 0}} {
    channel::place $cell $x $y
    if {$flip} {
        sideways
    }
}

proc quantizer::draw {} {
    variable riser_gap
    variable riser_width
    variable track_width
    variable track_space

    set width $summer::width
    set comparator_x [expr {$width + $riser_gap + $riser_width + 1.0}]
    set centre [expr {$comparator_x + $comparator::centre}]
    set mirror [expr {2 * $centre}]
    lassign [channel::cell_size quantizer_switchesp] row_width row_height
    load quantizer -silent

    # CELLS
    place quantizer_capsp 0 0
    place quantizer_capsn [expr {$mirror - $width}] 0 1
    place quantizer_comparator $comparator_x 0

    # TOP PLATES TO THE COMPARATOR
    # Each bus rises on metal3 beside the comparator and feeds its input track; the channel meets
    # the riser on the way. The negative side is the mirror image.
    lassign $summer::top_bus bus1 bus2
    set input_y [dict create {*}$comparator::inputs]
    set riser_x [expr {$width + $riser_gap}]
    foreach net {cmpp cmpn} sign {1 -1} {
        set x1 [expr {$sign > 0 ? $riser_x : $mirror - $riser_x - $riser_width}]
        set x2 [expr {$x1 + $riser_width}]
        set edge [expr {$sign > 0 ? $width : $mirror - $width}]
        caps::rect metal4 [expr {min($edge, $x1)}] $bus1 [expr {max($edge, $x2)}] $bus2
        caps::via via3 $x1 $bus1 $x2 $bus2
        set y [dict get $input_y $net]
        set inner [expr {$sign > 0 ? $comparator_x : $mirror - $comparator_x}]
        caps::rect metal2 [expr {min($x1, $inner)}] [expr {$y - 0.2}] [expr {max($x2, $inner)}] [expr {$y + 0.2}]
        caps::rect via2 [expr {($x1 + $x2) / 2.0 - 0.14}] [expr {$y - 0.14}] [expr {($x1 + $x2) / 2.0 + 0.14}] \
            [expr {$y + 0.14}]
        caps::rect metal3 $x1 $bus1 $x2 [expr {$y + 0.2}]
        box [caps::um $x1]um [caps::um $bus1]um [caps::um $x2]um [caps::um $bus2]um
        label $net c metal3
    }

    # DUMMIES AND COMPARATOR ON VSS
    # The arrays' dummy bus crosses over the comparator on metal4 and drops onto its vss lane.
    lassign $summer::vss_bus vss1 vss2
    caps::rect metal4 $width $vss1 [expr {$mirror - $width}] $vss2
    set lane [dict create {*}$comparator::lanes]
    set vss_x [expr {$comparator_x + [dict get $lane vss]}]
    set vdd_x [expr {$comparator_x + [dict get $lane vdd]}]
    caps::rect metal3 [expr {$vss_x - 0.5}] $vss1 [expr {$vss_x + 0.2}] $vss2
    caps::via via3 [expr {$vss_x - 0.5}] $vss1 [expr {$vss_x + 0.2}] $vss2

    # CHANNEL
    # Over each array, from its trunks and riser below to its switch row's stubs above. The
    # positive side is worked out and the negative side drawn as its mirror image.
    set channel_y [expr {$summer::height + 1.0}]
    set row_x [expr {$width - $row_width}]
    set below {}
    foreach {net x1 x2} $summer::trunks {
        lappend below ${net}p $x1 $x2
    }
    lappend below cmpp $riser_x [expr {$riser_x + $riser_width}]
    set above {}
    foreach {net x1 x2} $quantizer::stubs {
        if {$net in {vss vdd}} continue
        lappend above $net [expr {$x1 + $row_x}] [expr {$x2 + $row_x}]
    }
    set tracks [channel::order_tracks $below $above {}]

    set y [expr {$channel_y + 0.5}]
    foreach net $tracks {
        set low($net) $y
        set y [expr {$y + $track_width + $track_space}]
    }
    set row_y [expr {$y + 0.3}]
    set shapes {}
    foreach net $tracks {
        set y1 $low($net)
        set y2 [expr {$y1 + $track_width}]
        lassign [channel::extent $net [concat $below $above]] left right
        lappend shapes $net metal2 $left $y1 $right $y2
        foreach {name x1 x2} $below {
            if {$name ne $net} continue
            if {$net ne "cmpp"} {
                lappend shapes $net metal3 $x1 $summer::height $x2 $y2
            }
            lappend shapes $net via2 $x1 $y1 $x2 $y2
        }
        foreach {name x1 x2} $above {
            if {$name ne $net} continue
            lappend shapes $net metal3 $x1 $y1 $x2 $row_y
            lappend shapes $net via2 $x1 $y1 $x2 $y2
        }
    }
    foreach {net layer x1 y1 x2 y2} $shapes {
        foreach {a b} [list $x1 $x2 [expr {$mirror - $x2}] [expr {$mirror - $x1}]] {
            if {$layer eq "via2"} {
                caps::via via2 $a $y1 $b $y2
            } else {
                caps::rect $layer $a $y1 $b $y2
            }
        }
    }

    # SWITCH ROWS
    # The rows meet over the comparator, where their shared tracks and rails are bridged. A stub
    # pushed past the supply column can stand beyond a row's tracks, so each bridge reaches 0.5 um
    # into its rows.
    place quantizer_switchesp $row_x $row_y
    place quantizer_switchesn [expr {$mirror - $width}] $row_y 1
    foreach {net y1 y2} $quantizer::edge {
        if {$net in {inp w1p w2p}} continue
        caps::rect metal2 [expr {$width - 0.5}] [expr {$row_y + $y1}] [expr {$mirror - $width + 0.5}] \
            [expr {$row_y + $y2}]
        if {$net in {vss vdd}} {
            set x [expr {$net eq "vss" ? $vss_x : $vdd_x}]
            caps::rect metal3 [expr {$x - 0.2}] $comparator::top [expr {$x + 0.2}] [expr {$row_y + $y2}]
            caps::via via2 [expr {$x - 0.2}] [expr {$row_y + $y1}] [expr {$x + 0.2}] [expr {$row_y + $y2}]
        }
    }

    # PORTS
    foreach {net y1 y2} $quantizer::edge {
        port $net metal2 $row_x [expr {$row_y + $y1}] [expr {$row_x + 1}] [expr {$row_y + $y2}]
        if {$net in {inp w1p w2p}} {
            set net [negative $net]
            port $net metal2 [expr {$mirror - $row_x - 1}] [expr {$row_y + $y1}] [expr {$mirror - $row_x}] \
                [expr {$row_y + $y2}]
        }
    }
    foreach {net x} $comparator::pins {
        set x [expr {$comparator_x + $x}]
        port $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }

    select top cell
    set area [box size]
    puts [format "quantizer area: %.2f x %.2f um" [expr {[lindex $area 0] / 200.0}] [expr {[lindex $area 1] / 200.0}]]
}

drc off
draw_summer_side quantizer_capsp p
draw_summer_side quantizer_capsn n
draw_comparator quantizer_comparator
set negative_row {}
foreach entry $quantizer_switch_row {
    lappend negative_row [quantizer::negative $entry]
}
draw_switches quantizer_switchesn $negative_row [quantizer::negative $quantizer_switch_tracks]
draw_switches quantizer_switchesp $quantizer_switch_row $quantizer_switch_tracks
set quantizer::stubs $switches::stubs
set quantizer::edge $switches::edge

quantizer::draw
gds write quantizer
quit -noprompt
