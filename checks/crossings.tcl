# ------------------------------------------------------------------------------
# crossings.tcl : crossing tables from signoff sim runs
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

set usage "usage: tclsh checks/crossings.tcl \[--toml FILE\]... RUNS CROSSING..."

set benches      {ota_ac ota_op integ cm_loop startup}
set bias_figures {ota_op.idd_ua ota_op.ratio ota_op.vbn_v ota_op.fbb_p_v}

# Latching: an output common mode more than cm_window from vcm, or an output
# level within rail_window of vss or vdd
set cm_window     0.2
set rail_window   0.1
set cm_figures    {ota_op.vocm_mv cm_loop.vocm_error_mv startup.vocm_error_mv}
set level_figures {cm_loop.vocm_final_v cm_loop.vocm_peak_v startup.vocm_final_v}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
set tomls {}
while {[string match --* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    switch -- $option {
        --toml {
            if {![llength $argv]} {
                fail $usage
            }
            set argv [lassign $argv path]
            lappend tomls $path
        }
        default {
            fail "unknown option $option; $usage"
        }
    }
}
if {![llength $tomls]} {
    set tomls {signoff/integrator.limits.toml signoff/integrator.toml}
}
if {[llength $argv] < 2} {
    fail $usage
}
set crossings [lassign $argv runs]
if {[llength [lsort -unique $crossings]] != [llength $crossings]} {
    fail "a crossing is named twice: $crossings"
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Rows and goals of the configuration
# ------------------------------------------------------------------------------
# Only the entries [[spec]] and [[goal]] are read, one key a line, as the
# project writes them.
set entries {}
foreach path $tomls {
    set kind ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$kind ne ""} {
                lappend entries [list $kind $entry]
            }
            set kind [expr {$line eq "\[\[spec\]\]" ? "spec" : $line eq "\[\[goal\]\]" ? "goal" : ""}]
            set entry [dict create file $path]
            continue
        }
        if {$kind eq "" || $line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path line $number: unparsed line '$line'"
        }
        if {![regexp {^"([^"]*)"} $value -> value]} {
            regsub {\s*#.*$} $value "" value
        }
        dict set entry $key $value
    }
    if {$kind ne ""} {
        lappend entries [list $kind $entry]
    }
}

proc bounds_of {entry where} {
    set found {}
    foreach key {min max} {
        if {[dict exists $entry $key]} {
            set limit [dict get $entry $key]
            if {![string is double -strict $limit]} {
                fail "$where: $key is not a number: '$limit'"
            }
            lappend found [list $key $limit]
        }
    }
    return $found
}

# A row's figure is judged at the crossings when its bench ran there. Rows
# under mismatch are left out, because the crossings run without samples.
set rows {}
foreach item $entries {
    lassign $item kind entry
    if {$kind ne "spec"} {
        continue
    }
    foreach key {name figure} {
        if {![dict exists $entry $key]} {
            fail "[dict get $entry file]: a \[\[spec\]\] entry has no $key"
        }
    }
    set name [dict get $entry name]
    set figure [dict get $entry figure]
    if {[dict exists $rows $name]} {
        fail "row $name is given twice"
    }
    if {[lindex [split $figure .] 0] ni $benches || [dict exists $entry samples]} {
        continue
    }
    set source [expr {[dict exists $entry stretch] && [dict get $entry stretch] eq "true" ? "stretch" : "row"}]
    set checks {}
    foreach bound [bounds_of $entry "row $name"] {
        lappend checks [concat $bound $source]
    }
    dict set rows $name [dict create figure $figure checks $checks \
        unit [expr {[dict exists $entry unit] ? [dict get $entry unit] : ""}]]
}

# A goal on spec.ROW bounds that row's worst figure, so it is judged at every
# crossing. A goal that repeats a stretch row's bound replaces it.
foreach item $entries {
    lassign $item kind entry
    if {$kind ne "goal"} {
        continue
    }
    if {![dict exists $entry figure]} {
        fail "[dict get $entry file]: a \[\[goal\]\] entry has no figure"
    }
    set figure [dict get $entry figure]
    if {![regexp {^spec\.(\w+)$} $figure -> name] || ![dict exists $rows $name]} {
        continue
    }
    set checks [dict get $rows $name checks]
    foreach bound [bounds_of $entry "goal $figure"] {
        set index [lsearch -exact $checks [concat $bound stretch]]
        if {$index >= 0} {
            set checks [lreplace $checks $index $index [concat $bound goal]]
        } elseif {[lsearch -exact $checks [concat $bound row]] < 0} {
            lappend checks [concat $bound goal]
        }
    }
    dict set rows $name checks $checks
}
if {![dict size $rows]} {
    fail "no row of the benches $benches in [join $tomls {, }]"
}

# ------------------------------------------------------------------------------
# Figures of each crossing
# ------------------------------------------------------------------------------
# Each bench folder holds one run named CORNER_temp_T_vdd_V. Its log gives
# every "name = number" line, the measures that failed, the bench's own notes
# ("bench: ...") and the first ngspice error, which voids the whole run as in
# signoff.
proc read_run {crossing bench} {
    global runs
    set folder [file join $runs $crossing spec $bench]
    if {![file isdirectory $folder]} {
        fail "$crossing: no run of $bench in $folder"
    }
    set found {}
    foreach path [glob -nocomplain -type d -directory $folder *] {
        if {![string match *_sample_* [file tail $path]]} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        fail "$crossing: $folder holds [llength $found] runs, not one"
    }
    set path [lindex $found 0]
    if {![regexp {^(\w+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} [file tail $path] -> corner temp vdd]} {
        fail "$crossing: run folder [file tail $path] names no temperature and supply"
    }

    set figures {}
    set failed {}
    set notes {}
    set error ""
    set follow {}
    foreach line [split [read_text [file join $path run.log]] \n] {
        if {[regexp -nocase {^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)} $line -> first second]
            || [regexp {^(\w+) *= +failed *$} $line -> first]} {
            set name [string tolower "$first$second"]
            if {$name ni $failed} {
                lappend failed $name
            }
        } elseif {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend figures $name $value
        } elseif {[regexp "^$bench: (.*)$" $line -> note]} {
            lappend notes $note
        } elseif {[regexp -nocase {^\s*(error|fatal)\M(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small} $line]} {
            if {[regexp {RHS .* invalid|no such variable|is not available|Can't evaluate|Undefined parameter} $line]} {
                lappend follow [string trim $line]
            } elseif {$error eq ""} {
                set error [string trim $line]
            }
        }
    }

    # Lines that only follow a failed measure void the run as well, since
    # other figures were computed from nothing
    if {$error eq "" && [llength $follow]} {
        set error [expr {[llength $failed] ? "the measure [join $failed {, }] failed and other figures rest on it"
                                            : "ngspice: [lindex $follow 0]"}]
    } elseif {$error ne ""} {
        set error "ngspice: $error"
    }
    return [dict create corner $corner temp $temp vdd $vdd figures $figures failed $failed notes $notes \
        error $error log $path/run.log]
}

proc is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Values of BENCH.NAME, or the reason that the bench gave none. A figure
# that is absent without a failed measure, a note or an error is a broken
# run folder.
proc figure {crossing figure} {
    global run
    lassign [split $figure .] bench name
    dict with run($crossing,$bench) {}
    if {$error ne ""} {
        return [list absent $error]
    }
    if {[string tolower $name] in $failed} {
        return [list absent [join [linsert $notes 0 "measure $name failed"] "; "]]
    }
    if {![dict exists $figures $name]} {
        if {[llength $notes]} {
            return [list absent [join $notes "; "]]
        }
        fail "$crossing: $log prints no $name"
    }
    set values [dict get $figures $name]
    foreach value $values {
        if {![is_number $value]} {
            fail "$crossing: $figure is not a number: '$value' in $log"
        }
    }
    return [list values $values]
}

array set run {}
foreach crossing $crossings {
    if {![file isdirectory [file join $runs $crossing]]} {
        fail "no run folder [file join $runs $crossing]"
    }
    foreach bench $benches {
        set run($crossing,$bench) [read_run $crossing $bench]
        set place [dict filter $run($crossing,$bench) key corner temp vdd]
        if {$bench eq [lindex $benches 0]} {
            set where($crossing) $place
        } elseif {$place ne $where($crossing)} {
            fail "$crossing: $bench ran at [dict values $place], not at [dict values $where($crossing)]"
        }
    }
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
proc number {value} {
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc margin_of {check value} {
    lassign $check key limit
    return [expr {$key eq "min" ? $value - $limit : $limit - $value}]
}

proc limit_text {check} {
    lassign $check key limit source
    return "[expr {$key eq {min} ? {at least} : {at most}}] [number $limit] ($source)"
}

# Each row at each crossing: the value of least margin over all that was
# printed, or the reason that nothing was
set misses {}
dict for {name row} $rows {
    set checks [dict get $row checks]
    set unit [dict get $row unit]
    foreach crossing $crossings {
        lassign [figure $crossing [dict get $row figure]] kind found
        if {$kind eq "absent"} {
            set result($name,$crossing) [list absent $found]
            if {[llength $checks]} {
                lappend misses [list $crossing $name "[dict get $row figure] not measured ($found)"]
            }
            continue
        }
        set pick [lindex $found end]
        set least ""
        foreach value $found {
            foreach check $checks {
                set margin [margin_of $check $value]
                if {$least eq "" || $margin < $least} {
                    lassign [list $value $margin] pick least
                }
            }
        }
        set result($name,$crossing) [list value $pick $least]
        foreach check $checks {
            set margin [margin_of $check $pick]
            if {$margin < 0} {
                lappend misses [list $crossing $name \
                    "[dict get $row figure] = [string trim "[number $pick] $unit"], [limit_text $check], margin [string trim "[number $margin] $unit"]"]
            }
        }
    }
}

# Latching and bias
foreach crossing $crossings {
    set vdd [dict get $where($crossing) vdd]
    set reasons {}
    foreach figure $cm_figures {
        lassign [figure $crossing $figure] kind found
        if {$kind eq "values"} {
            foreach value $found {
                if {abs($value) > 1000 * $cm_window} {
                    lappend reasons "$figure = [number $value] mV"
                    break
                }
            }
        }
    }
    foreach figure $level_figures {
        lassign [figure $crossing $figure] kind found
        if {$kind eq "values"} {
            foreach value $found {
                if {$value < $rail_window || $value > $vdd - $rail_window} {
                    lappend reasons "$figure = [number $value] V"
                    break
                }
            }
        }
    }
    set latch($crossing) $reasons
    foreach figure $bias_figures {
        lassign [figure $crossing $figure] kind found
        set bias($crossing,$figure) [expr {$kind eq "values" ? [number [lindex $found end]] : "-"}]
    }
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
puts "The crossings below were read from $runs."
puts ""
puts "| Crossing | Corner | Temperature | Supply |"
puts "|---|---|---|---|"
foreach crossing $crossings {
    set place $where($crossing)
    puts "| $crossing | [dict get $place corner] | [number [dict get $place temp]] C | [number [dict get $place vdd]] V |"
}
puts ""

puts "Every figure with a row or a goal is given below at each crossing, with the worst crossing of each."
puts ""
puts "| Row | Figure | Limit | [join $crossings { | }] | Worst |"
puts "|---|---|---|[string repeat {---|} [llength $crossings]]---|"
foreach bench $benches {
    dict for {name row} $rows {
        if {![string match $bench.* [dict get $row figure]]} {
            continue
        }
        set checks [dict get $row checks]
        set limits {}
        foreach check $checks {
            lappend limits [limit_text $check]
        }
        set cells {}
        set worst ""
        set absent ""
        foreach crossing $crossings {
            lassign $result($name,$crossing) kind value margin
            if {$kind eq "absent"} {
                lappend cells "not measured"
                if {$absent eq ""} {
                    set absent $crossing
                }
                continue
            }
            lappend cells [number $value]
            if {[llength $checks] && ($worst eq "" || $margin < [lindex $worst 1])} {
                set worst [list $crossing $margin $value]
            }
        }
        if {[llength $checks] && $absent ne ""} {
            set worst_text "not measured ($absent)"
        } elseif {$worst ne ""} {
            set worst_text "[number [lindex $worst 2]] ([lindex $worst 0])"
        } else {
            set worst_text "-"
        }
        set unit [dict get $row unit]
        puts "| $name | [dict get $row figure][expr {$unit eq {} ? {} : " ($unit)"}] | [expr {[llength $limits] ? [join $limits {, }] : {none}}] | [join $cells { | }] | $worst_text |"
    }
}
puts ""

puts "The OTA current, its ratio to the 200 nA reference, the well biases and the state of the outputs are given below."
puts ""
puts "| Crossing | OTA current (uA) | Ratio to iref | vbn (V) | vdd - vbp (V) | Outputs |"
puts "|---|---|---|---|---|---|"
foreach crossing $crossings {
    set state [expr {[llength $latch($crossing)] ? "latched: [join $latch($crossing) {, }]" : "not latched"}]
    set cells {}
    foreach figure $bias_figures {
        lappend cells $bias($crossing,$figure)
    }
    puts "| $crossing | [join $cells { | }] | $state |"
}
puts ""

set latched {}
foreach crossing $crossings {
    if {[llength $latch($crossing)]} {
        lappend latched $crossing
    }
}
puts "Latched crossings: [expr {[llength $latched] ? [join $latched {, }] : {none}}]."
puts ""

# misses by crossing, then in the order of the rows
set order {}
foreach bench $benches {
    dict for {name row} $rows {
        if {[string match $bench.* [dict get $row figure]]} {
            lappend order $name
        }
    }
}
set keyed {}
foreach miss $misses {
    lassign $miss crossing name
    lappend keyed [list [lsearch -exact $crossings $crossing] [lsearch -exact $order $name] $miss]
}
set misses {}
foreach item [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {
    lappend misses [lindex $item 2]
}

puts "Misses ([llength $misses]):"
puts ""
foreach miss $misses {
    lassign $miss crossing name text
    puts "- $crossing:$name: $text"
}
