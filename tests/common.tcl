# shared set-up of the gadsize test files
set root [file dirname [file dirname [file normalize [info script]]]]
if {$root ni $auto_path} {
    lappend auto_path $root
}
package require gadsize
set cases [file join $root tests cases]

# tcltest for a test file run on its own, which then ends with cleanupTests;
# tests/all.tcl imports tcltest itself
if {[info commands ::test] eq ""} {
    package require tcltest
    namespace import tcltest::*
    set standalone 1
}

proc scratch {name} {
    set path [file join $::root build tests-work $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Empty where value lies within a relative band of reference, else a line
# that gives both
proc within_band {value reference band what} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number] || $number != $number} {
            error "$what: '$number' is not a number"
        }
    }
    set error [expr {abs($value / $reference - 1.0)}]
    if {$error > $band} {
        return [format "%s %.4g is %.1f %% from %.4g" $what $value [expr {100 * $error}] $reference]
    }
    return ""
}
