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

# Unified diff of two files. Read from a pipe, because exec appends its
# own exit message to the output when diff exits 1 on a difference.
proc difference {path before after} {
    set channel [open |[list diff -u --label a/$path --label b/$path $before $after 2>@1] r]
    set text [read $channel]
    if {![catch {close $channel} message options]} {
        error "widen: no difference for $path"
    }
    lassign [dict get $options -errorcode] class pid status
    if {$class ne "CHILDSTATUS" || $status != 1 || ![string match "--- a/*" $text]} {
        error "widen: diff failed on $path (exit $status): [string trim $text]"
    }
    return $text
}

proc patch {name header factor roles} {
    set text "[join $header \n]\n\n"
    foreach kit {sky130 sg13g2} {
        foreach cell {gm_unit gmq_tune} {
            set path params/$kit/$cell.tcl
            set before [fileutil::cat [file join $::root $path]]
            set scratch [fileutil::tempfile]
            fileutil::writeFile $scratch [widen $before $factor $roles]
            append text [difference $path [file join $::root $path] $scratch]
            file delete $scratch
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
