# An integrator's three cells joined through one channel: the capacitor arrays below, the OTA
# mirrored on the left and the switch row on the right above, every pin stub dropping onto a
# metal2 track of its net. Needs caps.tcl.

namespace eval channel {
    variable cell_gap 1.2
    variable power {vdd vss}
    # A drop's via2 is 0.1 um inside its track, and Magic cuts no via2 in a contact under
    # 0.28 um, so a track is never narrower than 0.5 um.
    variable track_width 0.5
    variable power_width 2.0
    variable track_space 0.35
}

proc channel::port {net layer x1 y1 x2 y2} {
    caps::rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

proc channel::place {cell x y} {
    box [caps::um $x]um [caps::um $y]um [caps::um $x]um [caps::um $y]um
    getcell $cell
}

# Left and right end of a net's track, over every stub of it
proc channel::extent {net pins} {
    set left 1e9
    set right -1e9
    foreach {name x1 x2} $pins {
        if {$name ne $net} continue
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    return [list $left $right]
}

# Stubs of one cell shifted into the parent's x
proc channel::shifted {pins dx} {
    set out {}
    foreach {net x1 x2} $pins {
        lappend out $net [expr {$x1 + $dx}] [expr {$x2 + $dx}]
    }
    return $out
}

# Width and height of a drawn cell, from its bounding box
proc channel::cell_size {cell} {
    load $cell -silent
    select top cell
    set size [box size]
    select clear
    return [list [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]
}

# Stubs of a mirrored cell of the given width, placed at dx
proc channel::mirrored {pins width dx} {
    set out {}
    foreach {net x1 x2} $pins {
        lappend out $net [expr {$dx + $width - $x2}] [expr {$dx + $width - $x1}]
    }
    return $out
}

# Bottom-first track order in which every stub from below ends under any track that a stub
# from above, at the same x and on another net, drops to
proc channel::order_tracks {below above preferred} {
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

# Joins the drawn caps, OTA and switch cells into cell. The OTA's outputs are the nets in
# outputs, labelled as ports on their channel tracks; preferred is the track order wanted.
proc channel::join {cell caps ota switches outputs preferred} {
    variable cell_gap
    variable power
    variable track_width
    variable power_width
    variable track_space

    set ota_pins {}
    set bias_pins {}
    foreach net [concat {sp sn} $outputs {ctl vss vdd}] {
        lappend ota_pins $net {*}[dict get $::ota1_lanes $net]
    }
    foreach net {vbpc vbnc vbn vbp} {
        lappend bias_pins $net {*}[dict get $::ota1_lanes $net]
    }
    set caps_pins $caps::pins
    set switches_pins $switches::stubs
    set switches_edge $switches::edge

    lassign [cell_size $ota] ota_width ota_height
    set switches_x [expr {$ota_width + $cell_gap}]
    set channel_y $caps::top
    load $cell -silent

    # STUBS IN THE PARENT'S X
    set below $caps_pins
    set above [concat [mirrored $ota_pins $ota_width 0] [shifted $switches_pins $switches_x]]
    set tracks [order_tracks $below $above $preferred]

    # TRACK HEIGHTS
    set y [expr {$channel_y + 0.5}]
    foreach net $tracks {
        set width [expr {$net in $power ? $power_width : $track_width}]
        set low($net) $y
        set high($net) [expr {$y + $width}]
        set y [expr {$y + $width + $track_space}]
    }
    set row_y [expr {$y + 0.3}]

    # CELLS
    place $caps 0 0
    place $switches $switches_x $row_y
    place $ota 0 $row_y
    sideways

    # TRACKS AND DROPS
    foreach net $tracks {
        lassign [extent $net [concat $below $above]] left right
        caps::rect metal2 $left $low($net) $right $high($net)
        foreach {name x1 x2} $below {
            if {$name ne $net} continue
            caps::rect metal3 $x1 $channel_y $x2 $high($net)
            caps::rect via2 [expr {$x1 + 0.1}] [expr {$low($net) + 0.1}] [expr {$x2 - 0.1}] [expr {$high($net) - 0.1}]
        }
        foreach {name x1 x2} $above {
            if {$name ne $net} continue
            caps::rect metal3 $x1 $low($net) $x2 $row_y
            caps::rect via2 [expr {$x1 + 0.1}] [expr {$low($net) + 0.1}] [expr {$x2 - 0.1}] [expr {$high($net) - 0.1}]

            # A drop that lands beside a stub of its own net from below is joined to it on
            # the track, where a gap under 0.3 um would break metal3 spacing.
            foreach {other x3 x4} $below {
                if {$other eq $net && $x3 < $x2 + 0.3 && $x1 < $x4 + 0.3} {
                    caps::rect metal3 [expr {min($x1, $x3)}] $low($net) [expr {max($x2, $x4)}] $high($net)
                }
            }
        }
    }

    # PORTS
    foreach {net y1 y2} $switches_edge {
        port $net metal2 $switches_x [expr {$row_y + $y1}] [expr {$switches_x + 1}] [expr {$row_y + $y2}]
    }
    set ota_top [expr {$row_y + $ota_height}]
    foreach {net x1 x2} [mirrored $bias_pins $ota_width 0] {
        port $net metal3 $x1 [expr {$ota_top - 1}] $x2 $ota_top
    }
    foreach net $outputs {
        foreach {name x1 x2} $below {
            if {$name eq $net} break
        }
        port $net metal2 $x1 $low($net) $x2 $high($net)
    }

    select top cell
    set area [box size]
    puts [format "$cell area: %.2f x %.2f um" [expr {[lindex $area 0] / 200.0}] [expr {[lindex $area 1] / 200.0}]]
}
