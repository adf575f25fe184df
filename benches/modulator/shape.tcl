# ------------------------------------------------------------------------------
# shape.tcl : trnoise source fitted to the .noise density
# ------------------------------------------------------------------------------

# The density S(f) = W + K / f^a is fitted to the .noise curve of the band by
# least squares on the relative error, so that every decade weighs the same,
# W and K solved for each exponent a of a grid. trnoise(NA T a NAMP) steps
# NA once a clock T and interpolates between samples, which gives a one-sided
# density of 2 NA^2 T well below the clock. Its 1/f part is Kasdin's sequence
# driven by white samples of rms NAMP, of density 2 T NAMP^2 / (2 pi f T)^a
# well below the clock (NAMP^2 / (pi f) for a = 1).

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Band, clock and the fit's tolerance at the check frequencies
set band_low   20.0
set band_high  20e3
set clock      250e-9
set checks     {100.0 1e3 10e3}
set tolerance  1.0
set least_rows 20
set exponents  {}
for {set step 30} {$step <= 170} {incr step} {
    lappend exponents [expr {$step / 100.0}]
}

if {[llength $argv] ni {1 2}} {
    fail "usage: tclsh shape.tcl DENSITY_TABLE ?INCLUDE?"
}
lassign $argv table include

# ------------------------------------------------------------------------------
# Density table
# ------------------------------------------------------------------------------
if {[catch {open $table} channel]} {
    fail "cannot read $table"
}
set lines [split [read $channel] \n]
close $channel

set frequencies {}
set densities {}
set number 0
foreach line $lines {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 2} {
        fail "$table line $number: unparsed line '[string trim $line]'"
    }
    lassign $line frequency density
    if {![string is double -strict $frequency] || ![string is double -strict $density]
            || !($frequency > 0) || !($density > 0) || $density > 1e-3} {
        fail "$table line $number: not a frequency and a noise density: '[string trim $line]'"
    }
    if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
        fail "$table line $number: frequency $frequency does not rise"
    }
    lappend frequencies $frequency
    lappend densities $density
}
if {[llength $frequencies] < $least_rows} {
    fail "$table holds [llength $frequencies] rows, fewer than $least_rows"
}
if {[lindex $frequencies 0] > $band_low * 1.001 || [lindex $frequencies end] < $band_high * 0.999} {
    fail "$table spans [lindex $frequencies 0] Hz to [lindex $frequencies end] Hz, not the band"
}

# ------------------------------------------------------------------------------
# Fit of W + K / f^a
# ------------------------------------------------------------------------------
# The table holds the density in V/sqrt(Hz), as .noise prints it.
proc fit {exponent} {
    global frequencies densities
    set saa 0.0; set sab 0.0; set sbb 0.0; set sa 0.0; set sb 0.0
    foreach frequency $frequencies density $densities {
        set power [expr {$density * $density}]
        set a [expr {1.0 / $power}]
        set b [expr {1.0 / (pow($frequency, $exponent) * $power)}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sa  [expr {$sa + $a}]
        set sb  [expr {$sb + $b}]
    }
    set determinant [expr {$saa * $sbb - $sab * $sab}]
    if {!($determinant > 0)} {
        return {}
    }
    set white   [expr {($sa * $sbb - $sb * $sab) / $determinant}]
    set flicker [expr {($saa * $sb - $sab * $sa) / $determinant}]
    set residual 0.0
    foreach frequency $frequencies density $densities {
        set error [expr {($white + $flicker / pow($frequency, $exponent)) / ($density * $density) - 1.0}]
        set residual [expr {$residual + $error * $error}]
    }
    return [list $white $flicker $residual]
}

set best {}
foreach candidate $exponents {
    set result [fit $candidate]
    if {[llength $result] && [lindex $result 0] > 0 && [lindex $result 1] > 0
            && ($best eq "" || [lindex $result 2] < [lindex $best 3])} {
        set best [list $candidate {*}$result]
    }
}
if {$best eq ""} {
    fail "$table: no exponent from [lindex $exponents 0] to [lindex $exponents end] gives a white and a 1/f part"
}
lassign $best exponent white flicker

# density of the table at a frequency, linear in log frequency
proc table_density {frequency} {
    global frequencies densities
    set index 0
    while {[lindex $frequencies [expr {$index + 1}]] < $frequency} {
        incr index
    }
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies [expr {$index + 1}]]
    set d0 [lindex $densities $index]
    set d1 [lindex $densities [expr {$index + 1}]]
    set weight [expr {log($frequency / $f0) / log($f1 / $f0)}]
    return [expr {$d0 * pow($d1 / $d0, $weight)}]
}

puts [format "white_nv = %.6g" [expr {1e9 * sqrt($white)}]]
puts [format "flicker_exponent = %.2f" $exponent]
puts [format "corner_hz = %.6g" [expr {pow($flicker / $white, 1.0 / $exponent)}]]
set worst 0.0
foreach frequency $checks {
    set fitted [expr {10.0 * log10($white + $flicker / pow($frequency, $exponent))}]
    set curve  [expr {20.0 * log10([table_density $frequency])}]
    set error  [expr {$fitted - $curve}]
    puts [format "fit_error_%s_db = %.4f" [string map {1e3 1k 10e3 10k 100.0 100} $frequency] $error]
    if {abs($error) > abs($worst)} {
        set worst $error
    }
}

# in-band integrals, the curve's by the trapezoid rule in log frequency
set curve_power 0.0
set previous_f ""
foreach frequency $frequencies density $densities {
    if {$previous_f ne ""} {
        set step [expr {log($frequency / $previous_f)}]
        set curve_power [expr {$curve_power + $step / 2.0 * ($previous_f * $previous_p + $frequency * $density * $density)}]
    }
    set previous_f $frequency
    set previous_p [expr {$density * $density}]
}
if {abs($exponent - 1.0) < 1e-9} {
    set flicker_power [expr {$flicker * log($band_high / $band_low)}]
} else {
    set flicker_power [expr {$flicker * (pow($band_high, 1.0 - $exponent) - pow($band_low, 1.0 - $exponent))
                             / (1.0 - $exponent)}]
}
set fit_power [expr {$white * ($band_high - $band_low) + $flicker_power}]
puts [format "curve_uv = %.6g" [expr {1e6 * sqrt($curve_power)}]]
puts [format "fit_uv = %.6g" [expr {1e6 * sqrt($fit_power)}]]
if {abs($worst) > $tolerance} {
    fail [format "the fit is %.3f dB off the .noise curve, more than %.1f dB" $worst $tolerance]
}

# ------------------------------------------------------------------------------
# trnoise source
# ------------------------------------------------------------------------------
set white_rms   [expr {sqrt($white / (2.0 * $clock))}]
set flicker_rms [expr {sqrt($flicker * pow(2.0 * acos(-1.0) * $clock, $exponent) / (2.0 * $clock))}]
puts [format "source_sigma_uv = %.6g" [expr {1e6 * $white_rms}]]
puts [format "source_flicker_uv = %.6g" [expr {1e6 * $flicker_rms}]]
if {$include ne ""} {
    if {[catch {open $include w} channel]} {
        fail "cannot write $include"
    }
    puts $channel "* Shaped input noise source, written by benches/modulator/shape.tcl from $table"
    puts $channel [format ".param noise_sigma = %.8g" $white_rms]
    puts $channel [format ".param noise_flicker = %.8g" $flicker_rms]
    puts $channel [format ".param noise_exponent = %.2f" $exponent]
    puts $channel [format ".param noise_density = %.8g" [expr {$fit_power / ($band_high - $band_low)}]]
    close $channel
}
