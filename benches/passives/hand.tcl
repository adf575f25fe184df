# ------------------------------------------------------------------------------
# hand.tcl : kit-equation figures of the segments and tile
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] passives.tcl]

if {[llength $argv] != 0} { passives::fail "usage: tclsh hand.tcl" }
passives::read_geometry

dict for {corner setting} $passives::corners {
    lassign $setting process res cap
    puts [format "tap_hand_kohm_%s = %.6g" $corner \
              [expr {[passives::segment_ohm $res $passives::tap_l] / 1e3}]]
    puts [format "sense_hand_kohm_%s = %.6g" $corner \
              [expr {[passives::segment_ohm $res $passives::sense_l] / 1e3}]]
    puts [format "tile_hand_ff_%s = %.6g" $corner [passives::tile_ff $cap]]
}

puts [format "pmos_plan_ohm_well_vdd = %.6g" \
          [expr {double($passives::pmos_plan) / $passives::pmos_w}]]
