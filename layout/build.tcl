# Builds build/layout/<kit>/<cell>.mag and .gds; run by Magic with the kit's magicrc.
# GADSIZE_CELL names the cell (gm_cell by default), and GADSIZE_PARAMS and
# GADSIZE_OUT another parameter file and output folder. The generator is the
# one of the schematic that the parameter file names.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gadsize

set kit_name sky130
if {[info exists ::env(GADSIZE_KIT)]} {
    set kit_name $::env(GADSIZE_KIT)
}
set cell gm_cell
if {[info exists ::env(GADSIZE_CELL)]} {
    set cell $::env(GADSIZE_CELL)
}
set params_path ""
if {[info exists ::env(GADSIZE_PARAMS)]} {
    set params_path [file normalize $::env(GADSIZE_PARAMS)]
}
set directory [file join $root build layout $kit_name]
if {[info exists ::env(GADSIZE_OUT)]} {
    set directory [file normalize $::env(GADSIZE_OUT)]
}

if {[catch {
    gadsize::use_kit $kit_name
    source [file join $root layout $kit_name.tcl]
    set loaded [gadsize::load_params $kit_name $cell $params_path]
    set schematic [dict get $loaded schematic]
    source [file join $root layout $schematic.tcl]
    lassign [${schematic}::build $directory $cell] width height
    set types [lmap device [dict values [dict get $loaded devices]] {dict get $device type}]
    kit::magic_finish [file join $directory $cell.gds] [expr {"rpoly" in $types}]
    puts [format "%s: %.3f x %.3f um" $cell $width $height]
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
