# tests of the planted faults' patches
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Lines of a patch that are neither its header nor unified diff. The header
# runs up to the first file line, and every later line must be a file,
# hunk, context, added or removed line.
proc stray_lines {text} {
    set stray {}
    set header 1
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "--- *" $line]} {
            set header 0
        }
        if {!$header && ![regexp {^(--- |\+\+\+ |@@ | |\+|-)} $line]} {
            lappend stray $line
        }
    }
    if {$header} {
        return [list "no file line"]
    }
    return $stray
}

foreach name {q_tuning_widened q_pair_widened} {
    set path [file join $root tests faults $name.patch]

    test faults-$name-form "$name.patch holds nothing but its header and unified diff" -body {
        stray_lines [fileutil::cat $path]
    } -result ""

    test faults-$name-applies "$name.patch applies to the committed parameters" -body {
        set copy [scratch faults-$name]
        file copy [file join $root params] $copy
        set here [pwd]
        cd $copy
        set status [catch {exec patch -p1 --dry-run -i $path 2>@1} output]
        cd $here
        expr {$status ? $output : ""}
    } -result ""
}

test faults-form-junk "a line of exec's exit message inside the diff is found" -body {
    set text [fileutil::cat [file join $root tests faults q_pair_widened.patch]]
    set lines [split $text \n]
    set at [lsearch -glob $lines "+++ *"]
    stray_lines [join [linsert $lines [expr {$at + 3}] "child process exited abnormally"] \n]
} -result {{child process exited abnormally}}

test faults-form-empty "a patch with no file line fails the form check" -body {
    stray_lines "Deliberate test bug: nothing\n"
} -result {{no file line}}
