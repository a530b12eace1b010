#!/usr/bin/env tclsh
# Second review, case S1: output conductance of gm_cell when each pair drain
# is split between a straight and a crossed NMOS cascode

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require gadsize

gadsize::use_kit sky130
gadsize::load_params sky130 gm_cell
set file [open [file join $root netlist sky130 gm_cell.spice] r]
set lines [split [string trimright [read $file] \n] \n]
close $file

# The fraction a of each drain current goes to its straight output through a
# cascode of a times the width, the rest to the crossed output.
proc split_cascode {lines fraction} {
    set result {}
    foreach line $lines {
        if {![regexp {^(XMC[12]) (\S+) (\S+) (\S+) (\S+) (\S+) L=(\S+) W=(\S+) nf=(\S+)$} \
                $line -> name drain gate source body model l w nf]} {
            lappend result $line
            continue
        }
        set crossed [expr {$drain eq "outn" ? "outp" : "outn"}]
        foreach {suffix output share} [list s $drain $fraction c $crossed [expr {1.0 - $fraction}]] {
            if {$share > 0} {
                lappend result [format "%s%s %s %s %s %s %s L=%s W=%s nf=1" $name $suffix \
                    $output $gate $source $body $model $l [gadsize::number [expr {$w * $share}]]]
            }
        }
    }
    return $result
}

set out [file join $root build studies split_cascode]
foreach fraction {1.0 0.75 0.5} {
    set folder [file join $out a$fraction]
    file mkdir $folder
    gadsize::write_atomic [file join $folder gm_cell.spice] [join [split_cascode $lines $fraction] \n]\n
    file copy -force [file join $root netlist sky130 gm_cell_bench.spice] $folder
    set figures [gadsize::bench sky130 gm_cell gm {gm_us gout_us} netlist $folder \
        rundir [file join $folder run]]
    puts [format "a = %.2f   gm_us = %7.2f   gout_us = %.3f" $fraction \
        [dict get $figures gm_us] [dict get $figures gout_us]]
}
