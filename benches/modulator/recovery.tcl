# ------------------------------------------------------------------------------
# recovery.tcl : recovery of the loop after an overload
# ------------------------------------------------------------------------------

# states.txt holds a row a clock: time, bit, first state x1 and the input,
# both in full scales. The clocks before the overload set two bounds, the
# largest |x1| and the largest difference between the bit density and the
# input over a window. The loop has recovered at the first clock after the
# overload from which both stay inside their bounds to the end of the record.

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# Window, margin on the bounds, clocks skipped at the start and the limit.
# The largest |x1| of a thousand clocks of normal operation varies by about a
# quarter from one stretch to the next, so the margin is 1.5.
set window  32
set margin  1.5
set skipped 64
set limit   100

if {[llength $argv] != 3} {
    fail "usage: tclsh recovery.tcl STATES_FILE FIRST_OVERLOAD_CLOCK OVERLOAD_CLOCKS"
}
lassign $argv path first clocks
foreach value [list $first $clocks] {
    if {![string is integer -strict $value] || $value < 1} {
        fail "the overload must be given in whole clocks, not $value"
    }
}
set last [expr {$first + $clocks}]

# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------
if {[catch {open $path} channel]} {
    fail "cannot read $path"
}
set lines [split [read $channel] \n]
close $channel

set bits {}
set states {}
set inputs {}
set number 0
foreach line $lines {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    if {[catch {llength $line} fields] || $fields != 4} {
        fail "$path line $number: unparsed line '[string trim $line]'"
    }
    lassign $line time bit state input
    foreach value [list $time $bit $state $input] {
        if {![string is double -strict $value]} {
            fail "$path line $number: unparsed line '[string trim $line]'"
        }
    }
    if {abs(abs($bit) - 1.0) > 1e-6} {
        fail "$path line $number: $bit is not a bit of +1 or -1"
    }
    if {abs($state) > 10.0 || abs($input) > 10.0} {
        fail "$path line $number: a state or input beyond ten full scales"
    }
    lappend bits [expr {$bit > 0 ? 1.0 : -1.0}]
    lappend states $state
    lappend inputs $input
}
set count [llength $bits]
if {$first - $skipped < 2 * $window} {
    fail "the overload starts at clock $first, too early for a reference of [expr {2 * $window}] clocks after $skipped"
}
if {$count < $last + $limit + 2 * $window} {
    fail "$path holds $count clocks, fewer than the [expr {$last + $limit + 2 * $window}] the overload needs"
}

# ------------------------------------------------------------------------------
# Density error over a sliding window, ending at each clock
# ------------------------------------------------------------------------------
set errors {}
set sum 0.0
for {set clock 0} {$clock < $count} {incr clock} {
    set sum [expr {$sum + [lindex $bits $clock] - [lindex $inputs $clock]}]
    if {$clock >= $window} {
        set sum [expr {$sum - [lindex $bits $clock-$window] + [lindex $inputs $clock-$window]}]
    }
    lappend errors [expr {$clock >= $window - 1 ? abs($sum) / $window : 0.0}]
}

# ------------------------------------------------------------------------------
# Bounds from the clocks before the overload
# ------------------------------------------------------------------------------
set state_peak 0.0
set error_peak 0.0
for {set clock $skipped} {$clock < $first} {incr clock} {
    set state_peak [expr {max($state_peak, abs([lindex $states $clock]))}]
    if {$clock >= $skipped + $window} {
        set error_peak [expr {max($error_peak, [lindex $errors $clock])}]
    }
}
if {!($state_peak > 0) || !($error_peak > 0)} {
    fail "$path: the clocks before the overload hold no state or no density error"
}
set state_bound [expr {$margin * $state_peak}]
set error_bound [expr {$margin * $error_peak}]

# overload peak
set overload_peak 0.0
for {set clock $first} {$clock < $last} {incr clock} {
    set overload_peak [expr {max($overload_peak, abs([lindex $states $clock]))}]
}

# last clock outside each bound; the density window must lie after the overload
proc last_outside {values bound from count} {
    set outside [expr {$from - 1}]
    for {set clock $from} {$clock < $count} {incr clock} {
        if {[lindex $values $clock] > $bound} {
            set outside $clock
        }
    }
    return $outside
}
set magnitudes {}
foreach state $states {
    lappend magnitudes [expr {abs($state)}]
}
set state_clocks [expr {[last_outside $magnitudes $state_bound $last $count] + 1 - $last}]
set error_clocks [expr {[last_outside $errors $error_bound [expr {$last + $window - 1}] $count] + 1 - $last}]
if {$error_clocks < $window - 1} {
    set error_clocks [expr {$window - 1}]
}
set recovery [expr {max($state_clocks, $error_clocks)}]

puts [format "x1_reference_peak = %.4f" $state_peak]
puts [format "x1_overload_peak = %.4f" $overload_peak]
puts [format "density_reference_error = %.4f" $error_peak]
puts "x1_recovery_clocks = $state_clocks"
puts "density_recovery_clocks = $error_clocks"
puts "recovery_clocks = $recovery"
if {$recovery > $limit || $state_clocks >= $count - $last - $window} {
    fail "the loop has not recovered within $limit clocks of the overload's end ($recovery clocks)"
}
