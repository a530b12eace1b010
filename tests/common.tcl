# shared set-up of the gadsize test files
set root [file dirname [file dirname [file normalize [info script]]]]
if {$root ni $auto_path} {
    lappend auto_path $root
}
package require gadsize
set cases [file join $root tests cases]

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
