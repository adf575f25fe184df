# ------------------------------------------------------------------------------
# figures.tcl : figures of a modulator run from its log
# ------------------------------------------------------------------------------
# usage: tclsh figures.tcl LOG CLOCKS SECONDS VDD

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: figures.tcl LOG CLOCKS SECONDS VDD"
}
lassign $argv log clocks seconds vdd
if {![string is integer -strict $clocks] || $clocks <= 0} {
    fail "CLOCKS must be a positive whole number, not '$clocks'"
}
if {![string is integer -strict $seconds] || $seconds < 0} {
    fail "SECONDS must be a whole number, not '$seconds'"
}
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "VDD must be a positive number of volts, not '$vdd'"
}
if {[catch {open $log} channel]} {
    fail "cannot read $log"
}
set text [read $channel]
close $channel

# one value of each name, as ngspice prints it
proc value {name} {
    global text log
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
    set values [lmap {line number} $found {set number}]
    if {[llength $values] != 1} {
        fail "$log holds [llength $values] values of $name"
    }
    set number [lindex $values 0]
    if {![string is double -strict $number]} {
        fail "$name is not a number in $log: '$number'"
    }
    return $number
}

proc usage {name} {
    global text log
    if {![regexp -line "^$name\\s*=\\s*(\\d+)\\s*$" $text -> number]} {
        fail "no '$name' line of rusage in $log"
    }
    return $number
}

# passives of the kit and the gain scale of the ideal integrators
foreach name {r_unit_kohm c_tile_ff k_rc x1_peak x2_peak x3_peak} {
    set figure($name) [value $name]
}
if {$figure(k_rc) <= 0} {
    fail "k_rc is not positive: $figure(k_rc)"
}

# currents: the sources deliver them, so ngspice reads them negative
set vdd_ua [expr {-1e6 * [value vdd_a]}]
set vrefp_ua [expr {-1e6 * [value vrefp_a]}]

# forward bias of the wells against the window of the OTA's design bounds
set vrefp 0.9
set window {0.05 0.35}
set fbb_n_min [value vbn_lo]
set fbb_n_max [value vbn_hi]
set fbb_p_min [expr {$vdd - [value vbp_hi]}]
set fbb_p_max [expr {$vdd - [value vbp_lo]}]
set well_flag 0
foreach bias [list $fbb_n_min $fbb_n_max $fbb_p_min $fbb_p_max] {
    if {$bias < [lindex $window 0] || $bias > [lindex $window 1]} {
        set well_flag 1
    }
}

set iterations [usage "Transient iterations"]
set timepoints [usage "Transient timepoints"]

foreach name {r_unit_kohm c_tile_ff k_rc x1_peak x2_peak x3_peak} {
    puts [format "%s = %.6g" $name $figure($name)]
}
puts [format "current_ua = %.6g" [expr {$vdd_ua + $vrefp_ua}]]
puts [format "vdd_share_ua = %.6g" $vdd_ua]
puts [format "vrefp_share_ua = %.6g" $vrefp_ua]
puts [format "power_uw = %.6g" [expr {$vdd * $vdd_ua + $vrefp * $vrefp_ua}]]
puts [format "fbb_n_min_v = %.4f" $fbb_n_min]
puts [format "fbb_n_max_v = %.4f" $fbb_n_max]
puts [format "fbb_p_min_v = %.4f" $fbb_p_min]
puts [format "fbb_p_max_v = %.4f" $fbb_p_max]
puts "well_flag = $well_flag"
puts [format "iterations_per_clock = %.4g" [expr {double($iterations) / $clocks}]]
puts [format "points_per_clock = %.4g" [expr {double($timepoints) / $clocks}]]
puts [format "run_s = %d" $seconds]
