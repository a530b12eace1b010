# Builds build/layout/<kit>/gm_cell.mag and .gds; run by Magic with the kit's magicrc.
# GADSIZE_PARAMS and GADSIZE_OUT name another parameter file and output folder.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gadsize

set kit_name sky130
if {[info exists ::env(GADSIZE_KIT)]} {
    set kit_name $::env(GADSIZE_KIT)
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
    gadsize::load_params $kit_name gm_cell $params_path
    source [file join $root layout gm_cell.tcl]
    lassign [gm_cell::build $directory] width height
    kit::magic_finish [file join $directory gm_cell.gds]
    puts [format "gm_cell: %.3f x %.3f um" $width $height]
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
