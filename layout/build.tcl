# Builds build/layout/<kit>/gm_cell.mag and .gds; run by Magic with the kit's magicrc.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gadsize

set kit_name sky130
if {[info exists ::env(GADSIZE_KIT)]} {
    set kit_name $::env(GADSIZE_KIT)
}

if {[catch {
    gadsize::use_kit $kit_name
    gadsize::load_params $kit_name gm_cell
    source [file join $root layout gm_cell.tcl]
    lassign [gm_cell::build [file join $root build layout $kit_name]] width height
    puts [format "gm_cell: %.3f x %.3f um" $width $height]
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
