# Extracts the built gm_cell flat with coupling and checks that the wiring
# of the pair's drains is balanced; run by Magic with the kit's magicrc.
# GADSIZE_KIT and GADSIZE_OUT name the kit and the layout's folder.

set root [file dirname [file dirname [file normalize [info script]]]]
package require fileutil
source [file join $root layout balance.tcl]

set kit_name sky130
if {[info exists ::env(GADSIZE_KIT)]} {
    set kit_name $::env(GADSIZE_KIT)
}
set directory [file join $root build layout $kit_name]
if {[info exists ::env(GADSIZE_OUT)]} {
    set directory [file normalize $::env(GADSIZE_OUT)]
}

set status 0
if {[catch {
    set gds [file join $directory gm_cell.gds]
    if {![file exists $gds]} {
        error "wiring: no layout at $gds"
    }
    set work [file join $directory wiring]
    file delete -force $work
    file mkdir $work
    cd $work

    drc off
    gds read $gds
    if {[cellname list exists gm_cell] eq 0} {
        error "wiring: $gds holds no cell gm_cell"
    }
    load gm_cell
    select top cell
    flatten gm_cell_flat
    load gm_cell_flat
    extract do local
    extract do coupling
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -o gm_cell_flat.spice
    set deck [file join $work gm_cell_flat.spice]
    if {![file exists $deck]} {
        error "wiring: the extraction wrote no $deck"
    }
    set text [fileutil::cat $deck]

    set nets [concat {*}$balance::pairs]
    lassign [balance::compare [balance::totals $text $nets]] lines failures
    puts "wiring capacitance of gm_cell on $kit_name"
    foreach line $lines {
        puts $line
    }
    if {[llength $failures] > 0} {
        error "wiring: [join $failures {; }]"
    }
    puts "wiring: balanced"
} message]} {
    puts stderr $message
    set status 1
}
if {$status} {
    exit 1
}
quit -noprompt
