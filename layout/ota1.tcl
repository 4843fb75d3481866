# Fingers per matched unit of each row, and the number of fingers of each tail half
set ota1_fingers {pair 8 tail 22 sink 6 ncas 4 pcas 4 load 4}

# Units of each row left to right: A and B the two sides, D a dummy; one pattern per sink row
set ota1_patterns {pair DABBAABBAD sink {ABABA BABAB ABBA} ncas ABBAABBAAB pcas ABBAABBAAB load ABBAABBAAB}

# Metal3 lane of each net, its left and right edge; the last three follow the sizes
set ota1_lanes {}

# The signal and supply pins go on the top or the bottom edge; the bias pins stay on top.
# Without compensation caps the vss lane moves in beside the loads.
proc draw_ota1 {cell fingers pins patterns outputs compensation} {
    global ota1_lanes
    lassign $outputs outp outn
    set signals [list sp sn $outp $outn ctl vdd vss]
    load $cell -silent
    box 0um 0um 0um 0um

    # Every coordinate is snapped to the 5 nm grid before it reaches Magic.
    set paint {{layer x1 y1 x2 y2} {
        foreach v {x1 y1 x2 y2} {
            set $v [format %.3f [expr {round([set $v] * 200) / 200.0}]]
        }
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}

    set span {{layer xa xb track} {
        lassign $track ya yb
        foreach v {xa ya xb yb} {
            set $v [format %.3f [expr {round([set $v] * 200) / 200.0}]]
        }
        box ${xa}um ${ya}um ${xb}um ${yb}um
        paint $layer
    }}

    # The generator drops the cell off its own origin, so each device is
    # moved until its bounding box (symmetric with both gate contacts) is
    # centred on the target diffusion centre.
    set device {{kind name w l nf cx cy} {
        box ${cx}um ${cy}um ${cx}um ${cy}um
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf \
            guard 0 topc 1 botc 1
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set dx [expr {round($cx * 200 - ($x1 + $x2) / 2.0) / 200.0}]
        set dy [expr {round($cy * 200 - ($y1 + $y2) / 2.0) / 200.0}]
        if {$dx != 0} {move e [format %.3f $dx]um}
        if {$dy != 0} {move n [format %.3f $dy]um}
        select clear
    }}

    # Diffusion width of nf fingers of length l: a contact column (0.29) each side of each gate
    set diffwidth {{nf l} {expr {$nf * ($l + 0.29) + 0.29}}}

    # Units of one row, left to right, as {letter nf centre}
    set arrange {{pattern nfs l x0 gap} {
        upvar diffwidth diffwidth
        set units {}
        set x $x0
        foreach letter [split $pattern ""] {
            set nf [dict get $nfs $letter]
            set width [apply $diffwidth $nf $l]
            lappend units [list $letter $nf [expr {$x + $width / 2.0}]]
            set x [expr {$x + $width + $gap}]
        }
        return $units
    }}

    # Via1 from every contact column onto the m2 track of its net. Even
    # columns are sources, odd ones drains.
    set columns {{units l tracks} {
        set result {}
        set pitch [expr {$l + 0.29}]
        foreach unit $units {
            lassign $unit letter nf cx
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$cx - $nf * $pitch / 2.0 + $k * $pitch}]
                set key $letter[expr {$k % 2}]
                if {[dict exists $tracks $key]} {
                    lappend result [list $x {*}[dict get $tracks $key]]
                }
            }
        }
        return $result
    }}

    set x0 4.0
    set top 51.2
    foreach row {pair tail sink ncas pcas load} {
        set per_unit($row) [dict get $fingers $row]
    }

    # Unit widths fix the right-hand lanes: vbp and vdd over the tail, the compensation
    # caps and vss right of the loads.
    set half [expr {[apply $diffwidth $per_unit(pair) 0.5] / 2.0}]
    set pairunits [apply $arrange [dict get $patterns pair] [list D 2 A $per_unit(pair) B $per_unit(pair)] 0.5 $x0 0.5]
    set last [lindex $pairunits end]
    set pairend [expr {[lindex $last 2] + [apply $diffwidth [lindex $last 1] 0.5] / 2.0}]
    set tailleft [expr {$pairend + 1.0}]
    set tailwidth [apply $diffwidth $per_unit(tail) 2]
    set tailright [expr {$tailleft + $tailwidth}]
    set loadunits [string length [dict get $patterns load]]
    set loadright [expr {$x0 + $loadunits * [apply $diffwidth $per_unit(load) 1.5] + ($loadunits - 1) * 0.5}]
    set capleft [expr {$loadright + 2.5}]
    set vss_x [expr {$compensation ? $capleft + 14.0 : $capleft}]
    set vdd_x [expr {$tailright - 3.0}]
    set vbp_x [expr {$tailleft + 2.4}]

    # ROW CENTRES
    set yload 2.3
    set ypcas 7.5
    set yncas 15.6
    set ysink {35.7 29.1 22.5}
    set ypair 44.3

    # LANES
    set lane [dict create vddloads {0.5 2.5} sp {6.5 7.5} sn {9.5 10.5} \
        fold_p {15.5 16.5} fold_n {18.5 19.5} top_p {23.5 24.5} \
        top_n {26.5 27.5} $outp {41.5 42.5} $outn {44.5 45.5} ctl {53.5 54.5} \
        vbpc {56.5 57.5} vbnc {59.5 60.5} vbn {62.5 63.5} \
        vbp [list $vbp_x [expr {$vbp_x + 1.0}]] \
        vss [list $vss_x [expr {$vss_x + 2.0}]] \
        vdd [list $vdd_x [expr {$vdd_x + 2.0}]]]
    set ota1_lanes $lane

    # A track runs on past its row's devices to the far edge of every lane it drops to.
    set reach {{right args} {
        upvar lane lane
        foreach net $args {
            set right [expr {max($right, [lindex [dict get $lane $net] 1])}]
        }
        return $right
    }}
    set drops {}
    set substrate {}

    # INPUT PAIR
    set units $pairunits
    set count [dict create]
    foreach unit $units {
        lassign $unit letter nf cx
        set name [dict get {D xdum A xinp B xinn} $letter]
        dict incr count $name
        apply $device pfet_01v8 ${name}_[dict get $count $name] 8 0.5 $nf \
            $cx $ypair
    }
    set pairleft [expr {[lindex $units 1 2] - $half}]
    set pairright [expr {[lindex $units end-1 2] + $half}]

    set tracks [dict create \
        A0 [list [expr {$ypair - 1.0}] [expr {$ypair + 1.0}]] \
        B0 [list [expr {$ypair - 1.0}] [expr {$ypair + 1.0}]] \
        A1 [list [expr {$ypair + 1.4}] [expr {$ypair + 3.9}]] \
        B1 [list [expr {$ypair - 3.9}] [expr {$ypair - 1.4}]]]
    set vias [apply $columns $units 0.5 $tracks]
    apply $paint metal2 $x0 [expr {$ypair - 1.0}] $tailleft [expr {$ypair + 1.0}]
    label tail FreeSans 0.5 0 0 0 c metal2
    set foldright [apply $reach $pairright fold_p fold_n]
    apply $paint metal2 $pairleft [expr {$ypair + 1.4}] $foldright [expr {$ypair + 3.9}]
    apply $paint metal2 $pairleft [expr {$ypair - 3.9}] $foldright [expr {$ypair - 1.4}]
    dict lappend drops fold_n [list [expr {$ypair + 1.4}] [expr {$ypair + 3.9}]]
    dict lappend drops fold_p [list [expr {$ypair - 3.9}] [expr {$ypair - 1.4}]]

    # Gates of xinp are tied on top and those of xinn below, so that the
    # two m2 gate tracks cross the other device's pads without touching them.
    set gatetop [list [expr {$ypair + 4.205}] [expr {$ypair + 4.705}]]
    set gatebottom [list [expr {$ypair - 4.705}] [expr {$ypair - 4.205}]]
    foreach unit $units {
        lassign $unit letter nf cx
        set half [expr {[apply $diffwidth $nf 0.5] / 2.0}]
        switch $letter {
            A {
                apply $span metal1 [expr {$cx - $half}] [expr {$cx + $half}] $gatetop
                apply $span via1 [expr {$cx - $half + 0.2}] [expr {$cx + $half - 0.2}] $gatetop
            }
            B {
                apply $span metal1 [expr {$cx - $half}] [expr {$cx + $half}] $gatebottom
                apply $span via1 [expr {$cx - $half + 0.2}] [expr {$cx + $half - 0.2}] $gatebottom
            }
            D {
                # dummy source, drain and gate all on vdd through the tap row
                apply $paint metal1 [expr {$cx - 0.905}] [expr {$ypair - 4.435}] \
                    [expr {$cx + 0.905}] [expr {$ypair + 6.4}]
            }
        }
    }
    apply $span metal2 $pairleft $pairright $gatetop
    apply $span metal2 $pairleft $pairright $gatebottom
    dict lappend drops sp $gatetop
    dict lappend drops sn $gatebottom

    # TAIL
    # Two stacked halves share one gate strip in the middle.
    set tailcx [expr {$tailleft + $tailwidth / 2.0}]
    apply $device pfet_01v8 xtail_1 4 2 $per_unit(tail) $tailcx [expr {$ypair + 2.75}]
    apply $device pfet_01v8 xtail_2 4 2 $per_unit(tail) $tailcx [expr {$ypair - 2.75}]
    set tailunits [list [list T $per_unit(tail) $tailcx]]
    foreach shift {2.75 -2.75} {
        set yc [expr {$ypair + $shift}]
        if {$shift > 0} {
            set vddtrack [list [expr {$yc + 0.1}] [expr {$yc + 1.9}]]
            set tailtrack [list [expr {$yc - 1.9}] [expr {$yc - 0.3}]]
        } else {
            set vddtrack [list [expr {$yc - 1.9}] [expr {$yc - 0.1}]]
            set tailtrack [list [expr {$yc + 0.3}] [expr {$yc + 1.9}]]
        }
        lappend vias {*}[apply $columns $tailunits 2 [dict create T0 $vddtrack T1 $tailtrack]]
        apply $span metal2 [expr {$tailleft - 0.3}] $tailright $vddtrack
        dict lappend drops vdd $vddtrack
    }
    apply $paint metal2 $tailleft [expr {$ypair - 2.45}] $tailright [expr {$ypair + 2.45}]
    apply $paint metal1 $tailleft [expr {$ypair - 0.545}] $tailright [expr {$ypair + 0.545}]
    set vbptrack [list [expr {$ypair + 4.955}] [expr {$ypair + 5.455}]]
    apply $span metal1 $tailleft $tailright $vbptrack
    apply $span metal2 $tailleft $tailright $vbptrack
    apply $span via1 [expr {$tailleft + 0.3}] [expr {$tailright - 0.3}] $vbptrack
    dict lappend drops vbp $vbptrack

    # N-WELL TAP AND VDD RAIL
    set taprow [list [expr {$ypair + 5.9}] [expr {$ypair + 6.4}]]
    apply $paint nwell [expr {$x0 - 0.6}] [expr {$ypair - 5.3}] \
        [expr {$tailright + 0.6}] [expr {$ypair + 6.6}]
    apply $span nsubdiff [expr {$x0 - 0.2}] [expr {$tailright + 0.2}] $taprow
    set railtop [expr {$ypair + 6.9}]
    apply $paint metal2 0.3 [lindex $taprow 0] $tailright $railtop

    # SINKS
    set sinkrows [dict get $patterns sink]
    set count [dict create]
    set sinkunit [apply $diffwidth $per_unit(sink) 3]
    set widest [tcl::mathfunc::max {*}[lmap pattern $sinkrows {string length $pattern}]]
    set sinkright [expr {$x0 + $widest * $sinkunit + ($widest - 1) * 0.4}]
    foreach yc [lrange $ysink 0 [llength $sinkrows]-1] pattern $sinkrows {
        set units [apply $arrange $pattern [list A $per_unit(sink) B $per_unit(sink)] 3 $x0 0.4]
        foreach unit $units {
            lassign $unit letter nf cx
            set name [dict get {A xsinkp B xsinkn} $letter]
            dict incr count $name
            apply $device nfet_01v8 ${name}_[dict get $count $name] 4.3 3 $per_unit(sink) $cx $yc
        }
        set right [expr {[lindex $units end 2] + $sinkunit / 2.0}]
        set vsstrack [list [expr {$yc - 2.05}] [expr {$yc - 0.95}]]
        set foldp [list [expr {$yc - 0.55}] [expr {$yc + 0.55}]]
        set foldn [list [expr {$yc + 0.95}] [expr {$yc + 2.05}]]
        lappend vias {*}[apply $columns $units 3 [dict create \
            A0 $vsstrack B0 $vsstrack A1 $foldp B1 $foldn]]
        foreach track [list $vsstrack $foldp $foldn] {
            apply $span metal2 [expr {$x0 - 0.3}] [expr {$sinkright + 0.3}] $track
        }
        set gate [list [expr {$yc + 2.31}] [expr {$yc + 2.81}]]
        apply $span metal1 $x0 $right $gate
        apply $span metal2 $x0 [apply $reach $right vbn] $gate
        apply $span via1 [expr {$x0 + 0.3}] [expr {$right - 0.3}] $gate
        dict lappend drops vss $vsstrack
        dict lappend drops fold_p $foldp
        dict lappend drops fold_n $foldn
        dict lappend drops vbn $gate
        lappend substrate [list [expr {$yc - 3.4}] [expr {$yc - 2.9}]]
    }

    # NMOS CASCODES
    set units [apply $arrange [dict get $patterns ncas] [list A $per_unit(ncas) B $per_unit(ncas)] 0.6 $x0 0.5]
    set count [dict create]
    foreach unit $units {
        lassign $unit letter nf cx
        set name [dict get {A xncasp B xncasn} $letter]
        dict incr count $name
        apply $device nfet_01v8 ${name}_[dict get $count $name] 5 0.6 $per_unit(ncas) $cx $yncas
    }
    set right [expr {[lindex $units end 2] + [apply $diffwidth $per_unit(ncas) 0.6] / 2.0}]
    set outright [expr {max($right, 46.0)}]
    set y $yncas
    set tracks [dict create \
        A0 [list [expr {$y - 2.2}] [expr {$y - 1.4}]] \
        B0 [list [expr {$y - 1.0}] [expr {$y - 0.2}]] \
        B1 [list [expr {$y + 0.2}] [expr {$y + 1.0}]] \
        A1 [list [expr {$y + 1.4}] [expr {$y + 2.2}]]]
    lappend vias {*}[apply $columns $units 0.6 $tracks]
    apply $span metal2 [expr {$x0 - 0.3}] [apply $reach $right fold_p] [dict get $tracks A0]
    apply $span metal2 [expr {$x0 - 0.3}] [apply $reach $right fold_n] [dict get $tracks B0]
    apply $span metal2 [expr {$x0 - 0.3}] $outright [dict get $tracks B1]
    apply $span metal2 [expr {$x0 - 0.3}] $outright [dict get $tracks A1]
    dict lappend drops fold_p [dict get $tracks A0]
    dict lappend drops fold_n [dict get $tracks B0]
    dict lappend drops $outn [dict get $tracks B1]
    dict lappend drops $outp [dict get $tracks A1]
    set gate [list [expr {$y + 2.66}] [expr {$y + 3.16}]]
    apply $span metal1 $x0 $right $gate
    apply $span metal2 $x0 60.5 $gate
    apply $span via1 [expr {$x0 + 0.3}] [expr {$right - 0.3}] $gate
    dict lappend drops vbnc $gate
    lappend substrate [list 11.8 12.3]

    # PMOS CASCODES
    set units [apply $arrange [dict get $patterns pcas] [list A $per_unit(pcas) B $per_unit(pcas)] 0.35 $x0 0.5]
    set count [dict create]
    foreach unit $units {
        lassign $unit letter nf cx
        set name [dict get {A xpcasp B xpcasn} $letter]
        dict incr count $name
        apply $device pfet_01v8 ${name}_[dict get $count $name] 6 0.35 $per_unit(pcas) $cx $ypcas
    }
    set right [expr {[lindex $units end 2] + [apply $diffwidth $per_unit(pcas) 0.35] / 2.0}]
    set outright [expr {max($right, 46.0)}]
    set y $ypcas
    set tracks [dict create \
        A0 [list [expr {$y - 2.75}] [expr {$y - 1.75}]] \
        B0 [list [expr {$y - 1.25}] [expr {$y - 0.25}]] \
        B1 [list [expr {$y + 0.25}] [expr {$y + 1.25}]] \
        A1 [list [expr {$y + 1.75}] [expr {$y + 2.75}]]]
    lappend vias {*}[apply $columns $units 0.35 $tracks]
    apply $span metal2 [expr {$x0 - 0.3}] [apply $reach $right top_p] [dict get $tracks A0]
    apply $span metal2 [expr {$x0 - 0.3}] [apply $reach $right top_n] [dict get $tracks B0]
    apply $span metal2 [expr {$x0 - 0.3}] $outright [dict get $tracks B1]
    apply $span metal2 [expr {$x0 - 0.3}] $outright [dict get $tracks A1]
    dict lappend drops top_p [dict get $tracks A0]
    dict lappend drops top_n [dict get $tracks B0]
    dict lappend drops $outn [dict get $tracks B1]
    dict lappend drops $outp [dict get $tracks A1]
    set gate [list [expr {$y + 3.205}] [expr {$y + 3.705}]]
    apply $span metal1 $x0 $right $gate
    apply $span metal2 $x0 57.5 $gate
    apply $span via1 [expr {$x0 + 0.3}] [expr {$right - 0.3}] $gate
    dict lappend drops vbpc $gate

    # The lower gate pads of the short cascodes are below the m1 minimum
    # area on their own, so they are joined by a strip as well.
    apply $paint metal1 $x0 [expr {$y - 3.435}] $right [expr {$y - 3.205}]

    # PMOS LOADS
    set units [apply $arrange [dict get $patterns load] [list A $per_unit(load) B $per_unit(load)] 1.5 $x0 0.5]
    set count [dict create]
    foreach unit $units {
        lassign $unit letter nf cx
        set name [dict get {A xloadp B xloadn} $letter]
        dict incr count $name
        apply $device pfet_01v8 ${name}_[dict get $count $name] 1.35 1.5 $per_unit(load) $cx $yload
    }
    set y $yload
    set vddtrack [list [expr {$y - 0.73}] [expr {$y - 0.39}]]
    set tracks [dict create A0 $vddtrack B0 $vddtrack \
        A1 [list [expr {$y + 0.39}] [expr {$y + 0.73}]] \
        B1 [list [expr {$y - 0.17}] [expr {$y + 0.17}]]]
    lappend vias {*}[apply $columns $units 1.5 $tracks]
    apply $span metal2 0.3 [expr {$loadright + 0.3}] $vddtrack
    apply $span metal2 [expr {$x0 - 0.3}] [expr {$loadright + 0.3}] [dict get $tracks A1]
    apply $span metal2 [expr {$x0 - 0.3}] [expr {$loadright + 0.3}] [dict get $tracks B1]
    dict lappend drops vddloads $vddtrack
    dict lappend drops top_p [dict get $tracks A1]
    dict lappend drops top_n [dict get $tracks B1]
    set gate [list [expr {$y + 0.88}] [expr {$y + 1.38}]]
    apply $span metal1 $x0 $loadright $gate
    apply $span metal2 $x0 [apply $reach $loadright ctl] $gate
    apply $span via1 [expr {$x0 + 0.3}] [expr {$loadright - 0.3}] $gate
    dict lappend drops ctl $gate

    # n-well tap under the loads
    set tapbottom {0.4 0.9}
    apply $paint nwell 0 0 [expr {$loadright + 0.6}] 11.3
    apply $span nsubdiff 0.3 [expr {$loadright + 0.2}] $tapbottom

    # SUBSTRATE TAPS
    foreach strip $substrate {
        apply $span psubdiff $x0 $sinkright $strip
    }
    dict lappend drops vss {*}$substrate

    # TAP STRIPS
    foreach strip [concat $substrate [list $taprow $tapbottom]] {
        lassign $strip y1 y2
        if {$strip eq $taprow} {
            set xa [expr {$x0 - 0.2}]
            set xb [expr {$tailright + 0.2}]
            set contact nsubdiffcont
        } elseif {$strip eq $tapbottom} {
            set xa 0.3
            set xb [expr {$loadright + 0.2}]
            set contact nsubdiffcont
        } else {
            set xa $x0
            set xb $sinkright
            set contact psubdiffcont
        }
        apply $paint $contact [expr {$xa + 0.12}] [expr {$y1 + 0.12}] \
            [expr {$xb - 0.12}] [expr {$y2 - 0.12}]
        apply $paint locali $xa $y1 $xb $y2
        apply $paint mcon [expr {$xa + 0.1}] [expr {$y1 + 0.06}] \
            [expr {$xb - 0.1}] [expr {$y2 - 0.06}]
        apply $paint metal1 $xa $y1 $xb $y2
    }
    apply $span via1 [expr {$x0 + 0.1}] [expr {$tailright - 0.1}] $taprow
    # The tail draws its supply straight from the lane over it, while the
    # loads are fed from the far end of the rail.
    dict lappend drops vdd [list [lindex $taprow 0] $railtop]
    dict lappend drops vddloads [list [lindex $taprow 0] [expr {[lindex $taprow 0] + 0.6}]] $tapbottom

    # COMPENSATION CAPS
    if {$compensation} {
        set capcx [expr {$capleft + 5.185}]
        foreach name {xcompp xcompn} yc {5.455 14.955} {
            box ${capcx}um ${yc}um ${capcx}um ${yc}um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 8.51 l 8.51
            select cell $name
            lassign [box values] x1 y1 x2 y2
            set dx [expr {round($capleft * 200 - $x1) / 200.0}]
            set dy [expr {round($yc * 200 - $y1 - 891) / 200.0}]
            if {$dx != 0} {move e [format %.3f $dx]um}
            if {$dy != 0} {move n [format %.3f $dy]um}
            select clear
        }
        # Both bottom plates are joined into one shape, because capm.11 treats
        # a separate piece of m3 as unrelated even when it is on the same net.
        set capright [expr {$capleft + 10.37}]
        apply $paint metal3 $capleft 9.91 $capright 10.5
        foreach net $outputs yc {5.455 14.955} {
            lassign [dict get $lane $net] xa xb
            apply $paint metal4 $xa [expr {$yc - 0.5}] [expr {$capcx - 4.0}] [expr {$yc + 0.5}]
            apply $paint via3 [expr {$xa + 0.05}] [expr {$yc - 0.45}] [expr {$xb - 0.05}] [expr {$yc + 0.45}]
            apply $paint metal3 $capright [expr {$yc - 3.0}] $vss_x [expr {$yc + 3.0}]
        }
    }

    # LANES
    foreach net [dict keys $lane] {
        lassign [dict get $lane $net] xa xb
        set ys {}
        foreach track [dict get $drops $net] {lappend ys {*}$track}
        set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.1}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.1}]
        if {$compensation && $net in $outputs} {set ya [expr {min($ya, 4.855)}]}
        if {$compensation && $net eq "vss"} {set ya [expr {min($ya, 2.455)}]} ;# down to the cap plates
        if {$pins eq "bottom" && $net in $signals} {
            set ya 0.0
        } elseif {$net ni {fold_p fold_n top_p top_n vddloads}} {
            set yb $top
        }
        apply $paint metal3 $xa $ya $xb $yb
        if {$net in {fold_p fold_n top_p top_n}} {
            label $net FreeSans 0.5 0 0 0 c metal3
        }
    }
    foreach via $vias {
        lassign $via x y1 y2
        apply $paint metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        apply $paint via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    foreach net [dict keys $drops] {
        lassign [dict get $lane $net] xa xb
        foreach track [dict get $drops $net] {
            lassign $track y1 y2
            if {$track in $substrate || $track eq $tapbottom} {
                apply $paint metal2 $xa $y1 $xb $y2
                apply $paint via1 [expr {$xa + 0.05}] $y1 [expr {$xb - 0.05}] $y2
            }
            apply $paint via2 [expr {$xa + 0.05}] $y1 [expr {$xb - 0.05}] $y2
        }
    }

    # PINS
    foreach net [list sp sn $outp $outn ctl vbp vbpc vbnc vbn vdd vss] {
        lassign [dict get $lane $net] xa xb
        set ya [expr {$top - 2.5}]
        if {$pins eq "bottom" && $net in $signals} {
            set ya 0.0
        }
        set yb [expr {$ya + 2.5}]
        apply $paint metal3 $xa $ya $xb $yb
        box ${xa}um ${ya}um ${xb}um ${yb}um
        label $net FreeSans 0.5 0 0 0 c metal3
    }
    select clear
}
