package require Tcl 8.6
package require fileutil
package provide gadsize 0.1

namespace eval gadsize {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable params
    array set params {}
}

foreach part {params kit netlist bench lut size biquad cells support bias cm_loop} {
    source [file join [file dirname [info script]] $part.tcl]
}
