# ------------------------------------------------------------------------------
# lvt.tcl : low-threshold device study at the crossings
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here study.tcl]

namespace eval lvt {
    # name, process corner, temperature (C), supply (V)
    variable crossings {
        {tt_27c_1v2    tt  27 1.20}
        {ss_m40c_1v14  ss -40 1.14}
        {ss_m40c_1v26  ss -40 1.26}
        {ff_85c_1v14   ff  85 1.14}
        {ff_85c_1v26   ff  85 1.26}
        {tt_m40c_1v2   tt -40 1.20}
        {tt_85c_1v2    tt  85 1.20}
    }
    variable figures {
        vdd_v vtrip
        nfet_w_um nfet_l_um nfet_id_per_um nfet_gm_id nfet_flicker_1k
        pfet_w_um pfet_l_um pfet_id_per_um pfet_gm_id pfet_flicker_1k
        nfet_junction_per_um pfet_junction_per_um
        nfet_source_junction pfet_source_junction pw2dn_forward_area
        nfet_weak_vgs1 nfet_weak_vgs3 nfet_weak_id1 nfet_weak_id3 nfet_weak_gm_id
        pfet_weak_vgs1 pfet_weak_vgs3 pfet_weak_id1 pfet_weak_id3 pfet_weak_gm_id
    }
    variable handcheck_crossing tt_27c_1v2
    variable tolerance 0.10
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

proc lvt::simulate {dir} {
    variable crossings
    global here env

    if {![info exists env(PDK_ROOT)]} { study::fail "PDK_ROOT is not set" }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} { study::fail "model library not found: $library" }
    foreach tool {ngspice tclsh} {
        if {[auto_execok $tool] eq ""} { study::fail "$tool not found" }
    }

    set units [file join $here .. .. leaves lib units.tcl]
    if {[info exists env(LEAF_UNITS)]} { set units $env(LEAF_UNITS) }
    if {[catch {exec tclsh [file join $here unitparams.tcl] $units} params]} {
        study::fail "cannot read the unit sizes from $units"
    }

    foreach crossing $crossings {
        lassign $crossing name corner temperature vdd
        set run [file normalize [file join $dir $name]]
        file delete -force $run
        file mkdir $run
        file copy [file join $here lvt.spice] $run

        # The model path is resolved here because ngspice does not expand it
        write $run corner.spice ".lib \"$library\" $corner"
        write $run crossing.spice ".temp $temperature\n.param vdd_v=$vdd"
        write $run units.spice $params
        write $run .spiceinit "set num_threads=1"

        set log [file join $run ngspice.log]
        set previous [pwd]
        cd $run
        set status [catch {exec ngspice -b lvt.spice > $log 2>@1}]
        cd $previous
        if {$status} { study::fail "ngspice failed on $run/lvt.spice (see $log)" }
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {[regexp -nocase -line {^.*(error|checkvalid|no such|fatal|abort|singular).*$} $text line]} {
            study::fail "ngspice reported errors on $run/lvt.spice: $line"
        }
        puts "$name done"
    }
}

proc lvt::write {dir name text} {
    set channel [open [file join $dir $name] w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# Returns a dict of the figures that ngspice printed as "name = value"
proc lvt::read_log {dir name} {
    variable figures

    set log [file join $dir $name ngspice.log]
    if {![file isfile $log]} { study::fail "missing log $log" }
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel

    set values [dict create]
    set finished 0
    foreach line $lines {
        if {![regexp {^(\w+) = (.*)$} [string trim $line] -> figure value]} { continue }
        set value [string trim $value]
        if {$figure eq "end"} {
            set finished 1
            continue
        }
        if {$figure ni $figures} { continue }
        if {![study::is_number $value]} { study::fail "$log: $figure is not a number: $value" }
        dict set values $figure $value
    }
    if {!$finished} { study::fail "$log: no end line, the run did not finish" }
    foreach figure $figures {
        if {![dict exists $values $figure]} { study::fail "$log: missing figure $figure" }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc lvt::show {name value} {
    puts [format "%-28s = %s" $name $value]
}

proc lvt::report {dir} {
    variable crossings
    variable handcheck_crossing

    if {![file isdirectory $dir]} { study::fail "missing study folder $dir" }
    set results [dict create]
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        dict set results $name [read_log $dir $name]
    }

    foreach crossing $crossings {
        lassign $crossing name corner temperature
        set v [dict get $results $name]
        puts "# $name"
        show vtrip_v           [study::sig3 [dict get $v vtrip]]
        foreach device {nfet pfet} {
            set width [dict get $v ${device}_w_um]
            show ${device}_id_na_per_um [study::sig3 [expr {1e9 * [dict get $v ${device}_id_per_um]}]]
            show ${device}_gm_id        [study::sig3 [dict get $v ${device}_gm_id]]
            show ${device}_flicker_1k   [format %.3g [dict get $v ${device}_flicker_1k]]
            if {$temperature == 85} {
                show ${device}_junction_pa_per_um \
                    [study::sig3 [expr {1e12 * [dict get $v ${device}_junction_per_um]}]]
                show ${device}_source_diode_pa_per_um \
                    [study::sig3 [expr {1e12 * [dict get $v ${device}_source_junction] / $width}]]
            }
        }
        if {$temperature == 85} {
            show pw2dn_forward_pa_per_um2 [study::sig3 [expr {1e12 * [dict get $v pw2dn_forward_area]}]]
        }
        puts ""
    }

    return [handcheck [dict get $results $handcheck_crossing]]
}

# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------

# Weak-inversion slope from the current per decade against gm/Id of the
# middle probe, at 27 C
proc lvt::handcheck {v} {
    variable tolerance
    variable handcheck_crossing

    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set failed 0
    puts "# hand check, $handcheck_crossing"
    foreach device {nfet pfet} {
        set step [expr {[dict get $v ${device}_weak_vgs3] - [dict get $v ${device}_weak_vgs1]}]
        set ratio [expr {[dict get $v ${device}_weak_id3] / [dict get $v ${device}_weak_id1]}]
        if {$step <= 0 || $ratio <= 1} {
            study::fail "$device: weak-inversion current does not rise with the gate"
        }
        set per_decade [expr {$step / log10($ratio)}]
        set n_slope [expr {$per_decade / (log(10) * $thermal)}]
        set n_gm_id [expr {1 / ([dict get $v ${device}_weak_gm_id] * $thermal)}]
        set agreement [expr {$n_slope / $n_gm_id}]
        show ${device}_mv_per_decade [study::sig3 [expr {1e3 * $per_decade}]]
        show ${device}_n_slope       [format %.3f $n_slope]
        show ${device}_n_gm_id       [format %.3f $n_gm_id]
        show ${device}_n_ratio       [format %.3f $agreement]
        if {abs($agreement - 1) > $tolerance} {
            puts stderr "error: $device: n from the slope and from gm/Id differ by more than 10 %"
            set failed 1
        }
    }
    return $failed
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set usage "usage: tclsh lvt.tcl run|report OUTDIR"
if {[llength $argv] != 2} { study::fail $usage }
lassign $argv mode dir
switch -- $mode {
    run {
        file mkdir $dir
        lvt::simulate $dir
        if {[lvt::report $dir]} { exit 1 }
    }
    report {
        if {[lvt::report $dir]} { exit 1 }
    }
    default { study::fail $usage }
}
