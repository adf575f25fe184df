# ------------------------------------------------------------------------------
# compare.tcl : model figures against the transistor view
# ------------------------------------------------------------------------------
# usage: tclsh compare.tcl OTA_TRANSISTOR OTA_MODEL INTEG_TRANSISTOR INTEG_MODEL
# Each file is an ngspice log that prints every figure once, as
# "name = number". Beyond a bound the script prints a FAIL line and exits 1.

# Bounds
set bound(view_gain_diff_db)   1.0
set bound(view_gbw_error_pct)  5.0
set bound(view_phase_diff_deg) 3.0
set bound(view_fu_error_pct)   5.0

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc read_figures {path names} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            fail "$path holds [expr {[llength $found] / 2}] values of $name, not 1"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "$path: $name = $value is no finite number"
        }
        dict set figures $name $value
    }
    return $figures
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh compare.tcl OTA_TRANSISTOR OTA_MODEL INTEG_TRANSISTOR INTEG_MODEL"
    exit 2
}
lassign $argv ota_transistor ota_model integ_transistor integ_model
set ota(transistor)   [read_figures $ota_transistor {gain_db gbw_mhz}]
set ota(model)        [read_figures $ota_model {gain_db gbw_mhz}]
set integ(transistor) [read_figures $integ_transistor {fu_khz phase_2mhz_deg}]
set integ(model)      [read_figures $integ_model {fu_khz phase_2mhz_deg}]
if {!([dict get $ota(transistor) gbw_mhz] > 0)} {
    fail "the transistor OTA's gbw_mhz is [dict get $ota(transistor) gbw_mhz]"
}
if {!([dict get $integ(transistor) fu_khz] > 0)} {
    fail "the transistor integrator's fu_khz is [dict get $integ(transistor) fu_khz]"
}

# Both views, then the differences
foreach view {transistor model} {
    dict for {name value} [dict merge $ota($view) $integ($view)] {
        puts [format "%s_%s = %.6g" $view $name $value]
    }
}
set difference(view_gain_diff_db) [expr {abs([dict get $ota(model) gain_db] - [dict get $ota(transistor) gain_db])}]
set difference(view_gbw_error_pct) [expr {abs([dict get $ota(model) gbw_mhz] / [dict get $ota(transistor) gbw_mhz] - 1) * 100}]
set difference(view_phase_diff_deg) [expr {abs([dict get $integ(model) phase_2mhz_deg]
                                             - [dict get $integ(transistor) phase_2mhz_deg])}]
set difference(view_fu_error_pct) [expr {abs([dict get $integ(model) fu_khz] / [dict get $integ(transistor) fu_khz] - 1) * 100}]
set names {view_gain_diff_db view_gbw_error_pct view_phase_diff_deg view_fu_error_pct}
foreach name $names {
    puts [format "%s = %.6g" $name $difference($name)]
}
set beyond 0
foreach name $names {
    if {$difference($name) > $bound($name)} {
        puts [format "FAIL view: %s above %g (%.4g)" $name $bound($name) $difference($name)]
        incr beyond
    }
}
if {$beyond} {
    exit 1
}
puts "PASS view: gain, unity-gain frequencies and phase at 2 MHz within bounds"
