#!/usr/bin/env tclsh
# Writes the planted faults that widen Gmq as patches of the committed
# parameter files: tclsh tests/faults/widen.tcl

package require fileutil
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set pair_roles {pair segf seg0 seg1 seg2 seg3 seg4}

# the parameter text with the widths of some transistors scaled
proc widen {text factor roles} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "set devices \{" $line]} {
            set inside 1
        } elseif {$inside && [string match "\}" $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(\s+)(\S+)(\s+)\{(.*)\}$} $line -> indent role gap fields]} {
            if {[dict get $fields type] in {nmos pmos} && ($roles eq "" || $role in $roles)} {
                dict set fields w [format %g [expr {[dict get $fields w] * $factor}]]
                set line "$indent$role$gap\{$fields\}"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc patch {name header factor roles} {
    set text "[join $header \n]\n\n"
    foreach kit {sky130 sg13g2} {
        foreach cell {gm_unit gmq_tune} {
            set path params/$kit/$cell.tcl
            set before [fileutil::cat [file join $::root $path]]
            set scratch [fileutil::tempfile]
            fileutil::writeFile $scratch [widen $before $factor $roles]
            catch {exec diff -u --label a/$path --label b/$path [file join $::root $path] $scratch} difference
            file delete $scratch
            if {![string match "--- a/*" $difference]} {
                error "widen: no difference for $path: $difference"
            }
            append text [string trimright $difference \n] \n
        }
    }
    fileutil::writeFile [file join $::root tests faults $name] $text
}

patch q_tuning_widened.patch {
    "Deliberate test bug: the Q-tuning transconductor widened."
    "Every transistor of the cells that Gmq is drawn from (gm_unit, whose two"
    "instances are the fixed part of Gmq and whose three make Gmh, and"
    "gmq_tune) is twice as wide; lengths and resistors are unchanged."
    "Written by tests/faults/widen.tcl from the committed parameters."
} 2 {}

patch q_pair_widened.patch {
    "Deliberate test bug: the pair of the Q-tuning transconductor widened."
    "The pair devices of gm_unit and the pair segments of gmq_tune are four"
    "times as wide; every other device, the lengths and the resistors are"
    "unchanged."
    "Written by tests/faults/widen.tcl from the committed parameters."
} 4 $pair_roles
