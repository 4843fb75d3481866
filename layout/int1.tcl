# First integrator: capacitor arrays, OTA1 and the switch row, joined through one channel.
# Run from build/ with the kit's magicrc; writes int1.gds there.

set layout [file dirname [file normalize [info script]]]
source [file join $layout caps.tcl]
source [file join $layout ota1.tcl]
source [file join $layout switches.tcl]
source [file join $layout channel.tcl]

drc off
draw_caps int1_caps $int1_main_array $int1_small_arrays
draw_ota1 int1_ota $ota1_fingers bottom $ota1_patterns {w1p w1n} 1
draw_switches int1_switches $int1_switch_row $int1_switch_tracks

# OTA1 and the switch row stand side by side on the channel above the arrays. The switch row
# sits over the array pins, so the tracks of the small capacitors stay short, and the OTA is
# mirrored to bring its summing-node pins next to theirs. Channel tracks in the order wanted,
# bottom first; the join moves a net down where its stub from the arrays meets a stub from
# above at the same x.
channel::join int1 int1_caps int1_ota int1_switches {w1p w1n} {
    c1lp c1rp cgrp cglp c1rn c1ln ctl shn slp w1p sn sln w1n vss cgln sp cgrn srn srp shp vdd
}
gds write int1
quit -noprompt
