# First integrator: capacitor arrays, OTA1 and the switch row, joined through one channel.
# Run from build/ with the kit's magicrc; writes int1.gds there.

set layout [file dirname [file normalize [info script]]]
source [file join $layout caps.tcl]
source [file join $layout ota1.tcl]
source [file join $layout switches.tcl]

drc off
draw_caps
draw_ota1 int1_ota $ota1_fingers bottom
draw_switches int1_switches $int1_switch_row $int1_switch_tracks

namespace eval int1 {
    # PLACEMENT
    # OTA1 and the switch row stand side by side on the channel above the arrays. The switch
    # row sits over the array pins, so the tracks of the small capacitors stay short, and
    # the OTA is mirrored to bring its summing-node pins next to theirs.
    variable cell_gap 1.2

    # PIN STUBS ON THE CHANNEL, IN EACH CELL'S OWN X
    variable caps_pins $caps::pins
    variable switches_pins $switches::stubs
    variable ota_pins {}
    variable ota_bias_pins {}
    foreach net {sp sn w1p w1n ctl vss vdd} {
        lappend ota_pins $net {*}[dict get $::ota1_lanes $net]
    }
    foreach net {vbpc vbnc vbn vbp} {
        lappend ota_bias_pins $net {*}[dict get $::ota1_lanes $net]
    }

    # Left-edge tracks of the switch row that are ports: net, bottom and top in the row's own y
    variable switches_tracks $switches::edge

    # CHANNEL TRACKS
    # Preferred order, bottom first. order_tracks moves a net down where its stub from the
    # arrays meets a stub from above at the same x.
    variable preferred {
        c1lp c1rp cgrp cglp c1rn c1ln ctl shn slp w1p sn sln w1n vss cgln sp cgrn srn srp shp vdd
    }
    variable power {vdd vss}
    # A drop's via2 is 0.1 um inside its track, and Magic cuts no via2 in a contact under
    # 0.28 um, so a track is never narrower than 0.5 um.
    variable track_width 0.5
    variable track_space 0.35
}

proc int1::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc int1::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc int1::port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

proc int1::place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
}

# Stubs of one cell shifted into int1's x
proc int1::shifted {pins dx} {
    set out {}
    foreach {net x1 x2} $pins {
        lappend out $net [expr {$x1 + $dx}] [expr {$x2 + $dx}]
    }
    return $out
}

# Width and height of a drawn cell, from its bounding box
proc int1::cell_size {cell} {
    load $cell -silent
    select top cell
    set size [box size]
    select clear
    return [list [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]
}

# Stubs of a mirrored cell of the given width, placed at dx
proc int1::mirrored {pins width dx} {
    set out {}
    foreach {net x1 x2} $pins {
        lappend out $net [expr {$dx + $width - $x2}] [expr {$dx + $width - $x1}]
    }
    return $out
}

# Bottom-first track order in which every stub from below ends under any track that a stub
# from above, at the same x and on another net, drops to
proc int1::order_tracks {below above preferred} {
    set nets {}
    foreach {net x1 x2} [concat $below $above] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set nets [lsort -command [list apply {{preferred a b} {
        expr {[lsearch $preferred $a] - [lsearch $preferred $b]}
    }} $preferred] $nets]

    foreach net $nets {
        set under($net) {}
    }
    foreach {low x1 x2} $below {
        foreach {high x3 x4} $above {
            if {$low eq $high || $x2 + 0.4 <= $x3 || $x4 + 0.4 <= $x1} continue
            lappend under($high) $low
        }
    }

    set order {}
    while {[llength $order] < [llength $nets]} {
        set next ""
        foreach net $nets {
            if {$net in $order} continue
            set ready 1
            foreach other $under($net) {
                if {$other ni $order} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set next $net
                break
            }
        }
        if {$next eq ""} {
            error "channel: no track order suits the stubs of [lsearch -all -inline -not $nets $order]"
        }
        lappend order $next
    }
    return $order
}

proc int1::draw {} {
    variable cell_gap
    variable caps_pins
    variable ota_pins
    variable ota_bias_pins
    variable switches_pins
    variable switches_tracks
    variable preferred
    variable power
    variable track_width
    variable track_space

    lassign [cell_size int1_ota] ota_width ota_height
    set switches_x [expr {$ota_width + $cell_gap}]
    set channel_y $caps::top
    load int1 -silent

    # STUBS IN INT1'S X
    set below $caps_pins
    set above [concat [mirrored $ota_pins $ota_width 0] [shifted $switches_pins $switches_x]]
    set tracks [order_tracks $below $above $preferred]

    # TRACK HEIGHTS
    set y [expr {$channel_y + 0.5}]
    foreach net $tracks {
        set width [expr {$net in $power ? 2.0 : $track_width}]
        set low($net) $y
        set high($net) [expr {$y + $width}]
        set y [expr {$y + $width + $track_space}]
    }
    set row_y [expr {$y + 0.3}]

    # CELLS
    place int1_caps 0 0
    place int1_switches $switches_x $row_y
    place int1_ota 0 $row_y
    sideways

    # TRACKS AND DROPS
    foreach net $tracks {
        set left 1e9
        set right -1e9
        foreach {name x1 x2} [concat $below $above] {
            if {$name ne $net} continue
            set left [expr {min($left, $x1)}]
            set right [expr {max($right, $x2)}]
        }
        rect metal2 $left $low($net) $right $high($net)
        foreach {name x1 x2} $below {
            if {$name ne $net} continue
            rect metal3 $x1 $channel_y $x2 $high($net)
            rect via2 [expr {$x1 + 0.1}] [expr {$low($net) + 0.1}] [expr {$x2 - 0.1}] [expr {$high($net) - 0.1}]
        }
        foreach {name x1 x2} $above {
            if {$name ne $net} continue
            rect metal3 $x1 $low($net) $x2 $row_y
            rect via2 [expr {$x1 + 0.1}] [expr {$low($net) + 0.1}] [expr {$x2 - 0.1}] [expr {$high($net) - 0.1}]
        }
    }

    # PORTS
    foreach {net y1 y2} $switches_tracks {
        port $net metal2 $switches_x [expr {$row_y + $y1}] [expr {$switches_x + 1}] [expr {$row_y + $y2}]
    }
    set ota_top [expr {$row_y + $ota_height}]
    foreach {net x1 x2} [mirrored $ota_bias_pins $ota_width 0] {
        port $net metal3 $x1 [expr {$ota_top - 1}] $x2 $ota_top
    }
    foreach net {w1p w1n} {
        foreach {name x1 x2} $below {
            if {$name eq $net} break
        }
        port $net metal2 $x1 $low($net) $x2 $high($net)
    }

    select top cell
    set area [box size]
    puts [format "int1 area: %.2f x %.2f um" [expr {[lindex $area 0] / 200.0}] [expr {[lindex $area 1] / 200.0}]]
}

int1::draw
gds write int1
quit -noprompt
