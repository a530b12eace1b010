# xschem set-up of gadsize: project symbols, the active kit and its cell parameters
set gadsize_root [file dirname [file dirname [file normalize [info script]]]]
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $gadsize_root/xschem
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

lappend auto_path $gadsize_root
package require gadsize
if {![info exists gadsize_kit]} {
    set gadsize_kit sky130
}
gadsize::use_kit $gadsize_kit
if {[info exists gadsize_params]} {
    foreach {gadsize_cell gadsize_path} $gadsize_params {
        gadsize::load_params $gadsize_kit $gadsize_cell $gadsize_path
    }
} else {
    foreach gadsize_path [glob -nocomplain -directory $gadsize_root/params/$gadsize_kit *.tcl] {
        gadsize::load_params $gadsize_kit [file rootname [file tail $gadsize_path]] $gadsize_path
    }
}

set netlist_type spice
set spiceprefix 1
set top_is_subckt 1
set lvs_netlist 1
