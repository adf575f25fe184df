# ------------------------------------------------------------------------------
# netlist.tcl : SPICE netlist lines with continuations joined
# ------------------------------------------------------------------------------

namespace eval netlist {}

# Lines of a netlist file, each continuation line joined to the line before.
# Raises an error when the file cannot be read.
proc netlist::lines {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set joined {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}
