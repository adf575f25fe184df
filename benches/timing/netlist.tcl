# ------------------------------------------------------------------------------
# netlist.tcl : timing netlist, synthetic or extracted, and stimulus
# ------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set usage "usage: tclsh netlist.tcl -transistors N|-extracted NETLIST -clocks K -dir FOLDER ?-resistor kit|linear? ?-input fine|clock|trnoise|quiet? ?-leaves FOLDER?"

array set option [list -transistors "" -extracted "" -clocks "" -dir "" -resistor kit -input clock \
    -leaves [file join $here .. .. leaves lib]]
if {[llength $argv] % 2 != 0} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        puts stderr "unknown option $key\n$usage"
        exit 2
    }
    set option($key) $value
}
if {($option(-transistors) eq "") == ($option(-extracted) eq "")} {
    puts stderr "give exactly one of -transistors and -extracted\n$usage"
    exit 2
}
set counts -clocks
if {$option(-extracted) eq ""} {
    lappend counts -transistors
}
foreach key $counts {
    if {![string is integer -strict $option($key)] || $option($key) <= 0} {
        puts stderr "$key must be a positive integer\n$usage"
        exit 2
    }
}
if {$option(-resistor) ni {kit linear}} {
    puts stderr "-resistor must be kit or linear\n$usage"
    exit 2
}
if {$option(-extracted) ne "" && $option(-resistor) ne "kit"} {
    puts stderr "the extracted netlist holds kit resistors only\n$usage"
    exit 2
}
if {$option(-input) ni {fine clock trnoise quiet}} {
    puts stderr "-input must be fine, clock, trnoise or quiet\n$usage"
    exit 2
}
if {$option(-dir) eq "" || ![file isdirectory $option(-dir)]} {
    puts stderr "-dir must name an existing folder\n$usage"
    exit 2
}
set transistors $option(-transistors)
set clocks      $option(-clocks)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set dac_taps 6
set ports {inp inn}
foreach side {p n} {
    for {set tap 1} {$tap <= $dac_taps} {incr tap} {
        lappend ports d${side}$tap
    }
}
lappend ports outp outn vcm iref vrefp vrefn vdd vss

# ------------------------------------------------------------------------------
# Tap bits
# ------------------------------------------------------------------------------

set seed 4057

# The bits come from a first-order model of the integrator driven by the bin-11
# tone, deciding on the state after every pending tap has been applied. This
# keeps the simulated differential output within a few tenths of a volt in spite
# of the six-clock FIR, whereas an unshaped random pattern would walk it into a
# rail. A small fixed-seed dither keeps the pattern from repeating.
set period    250e-9
set edge      2e-9
set delay     5e-9
set c1        0.3334
set tone      [expr {2.0 * acos(-1) * 11 / 8192}]
set amplitude 0.5
expr {srand($seed + 1)}
set state 0.0
set bits {}
for {set k 0} {$k < $dac_taps} {incr k} {
    lappend bits [expr {$k % 2}]
}
for {set k 0} {$k < $clocks} {incr k} {
    set dither [expr {0.1 * (rand() - 0.5)}]
    set bit [expr {$state + $dither > 0 ? 0 : 1}]
    set input [expr {$amplitude * sin($tone * $k)}]
    set state [expr {$state - $c1 * ($input + 1.0 - 2.0 * $bit)}]
    lappend bits $bit
}

# Tap t at clock k holds the bit decided t-1 clocks earlier. Edges start 5 ns
# after the clock. With trnoise the clock moves half a period later, because
# the noise grid of trnoise is fixed at multiples of its step from zero.
set offset [expr {$option(-input) eq "trnoise" ? $period / 2 : 0.0}]
set file [open [file join $option(-dir) stimulus.spice] w]
puts $file "* tap bits for $clocks clocks, first clock at $offset s"
puts $file ".csparam offset=$offset"
foreach side {p n} {
    for {set tap 1} {$tap <= $dac_taps} {incr tap} {
        set points {}
        set level ""
        for {set k 0} {$k < $clocks} {incr k} {
            set bit [lindex $bits [expr {$dac_taps + $k - $tap + 1}]]
            if {$side eq "n"} {
                set bit [expr {1 - $bit}]
            }
            set value [expr {$bit ? 1.2 : 0.0}]
            if {$level eq ""} {
                lappend points 0 $value
            } elseif {$value != $level} {
                set start [expr {$offset + $k * $period + $delay}]
                lappend points [format %.9e $start] $level [format %.9e [expr {$start + $edge}]] $value
            }
            set level $value
        }
        puts $file "vbit_${side}$tap d${side}$tap 0 pwl("
        foreach {time value} $points {
            puts $file "+ $time $value"
        }
        puts $file "+ )"
    }
}

# ------------------------------------------------------------------------------
# Input noise
# ------------------------------------------------------------------------------

# White noise on each input with linear steps between Gaussian samples, one
# every 62.5 ns (fine) or one a clock at mid-clock (clock, trnoise). The rms
# goes with the square root of the sample rate, so that every form has the
# in-band density of 0.17 mV rms at 62.5 ns.
set noise_step [expr {$option(-input) eq "fine" ? $period / 4 : $period}]
set noise_rms  [expr {0.17e-3 * sqrt(62.5e-9 / $noise_step)}]
expr {srand($seed + 2)}
foreach side {p n} {
    switch -- $option(-input) {
        quiet {
            puts $file "vnoise_$side in$side tone_$side 0"
            continue
        }
        trnoise {
            puts $file [format "vnoise_$side in$side tone_$side dc 0 trnoise(%.4e %.4e 0 0)" \
                $noise_rms $noise_step]
            continue
        }
        fine {
            set times {}
            for {set k 0} {$k <= 4 * $clocks} {incr k} {
                lappend times [expr {$k * $noise_step}]
            }
        }
        clock {
            set times 0
            for {set k 0} {$k < $clocks} {incr k} {
                lappend times [expr {($k + 0.5) * $period}]
            }
        }
    }
    puts $file "vnoise_$side in$side tone_$side pwl("
    foreach time $times {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set value [expr {$noise_rms * $radius * cos(2.0 * acos(-1) * rand())}]
        puts $file [format "+ %.9e %.4e" $time $value]
    }
    puts $file "+ )"
}
close $file

# ------------------------------------------------------------------------------
# Extracted integrator
# ------------------------------------------------------------------------------

# The extracted subcircuit is copied as it stands and only renamed, so the
# testbench instantiates it in place of the synthetic one.
if {$option(-extracted) ne ""} {
    set path $option(-extracted)
    if {![file isfile $path]} {
        puts stderr "no extracted netlist $path"
        exit 1
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n[ \t]*\+} $text " " text
    set lines [split [string trimright $text \n] \n]
    set starts [lsearch -all -nocase -regexp $lines {^\s*\.subckt\s}]
    set ends   [lsearch -all -nocase -regexp $lines {^\s*\.ends(?:\s|$)}]
    if {[llength $starts] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $starts 0]} {
        puts stderr "$path: expected one flat subcircuit, found [llength $starts] .subckt and [llength $ends] .ends lines"
        exit 1
    }
    set start [lindex $starts 0]
    set end   [lindex $ends 0]
    set header [regexp -all -inline {\S+} [lindex $lines $start]]
    if {[lindex $header 1] ne "integrator" || [lrange $header 2 end] ne $ports} {
        puts stderr "$path: expected .subckt integrator $ports"
        exit 1
    }
    foreach line [concat [lrange $lines 0 [expr {$start - 1}]] [lrange $lines [expr {$end + 1}] end]] {
        if {![regexp {^\s*(?:\*.*|\.end\s*)?$} $line]} {
            puts stderr "$path: line outside the subcircuit: $line"
            exit 1
        }
    }
    set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]

    # kit devices and wiring capacitors
    set mos_count [llength [lsearch -all -regexp $body {^[xX]\S*\s.*\ssky130_fd_pr__[np]fet_01v8(?:\s|$)}]]
    set resistors [llength [lsearch -all -regexp $body {^[xX]\S*\s.*\ssky130_fd_pr__res_xhigh_po_\S+(?:\s|$)}]]
    set tiles     [llength [lsearch -all -regexp $body {^[xX]\S*\s.*\ssky130_fd_pr__cap_mim_m3_1(?:\s|$)}]]
    set wiring    [llength [lsearch -all -regexp $body {^[cC]}]]
    if {$mos_count == 0} {
        puts stderr "$path: no transistors in the subcircuit"
        exit 1
    }

    set file [open [file join $option(-dir) integrator.spice] w]
    puts $file "* timing_integrator: extracted from [file normalize $path], $mos_count transistors, $resistors kit resistors, $tiles MiM tiles, $wiring wiring capacitors"
    puts $file ".subckt timing_integrator $ports"
    puts $file [join $body \n]
    puts $file ".ends timing_integrator"
    close $file
    puts "extracted [file normalize $path] transistors $mos_count resistors $resistors tiles $tiles capacitors $wiring"
    exit 0
}

# ------------------------------------------------------------------------------
# Leaf sizes
# ------------------------------------------------------------------------------

# value of one "set name value" line of a leaf library file
proc leaf_value {file name} {
    if {![file isfile $file]} {
        puts stderr "no leaf library $file"
        exit 1
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set pattern "^\\s*set\\s+[string map {( \\( ) \\)} $name]\\s+(\\S+)\\s*$"
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} {
        puts stderr "$file: expected one line setting $name, found [expr {[llength $found] / 2}]"
        exit 1
    }
    return [lindex $found 1]
}

# positive length in um
proc leaf_length {file name} {
    set value [leaf_value $file $name]
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "$file: $name is not a positive length ($value)"
        exit 1
    }
    return $value
}

set res_file [file join $option(-leaves) res.tcl]
set mim_file [file join $option(-leaves) mim.tcl]
set tap_l        [leaf_length $res_file res(tap_l)]
set sense_l      [leaf_length $res_file res(sense_l)]
set res_width    [leaf_length $res_file res(width)]
set res_model    [leaf_value $res_file res(model)]
set tile_side    [leaf_length $mim_file mim(side)]

# The kit names the width in the model (0p69 is 0.69 um); the linear copy
# takes it from res(width), so the two must agree.
if {![regexp {^sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$} $res_model -> whole fraction]
    || "$whole.$fraction" != $res_width} {
    puts stderr "$res_file: res(model) $res_model does not match res(width) $res_width"
    exit 1
}
set segment_model [expr {$option(-resistor) eq "kit" ? $res_model : "timing_segment"}]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# OTA inverters of one side: role, input, output, NMOS W, PMOS W, L (um).
# Inputs and outputs ending in _o are taken from the opposite side.
set roles {
    main        vg    x    32  240  1
    diode       x     x    23  175  1
    cross       x_o   x    19  143  1
    second      x_o   out  67  125  0.5
    feedforward vg    out  122 229  0.5
    cm_diode    out   out  11  21   0.5
    cm_cross    out_o out  11  21   0.5
}

set dac_nmos_w   2
set dac_pmos_w   20
set dac_l        0.15
set cap1_tiles   30
set dummy_tiles  42
set r1_units     6
set sense_units  2
set dac_transistors  [expr {4 * $dac_taps}]
set bias_transistors 10

# ------------------------------------------------------------------------------
# Device counts
# ------------------------------------------------------------------------------

set dummies [expr {round($transistors / 10.0)}]
if {($transistors - $dac_transistors - $bias_transistors - $dummies) % 2} {
    incr dummies
}
set per_side [expr {($transistors - $dac_transistors - $bias_transistors - $dummies) / 2}]
set groups [expr {2 * [llength $roles] / 6}]
if {$per_side < $groups} {
    puts stderr "$transistors transistors leave fewer than one finger for each of the $groups OTA groups of a side"
    exit 2
}

# Fingers per device group by largest remainder on total width, one at least
set widths {}
foreach {role in out wn wp length} $roles {
    lappend widths $wn $wp
}
set total_width [::tcl::mathop::+ {*}$widths]
set spare [expr {$per_side - $groups}]
set fingers {}
set remainders {}
set index 0
foreach width $widths {
    set share [expr {double($spare) * $width / $total_width}]
    lappend fingers [expr {1 + int($share)}]
    lappend remainders [list $index [expr {$share - int($share)}]]
    incr index
}
set left [expr {$per_side - [::tcl::mathop::+ {*}$fingers]}]
foreach entry [lsort -real -decreasing -index 1 $remainders] {
    if {$left == 0} break
    set index [lindex $entry 0]
    lset fingers $index [expr {[lindex $fingers $index] + 1}]
    incr left -1
}

# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

set devices {}
set lines {}

proc mos {name type drain gate source body width length} {
    global devices lines
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    lappend lines [format "x%-22s %-10s %-10s %-10s %-8s %s w=%.3f l=%g" \
        $name $drain $gate $source $body $model $width $length]
    lappend devices [list $drain $gate $source]
}

proc resistor {name r0 r1 length} {
    global lines segment_model
    lappend lines [format "x%-22s %-10s %-10s vss      %s l=%g" \
        $name $r0 $r1 $segment_model $length]
}

proc tile {name top bottom} {
    global lines tile_side
    lappend lines [format "x%-22s %-10s %-10s sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" \
        $name $bottom $top $tile_side $tile_side]
}

proc net {name side} {
    if {$name in {vg x out}} {
        return $name$side
    }
    set other [expr {$side eq "p" ? "n" : "p"}]
    return [string range $name 0 end-2]$other
}

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

lappend lines "* ota"
foreach side {p n} {
    set index 0
    foreach {role in out wn wp length} $roles {
        set input  [net $in $side]
        set output [net $out $side]
        foreach type {n p} width [list $wn $wp] {
            set count [lindex $fingers $index]
            set unit  [expr {double($width) / $count}]
            for {set k 1} {$k <= $count} {incr k} {
                if {$type eq "n"} {
                    mos ${role}_${side}_n$k n $output $input vss vbn $unit $length
                } else {
                    mos ${role}_${side}_p$k p $output $input vdd vbp $unit $length
                }
            }
            incr index
        }
    }
}

# ------------------------------------------------------------------------------
# Bias and common-mode feedback
# ------------------------------------------------------------------------------

# The replica PMOS drain is the n-well bias itself, so the node settles where
# the replica carries the mirrored 200 nA with its gate at vcm.
lappend lines "* bias and cmfb"
mos bias_ref       n iref    iref    vss   vss   4  1
mos bias_rep_sink  n vbp     iref    vss   vss   4  1
mos bias_rep       p vbp     vcm     vdd   vbp   32 1
mos bias_tail_sink n pbias   iref    vss   vss   4  1
mos bias_pdiode    p pbias   pbias   vdd   vdd   8  1
mos cmfb_tail      p ctail   pbias   vdd   vdd   8  1
mos cmfb_sense     p cmirror sense   ctail ctail 20 1
mos cmfb_ref       p vbn     vcm     ctail ctail 20 1
mos cmfb_diode     n cmirror cmirror vss   vss   2  1
mos cmfb_mirror    n vbn     cmirror vss   vss   2  1

# ------------------------------------------------------------------------------
# DAC drivers
# ------------------------------------------------------------------------------

lappend lines "* dac drivers"
foreach side {p n} {
    for {set tap 1} {$tap <= $dac_taps} {incr tap} {
        mos dac_${side}${tap}_p p dac_${side}$tap d${side}$tap vrefp vrefp $dac_pmos_w $dac_l
        mos dac_${side}${tap}_n n dac_${side}$tap d${side}$tap vrefn vss   $dac_nmos_w $dac_l
    }
}

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

# Dummies sit on the output nets of the OTA groups in turn, NMOS and PMOS
# alternating, like the end fingers of the unit leaves.
lappend lines "* dummies"
set outputs {}
foreach {role in out wn wp length} $roles {
    lappend outputs $out
}
for {set k 0} {$k < $dummies} {incr k} {
    set side [expr {($k / 2) % 2 ? "n" : "p"}]
    set node [net [lindex $outputs [expr {($k / 4) % [llength $outputs]}]] $side]
    if {$k % 2} {
        mos dummy_$k p $node $node $node vbp 4 1
    } else {
        mos dummy_$k n $node $node $node vbn 4 1
    }
}

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------

# Every unit is its own kit device with r0 on the driven end, the same way
# round on both sides. A dummy has both ends and its substrate on vss.
lappend lines "* resistors"
resistor rdac_dummy_1 vss vss $tap_l
foreach side {p n} {
    for {set unit 1} {$unit <= $r1_units} {incr unit} {
        resistor r1_${side}_$unit in$side vg$side $tap_l
    }
    for {set tap 1} {$tap <= $dac_taps} {incr tap} {
        resistor rdac_${side}$tap dac_${side}$tap vg$side $tap_l
    }
}
resistor rdac_dummy_2 vss vss $tap_l

resistor rsense_dummy_1 vss vss $sense_l
foreach side {p n} {
    set node out$side
    for {set unit 1} {$unit <= $sense_units} {incr unit} {
        set next [expr {$unit == $sense_units ? "sense" : "sense_${side}_$unit"}]
        resistor rsense_${side}_$unit $node $next $sense_l
        set node $next
    }
}
resistor rsense_dummy_2 vss vss $sense_l

# ------------------------------------------------------------------------------
# MiM array
# ------------------------------------------------------------------------------

lappend lines "* mim array"
foreach side {p n} {
    for {set k 1} {$k <= $cap1_tiles} {incr k} {
        tile cap1_${side}_$k vg$side out$side
    }
}
for {set k 1} {$k <= $dummy_tiles} {incr k} {
    tile cap_dummy_$k vss vss
}

# ------------------------------------------------------------------------------
# Parasitic capacitors
# ------------------------------------------------------------------------------

# Three per transistor, 1 fF to 5 fF: drain to gate, drain to substrate and
# gate to the drain of the previous device. A pair that lands on one net moves
# its second end to vss, or to vdd when the net is vss.
lappend lines "* parasitics"
expr {srand($seed)}
set previous vss
set count 0
foreach device $devices {
    lassign $device drain gate source
    foreach pair [list [list $drain $gate] [list $drain vss] [list $gate $previous]] {
        lassign $pair first second
        if {$first eq $second} {
            set second [expr {$first eq "vss" ? "vdd" : "vss"}]
        }
        incr count
        lappend lines [format "c%-22s %-10s %-10s %.2ff" \
            par_$count $first $second [expr {1.0 + 4.0 * rand()}]]
    }
    set previous $drain
}

# ------------------------------------------------------------------------------
# Integrator file
# ------------------------------------------------------------------------------

set mos_count [llength $devices]
set resistors [llength [lsearch -all -regexp $lines " $segment_model l="]]
set tiles [expr {2 * $cap1_tiles + $dummy_tiles}]

set file [open [file join $option(-dir) integrator.spice] w]
puts $file "* timing_integrator: $mos_count transistors ($dummies dummies), $resistors $segment_model devices (tap l=$tap_l, sense l=$sense_l), $tiles MiM tiles, $count parasitic capacitors"

# The kit body resistor carries a behavioural voltage coefficient that costs
# far more per iteration than a transistor. This copy keeps its resistance at
# zero volts, with the corner parameters, and its two plate capacitors. The
# current-crowding term is the kit's own and vanishes from 0.69 um up.
if {$option(-resistor) eq "linear"} {
    puts $file [join [list \
        ".subckt timing_segment r0 r1 sub l=1 w=$res_width" \
        ".param weff = {w - 0.056 + 2 * sw_polycd}" \
        "+ wcurrent = {weff - 0.0672 * max(0.69 - w, 0)}" \
        "+ rhead = {188.2 / (wcurrent + 1.41) * sw_poly_head_res}" \
        "+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs * (l - 0.0592) / wcurrent}" \
        "rseg r0 r1 {2 * rhead + rbody}" \
        "xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w={weff} l={l + 2.08} m=0.5" \
        "xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w={weff} l={l + 2.08} m=0.5" \
        ".ends timing_segment"] \n]
}
puts $file ".subckt timing_integrator $ports"
puts $file [join $lines \n]
puts $file ".ends timing_integrator"
close $file

puts "transistors $mos_count dummies $dummies per_side $per_side resistors $resistors tiles $tiles parasitics $count"
