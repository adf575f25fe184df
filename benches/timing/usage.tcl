# ------------------------------------------------------------------------------
# usage.tcl : reads the run figures from a timing log
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "usage.tcl: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh usage.tcl LOG"
}
set path [lindex $argv 0]
if {![file isfile $path]} {
    fail "no log $path"
}
set handle [open $path r]
set text [read $handle]
close $handle

# ------------------------------------------------------------------------------
# Fields
# ------------------------------------------------------------------------------

# name in the output, pattern with one captured number
set fields {
    iterations  {^Transient iterations = (\S+)$}
    points      {^Transient timepoints = (\S+)$}
    accepted    {^Accepted timepoints = (\S+)$}
    rejected    {^Rejected timepoints = (\S+)$}
    analysis_s  {^Transient analysis time = (\S+)$}
    load_s      {^Transient load time = (\S+)$}
    equations   {^Circuit Equations = (\S+)$}
    final_time  {^final_time (\S+) stop_time \S+$}
    stop_time   {^final_time \S+ stop_time (\S+)$}
    max_step    {^max_step (\S+) offset \S+$}
    offset      {^max_step \S+ offset (\S+)$}
    supply_ua   {^supply_ua\s+=\s+(\S+)\s}
    vrefp_ua    {^vrefp_ua\s+=\s+(\S+)\s}
    diff_max    {^diff_max\s+=\s+(\S+)\s}
    diff_min    {^diff_min\s+=\s+(\S+)\s}
    common_max  {^common_max\s+=\s+(\S+)\s}
    common_min  {^common_min\s+=\s+(\S+)\s}
    vbn_mean    {^vbn_mean\s+=\s+(\S+)\s}
    vbp_mean    {^vbp_mean\s+=\s+(\S+)\s}
}

foreach phrase {{Timestep too small} {simulation(s) aborted} {simulation interrupted}} {
    if {[string first $phrase $text] >= 0} {
        fail "$path: the transient did not finish ($phrase)"
    }
}

set lines [split $text \n]
foreach {name pattern} $fields {
    set found [lsearch -all -inline -regexp $lines $pattern]
    if {[llength $found] != 1} {
        fail "$path: expected one line for $name, found [llength $found]"
    }
    regexp $pattern [lindex $found 0] -> value
    if {![string is double -strict $value]} {
        fail "$path: $name is not a number ($value)"
    }
    set figure($name) $value
}

# ------------------------------------------------------------------------------
# Consistency
# ------------------------------------------------------------------------------

foreach name {iterations points accepted rejected equations} {
    if {![string is entier -strict $figure($name)] || $figure($name) < 0} {
        fail "$path: $name is not a count ($figure($name))"
    }
}
if {$figure(accepted) + $figure(rejected) != $figure(points)} {
    fail "$path: $figure(accepted) accepted and $figure(rejected) rejected points do not add up to $figure(points)"
}
if {$figure(accepted) == 0 || $figure(iterations) == 0 || $figure(analysis_s) <= 0} {
    fail "$path: no transient work was recorded"
}
if {$figure(stop_time) <= 0} {
    fail "$path: stop time $figure(stop_time) is not positive"
}

# The last point must be the stop time, within ngspice's own rounding
if {abs($figure(final_time) - $figure(stop_time)) > 1e-6 * $figure(stop_time)} {
    fail "$path: the transient ended at $figure(final_time), not at $figure(stop_time)"
}

foreach {name pattern} $fields {
    puts "$name $figure($name)"
}
