set layout [file dirname [file normalize [info script]]]
source [file join $layout caps.tcl]
source [file join $layout ota1.tcl]
source [file join $layout switches.tcl]
source [file join $layout channel.tcl]

# OTA2: OTA1's finger sizes, fewer fingers. Seven fingers a side leave the cascodes and
# loads one unit a side, and the sinks go in two rows of three units.
set ota2_fingers {pair 3 tail 8 sink 5 ncas 7 pcas 7 load 7}
set ota2_patterns {pair DABBAD sink {ABA BAB} ncas AB pcas AB load AB}

# MAIN ARRAY
# C2 (A, a: 4 units to refp; B, b: 1 unit to refn) and Ci2 (I, i) of 100 fF, rows bottom
# first, 5 columns by 6 rows. P units are upper case. Each side's C2 and Ci2 share one
# centroid, and the P and N centroids lie 0.2 of a row pitch apart.
set int2_main_array {
    size 6.92 width 8.78 height 7.32 pitch_x 9.98 pitch_y 12.32 gap_y 5.0
    groups {
        A {xc2p%d c2rp c2lap up}
        B {xc2p5 c2rp c2lbp up}
        a {xc2n%d c2rn c2lan down}
        b {xc2n5 c2rn c2lbn down}
        I {xcip%02d sn w2p up}
        i {xcin%02d sp w2n down}
    }
    rows {IiIiI iIiIi AaBaA aAbAa IiIiI iIiIi}
    trunks {
        sn metal4 c2rp metal4 vss metal4 c2rn metal4 sp metal4
        w2p metal3 c2lap metal3 c2lbp metal3 c2lbn metal3 c2lan metal3 w2n metal3
    }
}

# SMALL ARRAYS
# The CMFB's Cc in one array and its Cs in a second, so that neither hangs below the main one
set int2_small_arrays {
    {11.0 {w2p w2n ctl} {
        ctl {xccn0 w2n xccn1 w2n xccn2 w2n xccn3 w2n xccn4 w2n xccn5 w2n xccn6 w2n xccn7 w2n
             xccp0 w2p xccp1 w2p xccp2 w2p xccp3 w2p xccp4 w2p xccp5 w2p xccp6 w2p xccp7 w2p}
    }}
    {19.5 {shp slp srp shn sln srn} {
        srn {xcsn4 sln xcsn0 shn xcsn1 shn xcsn2 shn xcsn3 shn}
        srp {xcsp4 slp xcsp0 shp xcsp1 shp xcsp2 shp xcsp3 shp}
    }}
}

# SWITCH ROW
# Summing-node and plate switches in the order of the array trunks, then the CMFB's
set int2_switch_row [concat {
    {xsrsn  sn    refn  rsti rstb  1 1}
    {xsr2p  sn    c2rp  p2   p2b   4 2}
    {xsr1p  c2rp  refn  p1e  p1eb  4 2}
    {xsr1n  refn  c2rn  p1e  p1eb  4 2}
    {xsr2n  c2rn  sp    p2   p2b   4 2}
    {xsrsp  sp    refn  rsti rstb  1 1}
    {xsrst  w2p   w2n   rsti rstb  2 2}
    {xsap   w1p   c2lap p1   p1b   4 4}
    {xsrap  c2lap refp  p2   p2b   4 2}
    {xsbp   w1p   c2lbp p1   p1b   2 2}
    {xsrbp  c2lbp refn  p2   p2b   2 1}
    {xsrbn  refn  c2lbn p2   p2b   2 1}
    {xsbn   c2lbn w1n   p1   p1b   2 2}
    {xsran  refp  c2lan p2   p2b   4 2}
    {xsan   c2lan w1n   p1   p1b   4 4}
    {supply}
} [cmfb_switches w2p w2n]]
set int2_switch_tracks {p1 p1b p1e p1eb p2 p2b rsti rstb refp refn vcmb w1p w1n}

drc off
draw_caps int2_caps $int2_main_array $int2_small_arrays
draw_ota1 int2_ota $ota2_fingers bottom $ota2_patterns {w2p w2n} 0
draw_switches int2_switches $int2_switch_row $int2_switch_tracks

# OTA2 stands mirrored on the left of the channel, with its summing-node pins towards the
# trunks, and the switch row on the right, over the trunks and the small arrays. Channel
# tracks in the order wanted, bottom first.
channel::join int2 int2_caps int2_ota int2_switches {w2p w2n} {
    c2rp sn c2rn sp c2lap c2lbp c2lbn c2lan w2p w2n ctl shp slp srp shn sln srn vss vdd
}
gds write int2
quit -noprompt
