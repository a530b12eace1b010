namespace eval gadsize {}

proc gadsize::kits {} {
    variable root
    set names {}
    foreach path [lsort [glob -nocomplain -directory [file join $root kits] *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}

# Sources kits/NAME.tcl into the namespace kit, replacing any kit loaded before.
proc gadsize::use_kit {name} {
    variable root
    set path [file join $root kits $name.tcl]
    if {![regexp {^[a-z0-9_]+$} $name] || ![file exists $path]} {
        error "gadsize: unknown kit '$name' (known: [join [kits] {, }])"
    }
    if {[namespace exists ::kit]} {
        namespace delete ::kit
    }
    uplevel #0 [list source $path]
    if {$::kit::name ne $name} {
        error "gadsize: kits/$name.tcl describes kit '$::kit::name'"
    }
    return $name
}

proc gadsize::number {value} {
    return [format %.6g $value]
}
