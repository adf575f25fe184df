# ------------------------------------------------------------------------------
# check.tcl : limits on the segment, tile and driver figures
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] passives.tcl]

set check_names {tap_hand_vs_target tap_sim_vs_hand sense_hand_vs_target sense_sim_vs_hand
                 tile_sim_vs_hand pmos_well_vrefp_share nmos_share pmos_well_vdd_vs_plan}
if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
    passives::fail "usage: tclsh check.tcl FIGURES \[CHECK ...\]"
}
set chosen [lrange $argv 1 end]
if {[llength $chosen] == 0} {
    set chosen $check_names
}
foreach name $chosen {
    if {$name ni $check_names} {
        passives::fail "unknown check $name (one of $check_names)"
    }
}

# Targets and limits
set tap_target       294.6      ;# kOhm
set sense_target     250.0      ;# kOhm
set cap1_target      15.27      ;# pF
set tiles            30
set segment_limit    0.01
set tile_limit       0.02
set share_limit      0.01
set plan_limit       0.25

# A figure printed exactly at a limit can land a rounding step past it, so
# the limits carry a relative slack of 1e-9.
set slack            1e-9

set figures [passives::read_figures [lindex $argv 0]]

# ------------------------------------------------------------------------------
# Expected figures
# ------------------------------------------------------------------------------

set expected {}
foreach corner [passives::corner_names] {
    foreach stem {tap_hand_kohm tap_sim_kohm sense_hand_kohm sense_sim_kohm
                  tile_hand_ff tile_sim_ff tile_top_sub_ff tile_bot_sub_ff} {
        lappend expected ${stem}_$corner
    }
}
lappend expected pmos_plan_ohm_well_vdd pmos_ron_ohm_well_vrefp pmos_ron_ohm_well_vdd nmos_ron_ohm

foreach name $expected {
    if {![dict exists $figures $name]} { passives::fail "missing figure $name" }
    set value [dict get $figures $name]
    if {[string match tile_*_sub_ff_* $name]} {
        if {$value < 0} { passives::fail "$name is negative: $value" }
    } elseif {$value <= 0} {
        passives::fail "$name must be positive: $value"
    }
}
foreach name [dict keys $figures] {
    if {$name ni $expected} { passives::fail "unexpected figure $name" }
}

proc figure {name} {
    return [expr {double([dict get $::figures $name])}]
}

# ------------------------------------------------------------------------------
# Derived figures
# ------------------------------------------------------------------------------

proc show {name value} {
    puts [format "%s = %.6g" $name $value]
}

foreach corner [passives::corner_names] {
    foreach kind {tap sense} target [list $tap_target $sense_target] {
        show ${kind}_sim_vs_hand_pct_$corner \
            [expr {100 * ([figure ${kind}_sim_kohm_$corner] / [figure ${kind}_hand_kohm_$corner] - 1)}]
        show ${kind}_sim_vs_target_pct_$corner \
            [expr {100 * ([figure ${kind}_sim_kohm_$corner] / $target - 1)}]
    }
    show tile_sim_vs_hand_pct_$corner \
        [expr {100 * ([figure tile_sim_ff_$corner] / [figure tile_hand_ff_$corner] - 1)}]
    set cap1 [expr {$tiles * [figure tile_sim_ff_$corner] / 1e3}]
    show cap1_tiles_pf_$corner $cap1
    show cap1_tiles_vs_target_pct_$corner [expr {100 * ($cap1 / $cap1_target - 1)}]
}

set tap_ohm [expr {1e3 * [figure tap_sim_kohm_$passives::driver_corner]}]
foreach name {pmos_ron_ohm_well_vrefp pmos_ron_ohm_well_vdd nmos_ron_ohm} {
    set share_name [string map {_ron_ohm _share_pct} $name]
    show $share_name [expr {100 * [figure $name] / $tap_ohm}]
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

set failures {}

# value against reference, within a relative limit either way
proc within {label value reference limit} {
    set deviation [expr {$value / $reference - 1}]
    set verdict pass
    if {abs($deviation) > $limit * (1 + $::slack)} {
        set verdict FAIL
        lappend ::failures $label
    }
    puts [format "check %-26s %+9.4f %%  limit %5.2f %%  %s" \
              $label [expr {100 * $deviation}] [expr {100 * $limit}] $verdict]
}

# driver resistance as a share of the tap, below a limit
proc share_below {label ohm} {
    set share [expr {$ohm / $::tap_ohm}]
    set verdict pass
    if {$share > $::share_limit * (1 + $::slack)} {
        set verdict FAIL
        lappend ::failures $label
    }
    puts [format "check %-26s %9.4f %%  limit %5.2f %%  %s" \
              $label [expr {100 * $share}] [expr {100 * $::share_limit}] $verdict]
}

set checks [dict create \
    tap_hand_vs_target     {within tap_hand_vs_target [figure tap_hand_kohm_tt] $tap_target $segment_limit} \
    tap_sim_vs_hand        {within tap_sim_vs_hand [figure tap_sim_kohm_tt] [figure tap_hand_kohm_tt] $segment_limit} \
    sense_hand_vs_target   {within sense_hand_vs_target [figure sense_hand_kohm_tt] $sense_target $segment_limit} \
    sense_sim_vs_hand      {within sense_sim_vs_hand [figure sense_sim_kohm_tt] [figure sense_hand_kohm_tt] $segment_limit} \
    tile_sim_vs_hand       {within tile_sim_vs_hand [figure tile_sim_ff_tt] [figure tile_hand_ff_tt] $tile_limit} \
    pmos_well_vrefp_share  {share_below pmos_well_vrefp_share [figure pmos_ron_ohm_well_vrefp]} \
    nmos_share             {share_below nmos_share [figure nmos_ron_ohm]} \
    pmos_well_vdd_vs_plan  {within pmos_well_vdd_vs_plan [figure pmos_ron_ohm_well_vdd] [figure pmos_plan_ohm_well_vdd] $plan_limit}]
foreach name $chosen {
    eval [dict get $checks $name]
}

if {[llength $failures]} {
    passives::fail "checks failed: [join $failures {, }]"
}
puts "passives: all checks pass"
