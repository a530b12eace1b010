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
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "gadsize: PDK_ROOT is not set, and kit $name needs its PDK there"
    }
    if {[namespace exists ::kit]} {
        namespace delete ::kit
    }
    if {[catch {uplevel #0 [list source $path]} message]} {
        catch {namespace delete ::kit}
        error "gadsize: kits/$name.tcl does not load: $message"
    }
    if {$::kit::name ne $name} {
        error "gadsize: kits/$name.tcl describes kit '$::kit::name'"
    }

    # the kit tables only join paths under PDK_ROOT, so a missing PDK would
    # otherwise surface later as an ngspice or Magic error
    set pdk $::kit::pdk
    if {![file isdirectory [file join $::env(PDK_ROOT) $pdk]]} {
        namespace delete ::kit
        error "gadsize: kit $name needs $pdk in PDK_ROOT ($::env(PDK_ROOT)), which has no such folder"
    }
    return $name
}

proc gadsize::number {value} {
    return [format %.6g $value]
}

# Tables of one kind ("corner" or "spec") in the kit's copy of the locked
# limits. Only those tables are read, and every one of their lines must be
# a key with a string, a number or a truth value.
proc gadsize::limit_tables {kit kind} {
    variable root
    use_kit $kit
    set path [file join $root $::kit::limits]
    if {![file exists $path]} {
        error "gadsize: the limits file $::kit::limits of $kit does not exist"
    }
    set tables {}
    set current ""
    set number 0
    fileutil::foreachLine line $path {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current ""
            if {$line eq "\[\[$kind\]\]"} {
                set current [expr {$kind eq "corner" ? {kind corner process tt res typ cap typ} : "kind $kind"}]
            }
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(?:"([^"]*)"|([-+0-9.eE]+|true|false))$} $line -> key text value]
                || ($value ne "" && ![string is double -strict $value] && ![string is boolean -strict $value])} {
            error "gadsize: $::kit::limits line $number is not a $kind entry: $line"
        }
        dict set current $key [expr {$value eq "" ? $text : $value}]
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return [lmap table $tables {dict remove $table kind}]
}

# The corners of the specification
proc gadsize::corners {kit} {
    set corners [limit_tables $kit corner]
    if {[llength $corners] == 0} {
        error "gadsize: $::kit::limits has no corners"
    }
    foreach corner $corners {
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} {
                error "gadsize: a corner of $::kit::limits has no $key"
            }
        }
    }
    return $corners
}

# limits of one row of the specification, as a dict with min and/or max
proc gadsize::limit {kit row} {
    foreach table [limit_tables $kit spec] {
        if {[dict get $table name] eq $row} {
            return [dict filter $table key min max]
        }
    }
    error "gadsize: $::kit::limits has no row '$row'"
}

proc gadsize::corner {kit name} {
    foreach corner [corners $kit] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "gadsize: $kit has no corner '$name'"
}
