# ------------------------------------------------------------------------------
# hand.tcl : noise shares of the integrator against the hand figures
# ------------------------------------------------------------------------------

# R1 and the DAC taps are referred to the input without gain, so the four
# resistors give sqrt(4 (4kTR) B): 8.07 uVrms for 49.10 kOhm at 300 K over
# 20 Hz to 20 kHz. The OTA enters with a noise gain of 1 + R1/Rdac = 2, so its
# share is twice the differential figure of ota_noise.

proc fail {message} {
    puts "FAIL hand: $message"
    exit 1
}

# Hand figures and tolerances
set resistor_uv    8.07
set resistor_temp  300.0
set resistor_tol   0.05
set ota_gain       2.0
set ota_tol        0.10

if {[llength $argv] != 4} {
    fail "usage: tclsh hand.tcl NOISE_LINES OTA_NOISE_LINES CORNER TEMP_C"
}
lassign $argv noise_file ota_file corner temp_c
if {![string is double -strict $temp_c]} {
    fail "temperature '$temp_c' is no number"
}

# figures of one bench at one corner, from its one line
proc figures {path bench corner names} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set lines [regexp -all -inline -line "^$bench $corner: .*$" [read $channel]]
    close $channel
    if {[llength $lines] != 1} {
        fail "$path: expected one line of $bench at $corner, found [llength $lines]"
    }
    set values {}
    foreach name $names {
        set found [regexp -all -inline "(?:: |, )$name=(\[^,\]*)" [lindex $lines 0]]
        if {[llength $found] != 2} {
            fail "$path: $name at $corner is missing or repeated"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || !($value > 0)} {
            fail "$path: $name at $corner is not a noise voltage: $value"
        }
        lappend values $value
    }
    return $values
}

lassign [figures $noise_file noise $corner {r1_uv tap_uv ota_uv}] r1 tap ota
lassign [figures $ota_file ota_noise $corner {diff_uv}] ota_diff

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set kelvin [expr {$temp_c + 273.15}]
set resistor_hand [expr {$resistor_uv * sqrt($kelvin / $resistor_temp)}]
set resistor_sim  [expr {sqrt($r1 * $r1 + $tap * $tap)}]
set ota_hand      [expr {$ota_gain * $ota_diff}]

set failed 0
foreach {what simulated hand tolerance} [list resistors $resistor_sim $resistor_hand $resistor_tol \
                                             ota $ota $ota_hand $ota_tol] {
    set error [expr {$simulated / $hand - 1}]
    set line [format "%s %.4g uV against %.4g uV by hand (%+.2f %%, limit %g %%)" \
                  $what $simulated $hand [expr {100 * $error}] [expr {100 * $tolerance}]]
    if {abs($error) > $tolerance} {
        puts "FAIL hand: $line"
        set failed 1
    } else {
        puts "ok hand: $line"
    }
}
if {$failed} {
    exit 1
}
puts "PASS hand: $corner"
