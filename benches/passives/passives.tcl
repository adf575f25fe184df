# ------------------------------------------------------------------------------
# passives.tcl : corners, kit figures and figure reader
# ------------------------------------------------------------------------------

namespace eval passives {
    variable here [file dirname [file normalize [info script]]]

    # sign-off corners, all at 27 C and 1.2 V
    # name          process  res   cap
    variable corners {
        tt          {tt      nom   nom}
        ss_rchigh   {ss      high  high}
        ff_rclow    {ff      low   low}
        ss_rclow    {ss      low   low}
        ff_rchigh   {ff      high  high}
    }
    variable driver_corner ss_rclow

    # Leaf geometry, um, read from the schematics that the leaf scripts
    # write (leaves/*.spice), so that it follows the drawing
    variable segment_w      ""
    variable tap_l          ""
    variable sense_l        ""
    variable tile_side      ""
    variable pmos_w         ""

    # res_xhigh_po sheet resistance (Ohm/sq) and head factor
    variable sheet          {nom 2000  low 1700   high 2300}
    variable head_factor    {nom 1.0   low 0.875  high 1.125}
    # cap_mim_m3_1 area capacitance (fF/um2) and edge growth (um)
    variable cap_area       {nom 2.0   low 1.78   high 2.23}
    variable cap_grow       {nom 0.15  low 0.055  high 0.245}
    # plan figure of the PMOS driver at ss, n-well on vdd, Ohm um
    variable pmos_plan      50000
}

proc passives::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# One device line of a leaf schematic: its model and a dict of its sizes
proc passives::leaf_device {leaf} {
    variable here
    set dir [file join $here .. .. leaves]
    if {[info exists ::env(PASSIVES_LEAVES)] && $::env(PASSIVES_LEAVES) ne ""} {
        set dir $::env(PASSIVES_LEAVES)
    }
    set path [file join $dir $leaf.spice]
    if {[catch {open $path} channel]} {
        passives::fail "cannot read the leaf schematic $path"
    }
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^x\S+\s+(.*)$} $line -> rest]} {
            lappend found $rest
        }
    }
    if {[llength $found] != 1} {
        passives::fail "$path holds [llength $found] devices, one expected"
    }
    set words [lindex $found 0]
    set sizes [dict create]
    set model ""
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            if {![string is double -strict $value]} {
                passives::fail "$path: $key is not a number: $value"
            }
            dict set sizes $key $value
        } else {
            set model $word
        }
    }
    return [list $model $sizes]
}

proc passives::read_geometry {} {
    variable segment_w
    variable tap_l
    variable sense_l
    variable tile_side
    variable pmos_w
    foreach leaf {res_tap_segment res_sense_segment} {
        lassign [leaf_device $leaf] model sizes
        if {![regexp {_(\d+)p(\d+)$} $model -> whole fraction] || ![dict exists $sizes l]} {
            passives::fail "$leaf: no width in model '$model' or no l"
        }
        if {$segment_w ne "" && $segment_w != "$whole.$fraction"} {
            passives::fail "$leaf: width $whole.$fraction differs from the tap's $segment_w"
        }
        set segment_w $whole.$fraction
        set lengths($leaf) [dict get $sizes l]
    }
    set tap_l $lengths(res_tap_segment)
    set sense_l $lengths(res_sense_segment)
    lassign [leaf_device mim_tile] model sizes
    if {![dict exists $sizes w] || ![dict exists $sizes l] || [dict get $sizes w] != [dict get $sizes l]} {
        passives::fail "mim_tile: a square tile with w and l is expected"
    }
    set tile_side [dict get $sizes w]
    lassign [leaf_device pfet_short] model sizes
    if {![dict exists $sizes w]} {
        passives::fail "pfet_short: no w"
    }
    set pmos_w [dict get $sizes w]
}

proc passives::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

# res_xhigh_po segment of length l, Ohm; below 0.69 um the kit narrows the
# body for current crowding
proc passives::segment_ohm {res l} {
    variable segment_w
    variable sheet
    variable head_factor
    set weff [expr {$segment_w - 0.056}]
    set wbody [expr {$weff - 0.0672 * max(0.69 - $segment_w, 0)}]
    set leff [expr {$l - 0.0592}]
    set head [expr {188.2 / ($wbody + 1.41) * [dict get $head_factor $res]}]
    set body [expr {[dict get $sheet $res] * $leff / $wbody}]
    return [expr {2 * $head + $body}]
}

# cap_mim_m3_1 tile, fF
proc passives::tile_ff {cap} {
    variable tile_side
    variable cap_area
    variable cap_grow
    set side [expr {$tile_side + [dict get $cap_grow $cap]}]
    return [expr {[dict get $cap_area $cap] * $side * $side}]
}

# ------------------------------------------------------------------------------
# Figure reader
# ------------------------------------------------------------------------------

# Reads "name = value" lines into a dict. Blank lines are skipped, and any
# other line, a repeated name or a value that is not a finite number fails.
proc passives::read_figures {path} {
    if {![file isfile $path]} { fail "missing figures file $path" }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            fail "$path line $number is not a figure: $line"
        }
        if {![string is double -strict $value] || $value != $value
                || abs($value) > 1e300} {
            fail "$name is not a number: $value"
        }
        if {[dict exists $figures $name]} { fail "duplicated figure $name" }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} { fail "no figures in $path" }
    return $figures
}

# ------------------------------------------------------------------------------
# Corner table and decks for run.sh
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "passives.tcl"} {
    if {$argv ne "corners"} { passives::fail "usage: tclsh passives.tcl corners" }
    dict for {name setting} $passives::corners {
        set decks passives
        if {$name eq $passives::driver_corner} { lappend decks driver }
        puts "$name [join $setting { }] [join $decks ,]"
    }
}
