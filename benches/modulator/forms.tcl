# ------------------------------------------------------------------------------
# forms.tcl : full form against short form above 732 Hz
# ------------------------------------------------------------------------------

# Both run folders come from benches/modulator/run.sh at one corner, the
# short form with the white source and the full form with the shaped one.
# The short form spreads the in-band integral of the .noise curve evenly over
# the band, so above 732 Hz it carries the flicker power that the shaped
# source puts below. The expected offset is that ratio of the two sources'
# densities above 732 Hz. The tolerance is three standard deviations of the
# difference of the two noise sums, from the scatter that spectrum.py prints
# for each record.

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Split, band edge, clock and the width of the tolerance
set split     732.0
set band_high 20e3
set clock     250e-9
set sigmas    3.0

if {[llength $argv] != 2} {
    fail "usage: tclsh forms.tcl SHORT_RUN_FOLDER FULL_RUN_FOLDER"
}
lassign $argv short full

# one "name = number" line of a file, exactly once
proc figure {path name {pattern {^%s\s*=\s*(.*?)\s*$}}} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line [format $pattern $name] $text]
    if {[llength $found] != 2} {
        fail "$path: expected one value of $name, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        fail "$path: $name is not a number: '$value'"
    }
    return $value
}
set parameter {^\.param\s+%s\s*=\s*(\S+)\s*$}

# ------------------------------------------------------------------------------
# Measured noise above the split
# ------------------------------------------------------------------------------
foreach form {short full} {
    set log [file join [set $form] command.log]
    set noise($form) [figure $log noise_above_dbfs]
    set sigma($form) [figure $log noise_above_sigma]
    if {!($sigma($form) > 0) || $sigma($form) > 1} {
        fail "$log: noise_above_sigma is not a relative scatter: $sigma($form)"
    }
}
if {[catch {open [file join $short run.inc]} channel] == 0} {
    set text [read $channel]
    close $channel
    if {[regexp -line {^\.param\s+noise_exponent\s} $text]} {
        fail "$short holds a shaped source, not the short form's white one"
    }
}

# ------------------------------------------------------------------------------
# Expected offset from the two sources
# ------------------------------------------------------------------------------
set inc [file join $full run.inc]
set white_rms   [figure $inc noise_sigma $parameter]
set flicker_rms [figure $inc noise_flicker $parameter]
set exponent    [figure $inc noise_exponent $parameter]
set short_density [figure [file join $short run.inc] noise_density $parameter]
if {!($exponent > 0) || $exponent >= 2 || !($white_rms > 0) || !($flicker_rms > 0) || !($short_density > 0)} {
    fail "the sources are not a white and a 1/f part"
}

set white   [expr {2.0 * $white_rms * $white_rms * $clock}]
set flicker [expr {2.0 * $clock * $flicker_rms * $flicker_rms / pow(2.0 * acos(-1.0) * $clock, $exponent)}]
if {abs($exponent - 1.0) < 1e-9} {
    set flicker_power [expr {$flicker * log($band_high / $split)}]
} else {
    set flicker_power [expr {$flicker * (pow($band_high, 1.0 - $exponent) - pow($split, 1.0 - $exponent))
                             / (1.0 - $exponent)}]
}
set full_density [expr {$white + $flicker_power / ($band_high - $split)}]
set expected  [expr {10.0 * log10($short_density / $full_density)}]
set measured  [expr {$noise(short) - $noise(full)}]
set tolerance [expr {10.0 * log10(1.0 + $sigmas * sqrt($sigma(short) ** 2 + $sigma(full) ** 2))}]

puts [format "short_noise_above_dbfs = %.3f" $noise(short)]
puts [format "full_noise_above_dbfs = %.3f" $noise(full)]
puts [format "expected_offset_db = %.3f" $expected]
puts [format "measured_offset_db = %.3f" $measured]
puts [format "offset_tolerance_db = %.3f" $tolerance]
if {abs($measured - $expected) > $tolerance} {
    fail [format "the forms differ by %.3f dB above %g Hz, %.3f dB from the expected %.3f dB, beyond %.3f dB" \
        $measured $split [expr {$measured - $expected}] $expected $tolerance]
}
puts [format "the forms agree above %g Hz within %.3f dB" $split $tolerance]
