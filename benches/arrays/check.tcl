# ------------------------------------------------------------------------------
# check.tcl : extracted arrays against their design values
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. passives passives.tcl]

# Design values
set tap_kohm    294.6
set r1_kohm     49.10
set sense_kohm  500.0
set cap1_pf     15.27
set limit       0.01
set resistor_cap 32

# kit devices of each array, every unit its own instance
set counts {
    res_dac_resistors   26
    res_sense_resistors 6
    mim_cap1_tiles      102
}

# A figure printed exactly at the limit can land a rounding step past it
set slack 1e-9

if {[llength $argv] != 1} {
    passives::fail "usage: tclsh check.tcl FIGURES"
}
set figures [passives::read_figures [lindex $argv 0]]

proc figure {name} {
    global figures
    if {![dict exists $figures $name]} {
        passives::fail "missing figure $name"
    }
    return [dict get $figures $name]
}

set failures {}

# value against an expected one, within the limit
proc compare {name value expected unit about} {
    global limit slack failures
    if {$value <= 0 || $expected <= 0} {
        passives::fail "$name is not positive: $value against $expected"
    }
    set deviation [expr {$value / $expected - 1}]
    set verdict pass
    if {abs($deviation) > $limit * (1 + $slack)} {
        set verdict FAIL
        lappend failures $name
    }
    puts [format "check %-22s %10.4f %-4s against %10.4f %-4s %-22s %+8.4f %%  limit %.2f %%  %s" \
              $name $value $unit $expected $unit "($about)" [expr {100 * $deviation}] \
              [expr {100 * $limit}] $verdict]
}

# count against an exact or greatest value
proc count {name value expected relation} {
    global failures
    if {![string is entier -strict $value] || $value < 0} {
        passives::fail "$name is not a count: $value"
    }
    set good [expr {$relation eq "==" ? $value == $expected : $value <= $expected}]
    set verdict [expr {$good ? "pass" : "FAIL"}]
    if {!$good} {
        lappend failures $name
    }
    puts [format "check %-22s %10d      %s %d  %s" $name $value $relation $expected $verdict]
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

foreach side {p n} {
    set conductance 0.0
    for {set tap 1} {$tap <= 6} {incr tap} {
        set value [figure tap_$side${tap}_kohm]
        compare tap_$side${tap}_kohm $value $tap_kohm kOhm "design"
        if {$value > 0} {
            set conductance [expr {$conductance + 1.0 / $value}]
        }
    }
    set r1 [figure r1_${side}_kohm]
    compare r1_${side}_kohm $r1 $r1_kohm kOhm "design"
    compare r1_${side}_kohm $r1 [expr {1.0 / $conductance}] kOhm "six taps in parallel"
    compare sense_${side}_kohm [figure sense_${side}_kohm] $sense_kohm kOhm "design"
    compare cap1_${side}_pf [figure cap1_${side}_pf] $cap1_pf pF "design"
}

# the end segments of the sense array in series, the CMFB zero resistor
compare sense_end_kohm [figure sense_end_kohm] $sense_kohm kOhm "design"

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

dict for {name expected} $counts {
    count $name [figure $name] $expected ==
}
count resistors_total [expr {[figure res_dac_resistors] + [figure res_sense_resistors]}] $resistor_cap <=
foreach cell {res_dac res_sense mim_cap1} {
    count ${cell}_multipliers [figure ${cell}_multipliers] 0 ==
}
count res_dac_reversed [figure res_dac_reversed] 0 ==

if {[llength $failures]} {
    passives::fail "arrays off their design: [join $failures {, }]"
}
puts "arrays: every resistor and cap1 within [expr {100 * $limit}] % and every kit device its own instance"
