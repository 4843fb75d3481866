# Bias cell: the mirror rows, then one NMOS and one PMOS row for the replicas, switches and clamps.
# Run from build/ with the kit's magicrc; writes bias.gds there.

set layout [file dirname [file normalize [info script]]]
source [file join $layout caps.tcl]
source [file join $layout comparator.tcl]

namespace eval bias {
    variable pitch 0.6                ;# track pitch in a band
    variable lane_pitch 1.0           ;# metal3 lane pitch
    variable gap 0.6                  ;# diffusion gap between devices of a row
    variable group_gap 1.2
    variable edge 1.0                 ;# rows start this far in from the cell's left edge
    variable ports {ibias slow pd vbp vbpc vbnc vbn vcmb vdd vss}
}

# MIRROR
# Each unit is one 2/4 um finger: R a reference finger, U a switched unit, D a dummy. Both rows
# share one centroid for the reference and for the four units together.
set bias_mirror_pattern DRURRURD
set bias_mirror_units {{us0 us1} {us2 us3}}

proc bias::mirror_row {units} {
    global bias_mirror_pattern
    set devices {}
    set count 0
    foreach letter [split $bias_mirror_pattern ""] {
        switch $letter {
            R {lappend devices [list xref_[incr ::bias::refs] 2 4 1 {rs ibias ibias}]}
            U {
                set source [lindex $units $count]
                incr count
                lappend devices [list xunit[string index $source end] 2 4 1 [list $source vbp ibias]]
            }
            D {lappend devices [list xdum_[incr ::bias::dummies] 2 4 1 {vss vss vss}]}
        }
    }
    return [list $devices]
}

# NMOS AND PMOS ROWS
# Devices as name w l nf, then the column nets left to right and the gate, in groups that start
# at one x in both rows: the mode logic, the unit switches, then one group per gate line with
# its tail finger above its own NMOS devices, and the clamps. The always-closed switch is drawn
# as two single fingers, because the generator staggers the gate contacts of several 0.15 um
# fingers to both sides of the row.
set bias_nmos_groups {
    {{xpdbn 0.5 0.15 1 {vss pdb pd}}
     {xfastn1 0.5 0.15 1 {vss fast slow}}
     {xfastn2 0.5 0.15 1 {fast vss pd}}
     {xfastbn 0.5 0.15 1 {vss fastb fast}}}
    {{xsref_n1 4 0.15 1 {rs vss vdd}}
     {xsref_n2 4 0.15 1 {vss rs vdd}}
     {xsunit0_n 1 0.15 1 {us0 vss pdb}}
     {xsunit1_n 1 0.15 1 {us1 vss fast}}
     {xsunit2_n 1 0.15 1 {us2 vss fast}}
     {xsunit3_n 1 0.15 1 {us3 vss fast}}}
    {}
    {{xca 5 0.6 1 {vbn xa vbnc}}
     {xsa 4.3 3 1 {xa vss vbn}}}
    {{xdb 5 0.6 1 {vbnc yb vbnc}}
     {xeb 1.3 4 1 {yb vss vbnc}}}
    {{xsc 4.3 3 1 {vbpc vss vbn}}}
    {{xls 4.3 3 2 {vss vcmb vss vbn}}}
    {{xcln 1 0.15 1 {vbn vss pd}}
     {xclnc 1 0.15 1 {vbnc vss pd}}}
}
set bias_pmos_groups {
    {{xpdbp 1 0.15 1 {vdd pdb pd}}
     {xfastp1 1 0.15 1 {vdd fasta slow}}
     {xfastp2 1 0.15 1 {fasta fast pd}}
     {xfastbp 1 0.15 1 {vdd fastb fast}}}
    {{xsref_p1 4 0.15 1 {rs vss vss}}
     {xsref_p2 4 0.15 1 {vss rs vss}}
     {xsunit0_p 1 0.15 1 {us0 vss pd}}
     {xsunit1_p 1 0.15 1 {us1 vss fastb}}
     {xsunit2_p 1 0.15 1 {us2 vss fastb}}
     {xsunit3_p 1 0.15 1 {us3 vss fastb}}}
    {{xir 8 0.5 1 {vbp mast vss}}
     {xpm 4 2 1 {mast vdd vbp}}}
    {{xpa 4 2 1 {vdd vbn vbp}}}
    {{xpb 4 2 1 {vdd vbnc vbp}}}
    {{xtc 0.5 2 1 {vdd zc vbpc}}
     {xuc 6 0.35 1 {zc vbpc vbpc}}}
    {{xld 1.35 1.5 2 {vdd zr vdd vcmb}}
     {xlc 6 0.35 2 {zr vcmb zr vbpc}}}
    {{xclp 1 0.15 1 {vdd vbp pdb}}
     {xclpc 1 0.15 1 {vdd vbpc pdb}}
     {xclcm 1 0.15 1 {vdd vcmb pdb}}}
}

# Rows of aligned groups, each as name kind gates sd-band gate-band groups
proc bias::rows {} {
    global bias_mirror_units bias_nmos_groups bias_pmos_groups
    set ::bias::refs 0
    set ::bias::dummies 0
    return [list \
        [list mirror1 nfet top s1 g1 [mirror_row [lindex $bias_mirror_units 0]]] \
        [list mirror2 nfet bottom s2 g1 [mirror_row [lindex $bias_mirror_units 1]]] \
        [list nmos nfet top s3 g3 $bias_nmos_groups] \
        [list pmos pfet bottom s4 g4 $bias_pmos_groups]]
}

proc bias::diffwidth {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

proc bias::draw {} {
    variable pitch
    variable lane_pitch
    variable gap
    variable group_gap
    variable edge
    variable ports

    set rows [rows]
    load bias -silent

    # PLACES ALONG X
    # Rows are placed in aligned sets: the two mirror rows, then the NMOS and PMOS rows. The
    # mirror is then centred under the wider rows.
    set placed {}
    set ends {}
    foreach set_rows [list [lrange $rows 0 1] [lrange $rows 2 3]] {
        set count [llength [lindex $set_rows 0 5]]
        set start $edge
        for {set group 0} {$group < $count} {incr group} {
            set end $start
            foreach row $set_rows {
                lassign $row name kind gates sdband gateband groups
                set x $start
                foreach device [lindex $groups $group] {
                    lassign $device device_name w l nf nets
                    lappend placed [list $name $kind $gates $sdband $gateband $device_name $w $l $nf $nets $x]
                    set x [expr {$x + [diffwidth $l $nf] + $gap}]
                }
                set end [expr {max($end, $x - $gap)}]
            }
            if {$end > $start} {
                set start [expr {$end + $group_gap}]
            }
        }
        lappend ends [expr {$start - $group_gap}]
    }
    lassign $ends mirror_right right
    set shift [expr {round(($right - $mirror_right) * 100) / 200.0}]
    set centred {}
    foreach item $placed {
        if {[string match mirror* [lindex $item 0]]} {
            lset item end [expr {[lindex $item end] + $shift}]
        }
        lappend centred $item
    }
    set placed $centred

    # POINTS OF EACH BAND
    # Every contact column lands on its net's track in the row's own band, and every gate
    # strip on its net's track in the gate band.
    set points [dict create]
    foreach item $placed {
        lassign $item row kind gates sdband gateband name w l nf nets x
        for {set k 0} {$k <= $nf} {incr k} {
            dict lappend points $sdband [lindex $nets $k] [expr {$x + 0.145 + $k * ($l + 0.29)}]
        }
        dict lappend points $gateband [lindex $nets end] \
            [expr {$x + 0.29 + $l / 2.0 + ($nf - 1) * ($l + 0.29) / 2.0}]
    }
    set width [expr {$right + $edge}]

    # LANES
    # A metal3 lane joins the tracks of a net that reaches more than one band, or leaves the
    # cell. Each stands at the mean of its net's points, pushed right to keep its pitch.
    set taps {t0 vss t1 vss t2 vdd}
    foreach {band net} $taps {
        dict lappend points $band $net 0.3 $net [expr {$width - 0.3}]
    }
    set bands_of [dict create]
    set sum [dict create]
    dict for {band entries} $points {
        foreach {net x} $entries {
            if {![dict exists $bands_of $net] || $band ni [dict get $bands_of $net]} {
                dict lappend bands_of $net $band
            }
            dict lappend sum $net $x
        }
    }
    set wanted {}
    dict for {net bands} $bands_of {
        if {[llength $bands] < 2 && $net ni $ports} continue
        set total 0.0
        foreach x [dict get $sum $net] {
            set total [expr {$total + $x}]
        }
        lappend wanted [list $net [expr {$total / [llength [dict get $sum $net]]}]]
    }
    set lanes [dict create]
    set previous [expr {0.6 - $lane_pitch}]
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set x [expr {round(max($x, $previous + $lane_pitch) * 20) / 20.0}]
        dict set lanes $net $x
        set previous $x
    }
    set width [expr {max($width, $previous + 0.8)}]
    foreach {band net} $taps {
        dict set points $band [list $net 0.3 $net [expr {$width - 0.3}]]
    }

    # LEVELS OF EACH BAND
    # Tracks of different nets share a level where their spans leave 0.5 um between them.
    set level [dict create]
    set levels [dict create]
    set span [dict create]
    dict for {band entries} $points {
        set extent [dict create]
        foreach {net x} $entries {
            if {[dict exists $lanes $net]} {
                dict lappend extent $net [dict get $lanes $net]
            }
            dict lappend extent $net $x
        }
        set spans {}
        dict for {net xs} $extent {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            dict set span $band $net [list $x1 $x2]
            lappend spans [list $net $x1 $x2]
        }
        set count 0
        dict for {net index} [comparator::track_levels $spans 0.5] {
            dict set level $band $net $index
            set count [expr {max($count, $index + 1)}]
        }
        dict set levels $band $count
    }

    # HEIGHTS
    # Bottom up: a tap, the first mirror row between its tracks and the shared gate band, the
    # second, a tap, the NMOS row between its tracks and gates, the PMOS row likewise, and the
    # n-well tap.
    set wmax [dict create]
    foreach item $placed {
        lassign $item row kind gates sdband gateband name w
        if {![dict exists $wmax $row] || $w > [dict get $wmax $row]} {
            dict set wmax $row $w
        }
    }
    set y 0.6
    set track_y [dict create]
    set band_base {}
    set row_y [dict create]
    foreach step {
        {tap t0} {band s1} {row mirror1 top} {band g1} {row mirror2 bottom} {band s2}
        {tap t1} {band s3} {row nmos top} {band g3} {band g4} {row pmos bottom} {band s4} {tap t2}
    } {
        lassign $step what name gates
        switch $what {
            tap {
                set y [expr {$y + 0.25}]
                dict set track_y $name [dict get $taps $name] $y
                set tap_y($name) $y
                set y [expr {$y + 0.25 + 0.5}]
            }
            band {
                set y [expr {$y + 0.1}]
                dict set band_base $name $y
                dict for {net index} [dict get $level $name] {
                    dict set track_y $name $net [expr {$y + 0.3 + $pitch * $index}]
                }
                set y [expr {$y + $pitch * [dict get $levels $name] + 0.2}]
            }
            row {
                set w [dict get $wmax $name]
                if {$gates eq "top"} {
                    set y [expr {$y + 0.4}]
                    dict set row_y $name $y
                    set y [expr {$y + $w + 0.44 + 0.2}]
                } else {
                    set y [expr {$y + 0.44 + 0.3}]
                    dict set row_y $name $y
                    set y [expr {$y + $w + 0.4}]
                }
            }
        }
    }
    set height [expr {$y + 0.6}]

    # DEVICES
    foreach item $placed {
        lassign $item row kind gates sdband gateband name w l nf nets x
        comparator::wired $kind $name $w $l $nf $x [dict get $row_y $row] $gates $nets \
            [dict get $track_y $sdband] [dict get $track_y $gateband]
    }

    # TRACKS
    dict for {band entries} $span {
        dict for {net extent} $entries {
            lassign $extent x1 x2
            set y [dict get $track_y $band $net]
            if {[dict exists $taps $band]} {
                set x1 0.3
                set x2 [expr {$width - 0.3}]
            }
            caps::rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        }
    }

    # LANES AND PINS
    dict for {net x} $lanes {
        set ys {}
        dict for {band entries} $track_y {
            if {[dict exists $entries $net]} {
                set y [dict get $entries $net]
                lappend ys $y
                caps::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net in $ports} {
            set y2 $height
            box [caps::um [expr {$x - 0.2}]]um [caps::um [expr {$height - 1.0}]]um \
                [caps::um [expr {$x + 0.2}]]um [caps::um $height]um
            label $net FreeSans 0.3 0 0 0 c metal3
        }
        caps::rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }

    # TAPS AND WELL
    comparator::tap p 0.3 [expr {$width - 0.3}] $tap_y(t0)
    comparator::tap p 0.3 [expr {$width - 0.3}] $tap_y(t1)
    comparator::tap n 0.3 [expr {$width - 0.3}] $tap_y(t2)
    caps::rect nwell 0 [expr {[dict get $band_base g4] - 0.2}] $width [expr {$tap_y(t2) + 0.6}]

    select top cell
    set area [box size]
    puts [format "bias area: %.2f x %.2f um" [expr {[lindex $area 0] / 200.0}] [expr {[lindex $area 1] / 200.0}]]
    select clear
    box 0 0 0 0
}

drc off
bias::draw
gds write bias
quit -noprompt
