# ------------------------------------------------------------------------------
# source.tcl : input noise source sized from the .noise integral
# ------------------------------------------------------------------------------

# A value of variance s^2 held for one clock T has a one-sided density of
# 2 s^2 T well below the clock rate, so a white density S over the band takes
# s = sqrt(S Fs / 2). S is the .noise integral over the band divided by its
# width.

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Band and clock
set band_low  20.0
set band_high 20e3
set clock_hz  4e6

if {[llength $argv] ni {1 2}} {
    fail "usage: tclsh source.tcl NOISE_LOG ?INCLUDE?"
}
lassign $argv log include

if {[catch {open $log} channel]} {
    fail "cannot read $log"
}
set text [read $channel]
close $channel

set found [regexp -all -inline -line {^total_uv\s*=\s*(.*?)\s*$} $text]
if {[llength $found] != 2} {
    fail "$log: expected one line of total_uv, found [expr {[llength $found] / 2}]"
}
set total_uv [lindex $found 1]
if {![string is double -strict $total_uv] || !($total_uv > 0) || $total_uv > 1e6} {
    fail "$log: total_uv is not a noise voltage: $total_uv"
}

# Sizing
set density  [expr {pow($total_uv * 1e-6, 2) / ($band_high - $band_low)}]
set variance [expr {$density * $clock_hz / 2}]
set sigma    [expr {sqrt($variance)}]

puts [format "source_density_nv = %.6g" [expr {1e9 * sqrt($density)}]]
puts [format "source_sigma_uv = %.6g" [expr {1e6 * $sigma}]]

if {$include ne ""} {
    if {[catch {open $include w} channel]} {
        fail "cannot write $include"
    }
    puts $channel "* Input noise source, written by benches/noise/source.tcl from $log"
    puts $channel [format ".param noise_sigma = %.8g" $sigma]
    puts $channel [format ".param noise_density = %.8g" $density]
    close $channel
}
