# StrongARM comparator with its output gates and SR latch, in rows of devices with their tracks.
# Needs caps.tcl for the painting helpers.

namespace eval comparator {
    variable centre 20.8              ;# mirror line of the cell
    variable pitch 0.6                ;# track pitch in a band
    variable points {}                ;# net, x, y of every via onto a track
    variable lanes {}                 ;# net, x of each vertical metal3 lane
    variable pins {}                  ;# net, x of each pin on the bottom edge
    variable inputs {}                ;# net and y of each input track at the cell's sides
    variable top 0.0
}

# Net of the mirrored half
proc comparator::mirror_net {net} {
    set pairs {cmpp cmpn dn dp on op blkn blkp ndn ndp midn midp outn outp q qb q1 qb1}
    set index [lsearch $pairs $net]
    if {$index < 0} {
        return $net
    }
    return [lindex $pairs [expr {$index ^ 1}]]
}

# One device placed with its diffusion's lower left corner at x, y. Gate contacts sit on the
# side given by gates (top or bottom), and the source and drain columns leave by the other side.
# Returns the x of each contact column.
proc comparator::device {kind name w l nf x y gates} {
    set top [expr {$gates eq "top"}]
    box [caps::um $x]um [caps::um $y]um [caps::um $x]um [caps::um $y]um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf guard 0 \
        topc $top botc [expr {1 - $top}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # The generator's box holds the well (pfet) or the poly end cap (nfet) beyond the diffusion.
    if {$kind eq "pfet"} {
        set side 0.18
        set end 0.31
    } else {
        set side 0.0
        set end 0.13
    }
    set left [expr {$x1 / 200.0 + $side}]
    if {$top} {
        set bottom [expr {$y1 / 200.0 + $end}]
    } else {
        set bottom [expr {$y2 / 200.0 - $end - $w}]
    }
    set dx [expr {round(($x - $left) * 200)}]
    set dy [expr {round(($y - $bottom) * 200)}]
    if {$dx != 0} {move e [format %.3f [expr {$dx / 200.0}]]um}
    if {$dy != 0} {move n [format %.3f [expr {$dy / 200.0}]]um}
    select clear
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + 0.145 + $k * ($l + 0.29)}]
    }
    return $columns
}

# Metal1 pad and via1 at a track crossing
proc comparator::via1 {net x y} {
    variable points
    caps::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    caps::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend points $net $x $y
}

# A device with its columns taken to the tracks of their nets and its gate to the gate track.
# nets holds the column nets left to right, then the gate net; sd and gate map nets to track y.
proc comparator::wired {kind name w l nf x y gates nets sd gate} {
    set columns [device $kind $name $w $l $nf $x $y $gates]
    set up [expr {$gates eq "top"}]
    foreach column $columns net [lrange $nets 0 end-1] {
        set track [dict get $sd $net]
        if {$up} {
            caps::rect metal1 [expr {$column - 0.115}] $track [expr {$column + 0.115}] $y
        } else {
            caps::rect metal1 [expr {$column - 0.115}] [expr {$y + $w}] [expr {$column + 0.115}] $track
        }
        via1 $net $column $track
    }

    # Gate pads joined by a strip, and a stub from the middle of the strip to the gate track
    set reach [expr {max(0.145, $l / 2.0 - 0.02)}]
    set first [expr {$x + 0.29 + $l / 2.0}]
    set last [expr {$first + ($nf - 1) * ($l + 0.29)}]
    if {$up} {
        set strip [list [expr {$y + $w + 0.16}] [expr {$y + $w + 0.44}]]
    } else {
        set strip [list [expr {$y - 0.44}] [expr {$y - 0.16}]]
    }
    lassign $strip s1 s2
    caps::rect metal1 [expr {$first - $reach}] $s1 [expr {$last + $reach}] $s2
    set net [lindex $nets end]
    if {$net eq ""} {
        return
    }
    set middle [expr {($first + $last) / 2.0}]
    set track [dict get $gate $net]
    caps::rect metal1 [expr {$middle - 0.15}] [expr {min($s1, $track)}] [expr {$middle + 0.15}] \
        [expr {max($s2, $track)}]
    via1 $net $middle $track
}

# A device and its mirror image across the centre line, on the mirrored nets unless right gives
# the right-hand device's own nets
proc comparator::pair {kind name w l nf x y gates nets sd gate {right {}}} {
    variable centre
    wired $kind ${name}_l $w $l $nf $x $y $gates $nets $sd $gate
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    set mirrored $right
    if {[llength $mirrored] == 0} {
        foreach net [lreverse [lrange $nets 0 end-1]] {
            lappend mirrored [mirror_net $net]
        }
        lappend mirrored [mirror_net [lindex $nets end]]
    }
    wired $kind ${name}_r $w $l $nf [expr {2 * $centre - $x - $width}] $y $gates $mirrored $sd $gate
}

# Track heights of a band, levels listed from the devices outwards; a level may hold a net and
# its mirror
proc comparator::levels {start step groups} {
    variable pitch
    set heights [dict create]
    set y $start
    foreach group $groups {
        foreach net $group {
            dict set heights $net $y
        }
        set y [expr {$y + $step * $pitch}]
    }
    return $heights
}

# Track levels of a band: each span {net x1 x2} takes the lowest level on which it keeps space
# from every span already there, in order of x1, the nets in first before the rest. Returns each
# net's level.
proc comparator::track_levels {spans space {first {}}} {
    set keyed {}
    foreach span $spans {
        lappend keyed [list [expr {[lindex $span 0] ni $first}] {*}$span]
    }
    set taken {}
    set levels [dict create]
    foreach item [lsort -integer -index 0 [lsort -real -index 2 $keyed]] {
        lassign $item - net left right
        set level 0
        while {1} {
            set free 1
            foreach {used from to} $taken {
                if {$used == $level && $left < $to + $space && $right > $from - $space} {
                    set free 0
                    break
                }
            }
            if {$free} break
            incr level
        }
        lappend taken $level $left $right
        dict set levels $net $level
    }
    return $levels
}

# Track levels of a band from each net's points and its lane, if it has one: nets on a level keep
# 0.3 um apart, and the nets in first take the levels next to the devices. Each net's entry is its
# level and its span.
proc comparator::band_levels {points lanes {first {}}} {
    set spans {}
    dict for {net xs} $points {
        if {[dict exists $lanes $net]} {
            lappend xs [dict get $lanes $net]
        }
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set found [track_levels $spans 0.3 $first]
    set levels [dict create]
    foreach span $spans {
        lassign $span net left right
        dict set levels $net [list [dict get $found $net] $left $right]
    }
    return $levels
}

proc comparator::level_count {levels} {
    set most -1
    dict for {net entry} $levels {
        set most [expr {max($most, [lindex $entry 0])}]
    }
    return [expr {$most + 1}]
}

# Lanes of a group of logic columns, from its left edge at the given pitch; the group takes at
# least their width. Returns the lanes and the group's right end.
proc comparator::group_lanes {lanes own left x pitch} {
    set lane_x [expr {$left + $pitch / 2.0}]
    foreach net $own {
        dict set lanes $net $lane_x
        set lane_x [expr {$lane_x + $pitch}]
    }
    return [list $lanes [expr {max($x, $left + $pitch * [llength $own])}]]
}

# Logic rows of placed devices {kind name w l x nets}: NMOS row with its gates up, PMOS row with its
# gates down, metal2 tracks of each band's points under the NMOS, between the rows and over the
# PMOS, and a metal3 lane for each net in lanes. Returns the levels and heights of the tracks and
# the heights of the supply tracks and the top edge.
proc comparator::logic_rows {devices bands lanes right wide_n wide_p inputs outputs {first {}}} {
    # TRACK LEVELS
    set levels [dict create]
    foreach band {n g p} {
        dict set levels $band [band_levels [dict get $bands $band] $lanes $first]
    }

    # HEIGHTS
    # NMOS aligned at their gates and PMOS at theirs, so that both gate strips run straight.
    set vss_y 0.6
    set first_n [expr {$vss_y + 0.9 + 0.6 * ([level_count [dict get $levels n]] - 1)}]
    set ntop [expr {$first_n + 0.6 + $wide_n}]
    set first_g [expr {$ntop + 0.9}]
    set pbottom [expr {$first_g + 0.6 * ([level_count [dict get $levels g]] - 1) + 0.9}]
    set first_p [expr {$pbottom + $wide_p + 0.6}]
    set vdd_y [expr {$first_p + 0.6 * ([level_count [dict get $levels p]] - 1) + 0.9}]
    set top [expr {$vdd_y + 0.9}]
    set heights [dict create]
    foreach band {n g p} start [list $first_n $first_g $first_p] step {-1 1 1} {
        dict for {net entry} [dict get $levels $band] {
            dict set heights $band $net [expr {$start + $step * 0.6 * [lindex $entry 0]}]
        }
    }
    set nsd [dict get $heights n]
    dict set nsd vss $vss_y
    set psd [dict get $heights p]
    dict set psd vdd $vdd_y
    set gate_y [dict get $heights g]

    # DEVICES
    foreach device $devices {
        lassign $device kind name w l fx nets
        if {$kind eq "nfet"} {
            wired nfet $name $w $l 1 $fx [expr {$ntop - $w}] top $nets $nsd $gate_y
        } else {
            wired pfet $name $w $l 1 $fx $pbottom bottom $nets $psd $gate_y
        }
    }

    # SUPPLIES
    caps::rect nwell 0 [expr {$pbottom - 0.9}] $right [expr {$vdd_y + 0.6}]
    tap p 0.5 [expr {$right - 0.5}] $vss_y
    tap n 0.5 [expr {$right - 0.5}] $vdd_y
    foreach net {vss vdd} y [list $vss_y $vdd_y] {
        caps::rect metal2 0.5 [expr {$y - 0.25}] [expr {$right - 0.5}] [expr {$y + 0.25}]
        box [caps::um 0.5]um [caps::um [expr {$y - 0.25}]]um [caps::um 1.5]um [caps::um [expr {$y + 0.25}]]um
        label $net FreeSans 0.3 0 0 0 c metal2
    }

    # TRACKS
    foreach band {n g p} {
        dict for {net entry} [dict get $levels $band] {
            lassign $entry - x1 x2
            set y [dict get $heights $band $net]
            caps::rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        }
    }

    # LANES
    # Inputs come up from the bottom edge and outputs leave at the top edge. Inner nets are
    # labelled on their lanes too, so that the extraction keeps their names.
    dict for {net x} $lanes {
        set ys {}
        foreach band {n g p} {
            if {[dict exists $heights $band $net]} {
                set y [dict get $heights $band $net]
                lappend ys $y
                caps::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net in $inputs} {
            set y1 0.0
            set mark [list $y1 1.0]
        } elseif {$net in $outputs} {
            set y2 $top
            set mark [list [expr {$top - 1.0}] $top]
        } else {
            set middle [expr {($y1 + $y2) / 2.0}]
            set mark [list [expr {$middle - 0.2}] [expr {$middle + 0.2}]]
        }
        caps::rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        lassign $mark low high
        box [caps::um [expr {$x - 0.2}]]um [caps::um $low]um [caps::um [expr {$x + 0.2}]]um [caps::um $high]um
        label $net FreeSans 0.3 0 0 0 c metal3
    }
    return [dict create levels $levels heights $heights top $top vss $vss_y vdd $vdd_y]
}

# Substrate or well tap strip under a supply track, with a via at each end
proc comparator::tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set y1 [expr {$y - 0.25}]
    set y2 [expr {$y + 0.25}]
    caps::rect $diffusion $x1 $y1 $x2 $y2
    caps::rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    caps::rect locali $x1 $y1 $x2 $y2
    caps::rect mcon [expr {$x1 + 0.1}] [expr {$y1 + 0.06}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
    caps::rect metal1 $x1 $y1 $x2 $y2
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        caps::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

proc draw_comparator {cell} {
    set comparator::points {}
    set comparator::lanes {}
    set comparator::pins {}
    load $cell -silent
    set c $comparator::centre
    set left 1.0
    set right [expr {2 * $c - 1.0}]

    # OUTPUT GATES AND SR LATCH
    # NMOS row with its gates up, PMOS row above with its gates down, and one shared gate band.
    set vss_logic 0.6
    set nsd [comparator::levels 4.5 -1 {dout {q qb} {outn outp} {midn midp} {ndn ndp} {blkn blkp}}]
    dict set nsd vss $vss_logic
    set nrow 5.1
    set gates [comparator::levels 7.5 1 {{on op} blkp blkn {ndn ndp} {outn outp} qb q pd}]
    set prow 12.2
    set psd [comparator::levels 16.8 1 {{q1 qb1} {q qb} {outn outp} {ndn ndp} {blkn blkp} dout q0}]
    set vdd_logic [expr {16.8 + 7 * 0.6 + 0.3}]
    dict set psd vdd $vdd_logic

    # Devices from the centre outwards: width, then columns left to right and the gate. A fourth
    # item gives the right-hand device's nets where they are not the mirror image, and - leaves
    # its place empty. The power-down devices clear q alone, so their mirror place stays empty.
    set step 1.5
    set x [expr {$c - 0.365 - $step}]
    foreach {n p} {
        {xsetq_n2 0.5 {vss q qb}}       {xsetq_p2 1 {q1 q qb}}
        {xsetq_n1 0.5 {q vss outn}}     {xsetq_p1 1 {q0 q1 outn} {qb1 vdd outp}}
        {xsetq_n3 0.5 {vss q pd} -}     {xsetq_p0 1 {vdd q0 pd} -}
        {xbufn_n 1.5 {vss outn ndn}}    {xbufn_p 4 {vdd outn ndn}}
        {xnandn_n1 1 {midn ndn on}}     {xnandn_p1 1 {ndn vdd on}}
        {xnandn_n2 1 {vss midn blkp}}   {xnandn_p2 1 {vdd ndn blkp}}
        {xblkn_n 0.5 {blkn vss on}}     {xblkn_p 1 {blkn vdd on}}
    } {
        foreach {kind row side sd entry} [list nfet $nrow top $nsd $n pfet $prow bottom $psd $p] {
            lassign $entry name w nets opposite
            if {$opposite eq "-"} {
                comparator::wired $kind $name $w 0.15 1 $x $row $side $nets $sd $gates
            } else {
                comparator::pair $kind $name $w 0.15 1 $x $row $side $nets $sd $gates $opposite
            }
        }
        set x [expr {$x - $step}]
    }
    set logic_left [expr {$x + $step - 0.6}]
    set x [expr {$c - 0.365}]
    comparator::wired nfet xdout_n 1 0.15 1 $x $nrow top {dout vss qb} $nsd $gates
    comparator::wired pfet xdout_p 2.5 0.15 1 $x $prow bottom {vdd dout qb} $psd $gates

    caps::rect nwell [expr {$logic_left - 0.5}] [expr {$prow - 0.9}] \
        [expr {2 * $c - $logic_left + 0.5}] [expr {$vdd_logic + 0.6}]
    comparator::tap p $left $right $vss_logic
    comparator::tap n $logic_left [expr {2 * $c - $logic_left}] $vdd_logic

    # STRONGARM
    # Latch NMOS and the four reset switches with their gates up, the latch PMOS and the tail
    # halves with their gates down, sharing one gate band. A latch node and its mirror share a
    # level, each on its own half, between supply shields with the tap beyond the outer one. The
    # cross-coupling is made in the gate band on two full-width tracks of their own, either side
    # of the clock and between shields.
    set vss_arm [expr {$vdd_logic + 1.6}]
    set cross [dict create]
    set ssd [comparator::levels [expr {$vss_arm + 2.4}] -1 {vss {dn dp} {on op}}]
    set stap [dict create vss $vss_arm]
    set sshield [dict create vss [expr {$vss_arm + 0.6}]]
    set srow [expr {$vss_arm + 3.0}]
    set sgates [comparator::levels [expr {$srow + 4.9}] 1 {{op on} vss on_cross clkc op_cross vdd}]
    set lrow [expr {$srow + 9.0}]
    set lsd [comparator::levels [expr {$lrow + 4.6}] 1 {vdd {dn dp} {on op} tail}]
    set lshield [dict create vdd [expr {$lrow + 4.6 + 4 * 0.6}]]
    set vdd_arm [expr {$lrow + 4.6 + 5 * 0.6 + 0.3}]
    set ltap [dict create vdd $vdd_arm]
    foreach band [list $ssd $sshield $lsd $lshield $sgates $sgates] net {vss vss vdd vdd vss vdd} {
        set y [dict get $band $net]
        lappend comparator::points $net $left $y $net $right $y
    }
    # The cross-coupling tracks are named apart in the band, and join both lanes of their net.
    foreach net {on op} {
        set y [dict get $sgates ${net}_cross]
        dict set cross $net $y
        lappend comparator::points $net [expr {$c - 0.5}] $y $net [expr {$c + 0.5}] $y
    }

    comparator::pair nfet xlatnn 4 0.5 1 [expr {$c - 1.6}] $srow top {on vss op} $ssd $sgates
    comparator::pair nfet xrston 1 0.15 1 [expr {$c - 3.6}] $srow top {vss on clkc} $ssd $sgates
    comparator::pair nfet xrstdn 1 0.15 1 [expr {$c - 5.1}] $srow top {dn vss clkc} $ssd $sgates
    # Short-channel devices are drawn one finger to an instance: the generator spreads the
    # columns of several 0.15 um fingers to stagger their gate contacts.
    comparator::pair pfet xlatpn_a 4 0.15 1 [expr {$c - 2.2}] $lrow bottom {dn on op} $lsd $sgates
    comparator::pair pfet xlatpn_b 4 0.15 1 [expr {$c - 4.1}] $lrow bottom {on dn op} $lsd $sgates
    comparator::pair pfet xtail_a 4 0.15 1 [expr {$c - 5.6}] $lrow bottom {vdd tail clkc} $lsd $sgates
    comparator::pair pfet xtail_b 4 0.15 1 [expr {$c - 6.8}] $lrow bottom {tail vdd clkc} $lsd $sgates
    set arm_left [expr {$c - 7.6}]
    caps::rect nwell [expr {$arm_left - 0.5}] [expr {$lrow - 0.9}] \
        [expr {2 * $c - $arm_left + 0.5}] [expr {$vdd_arm + 0.6}]
    comparator::tap p $left $right $vss_arm
    comparator::tap n $arm_left [expr {2 * $c - $arm_left}] $vdd_arm

    # INPUT PAIR
    # Units D A B B A D of two 3 um fingers, in a well of their own on the tail. The A units are
    # xinp and the B units xinn, so the two share one centroid.
    set tail_y [expr {$vdd_arm + 0.6 + 1.4 + 0.6}]
    set dsd [comparator::levels [expr {$tail_y + 2.4}] -1 {tail dn dp}]
    set dtap [dict create tail $tail_y]
    set dshield [dict create tail [expr {$tail_y + 0.6}]]
    set drow [expr {$tail_y + 3.0}]
    set dgates [comparator::levels [expr {$drow + 3.9}] 1 {cmpn cmpp}]
    set unit [expr {2 * 0.89 + 0.29}]
    set gap 0.6
    set pair_left [expr {$c - 3 * $unit - 2.5 * $gap}]
    set pair_right [expr {2 * $c - $pair_left}]
    set count [dict create]
    set x $pair_left
    set units {}
    foreach letter {D A B B A D} {
        lassign [dict get {D {xdum tail tail tail {}} A {xinp tail dn tail cmpp} B {xinn tail dp tail cmpn}} \
            $letter] name n0 n1 n2 g
        dict incr count $name
        comparator::wired pfet ${name}_[dict get $count $name] 3 0.6 2 $x $drow top \
            [list $n0 $n1 $n2 $g] $dsd $dgates
        lappend units [expr {$x + $unit / 2.0}]
        set x [expr {$x + $unit + $gap}]
    }
    # Dummy gates reach the tail tap down the outer side of their units.
    set strip [expr {$drow + 3.16}]
    foreach edge [list $pair_left $pair_right] sign {-1 1} {
        set outer [expr {$edge + $sign * 0.3}]
        set inner [expr {$edge - $sign * 0.6}]
        caps::rect metal1 [expr {min($outer, $inner)}] $strip [expr {max($outer, $inner)}] [expr {$strip + 0.28}]
        caps::rect metal1 [expr {min($outer, $outer + $sign * 0.3)}] $tail_y \
            [expr {max($outer, $outer + $sign * 0.3)}] [expr {$strip + 0.28}]
    }
    caps::rect nwell [expr {$pair_left - 1.0}] [expr {$tail_y - 0.6}] [expr {$pair_right + 1.0}] \
        [expr {$drow + 3.9}]
    comparator::tap n [expr {$pair_left - 0.6}] [expr {$pair_right + 0.6}] $tail_y
    foreach y [list $tail_y [expr {$tail_y + 0.6}]] {
        lappend comparator::points tail [expr {$pair_left - 0.6}] $y tail [expr {$pair_right + 0.6}] $y
    }

    # Supply taps run the whole width.
    foreach {net y} [list vss $vss_logic vss $vss_arm vdd $vdd_logic vdd $vdd_arm] {
        lappend comparator::points $net $left $y $net $right $y
    }

    # The inputs leave at the cell's sides on equal tracks, each as long as the other.
    set first [lindex $units 1]
    set top [expr {[dict get $dgates cmpp] + 0.6}]
    lappend comparator::points cmpp 0.2 [dict get $dgates cmpp] cmpp [expr {2 * $c - $first}] [dict get $dgates cmpp]
    lappend comparator::points cmpn [expr {2 * $c - 0.2}] [dict get $dgates cmpn] cmpn $first [dict get $dgates cmpn]

    # LANES
    # Left nets stand left of the rows and their mirrors right of them; the tail and the clock
    # have a lane each side, so every lane has the same neighbours as its mirror. The latch nodes
    # get lanes of their own close in, each side, to keep them short.
    set index 0
    foreach net {vss blkn ndn outn q tail clkc pd} mirrored {vdd blkp ndp outp qb tail clkc dout} {
        set x [expr {$left + 0.4 + 1.0 * $index}]
        lappend comparator::lanes $net $x
        lappend comparator::lanes $mirrored [expr {2 * $c - $x}]
        incr index
    }
    foreach {net offset} {on 8.25 op 9.75 dn 10.75} {
        set mirrored [comparator::mirror_net $net]
        lappend comparator::lanes $net [expr {$c - $offset}] $mirrored [expr {$c + $offset}]
    }

    # TRACKS
    # A net and its mirror get tracks of one length, each the other's mirror image, so both see
    # the same lanes and columns. A net that shares its level with its mirror keeps to its own
    # half and its own lanes.
    set lane_ys {}
    foreach band [list $nsd $gates $psd $ssd $sshield $stap $sgates $cross $lsd $lshield $ltap \
                      $dsd $dshield $dtap $dgates] {
        set extent [dict create]
        dict for {net y} $band {
            set xs {}
            foreach {name x yy} $comparator::points {
                if {$name eq $net && abs($yy - $y) < 0.01} {
                    lappend xs $x
                }
            }
            if {[llength $xs] == 0} continue
            set mirrored [comparator::mirror_net $net]
            set side 0
            if {$mirrored ne $net && [dict exists $band $mirrored] && [dict get $band $mirrored] == $y} {
                set side [expr {[lindex $xs 0] < $c ? -1 : 1}]
            }
            foreach {name x} $comparator::lanes {
                if {$name eq $net && $side * ($x - $c) >= 0} {
                    lappend xs $x
                    caps::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                    dict lappend lane_ys $net $y
                }
            }
            dict set extent $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        dict for {net span} $extent {
            lassign $span x1 x2
            set mirrored [comparator::mirror_net $net]
            if {$mirrored ne $net && [dict exists $extent $mirrored]} {
                lassign [dict get $extent $mirrored] m1 m2
                set x1 [expr {min($x1, 2 * $c - $m2)}]
                set x2 [expr {max($x2, 2 * $c - $m1)}]
            }
            set y [dict get $band $net]
            caps::rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        }
    }

    # Lanes run between their tracks; the pins drop to the bottom edge and the supplies rise to the
    # top edge.
    foreach {net x} $comparator::lanes {
        set ys [dict get $lane_ys $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net in {clkc pd outp outn dout}} {
            set y1 0.0
            lappend comparator::pins $net $x
            caps::rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
            box [caps::um [expr {$x - 0.2}]]um 0um [caps::um [expr {$x + 0.2}]]um 1um
            label $net FreeSans 0.3 0 0 0 c metal3
        }
        if {$net in {vss vdd}} {
            set y2 $top
        }
        caps::rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        if {$net ni {clkc pd outp outn dout}} {
            box [caps::um [expr {$x - 0.2}]]um [caps::um [expr {$y2 - 0.4}]]um [caps::um [expr {$x + 0.2}]]um \
                [caps::um $y2]um
            label $net FreeSans 0.3 0 0 0 c metal3
        }
    }
    set comparator::top $top
    set comparator::inputs [list cmpp [dict get $dgates cmpp] cmpn [dict get $dgates cmpn]]
    select clear
    box 0 0 0 0
}
