namespace eval gadsize {}

# Runs bench/BENCH.sp on the schematic netlist of a cell at one corner of
# the specification and returns its figures as a dict. Every expected figure
# must be printed once as "name = number"; a missing, repeated or unreadable
# figure is an error.
proc gadsize::bench {kit cell bench figures args} {
    variable root
    set options [dict merge {corner tt netlist "" rundir ""} $args]
    set corner [corner $kit [dict get $options corner]]
    use_kit $kit
    set netlist [dict get $options netlist]
    if {$netlist eq ""} {
        set netlist [file join $root netlist $kit]
    }
    set rundir [dict get $options rundir]
    if {$rundir eq ""} {
        set rundir [file join $root build bench $kit $cell.$bench.[dict get $corner name]]
    }
    set deck [file join $root bench $bench.sp]
    foreach path [list $deck [file join $netlist $cell.spice] [file join $netlist ${cell}_bench.spice]] {
        if {![file exists $path]} {
            error "gadsize: $path does not exist"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "gadsize: ngspice is not on PATH"
    }

    file delete -force $rundir
    file mkdir $rundir
    set file [open $deck r]
    set lines [split [read $file] \n]
    close $file
    set header [kit::spice_models [dict get $corner process] [dict get $corner res]]
    lappend header ".param vdd=[number [dict get $corner vdd]]" ".temp [number [dict get $corner temp]]"
    foreach name [list $cell.spice ${cell}_bench.spice] {
        lappend header ".include [file normalize [file join $netlist $name]]"
    }
    write_atomic [file join $rundir run.sp] [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    write_atomic [file join $rundir .spiceinit] "[string trim $::kit::spiceinit]\nset num_threads=1\n"

    set here [pwd]
    cd $rundir
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    write_atomic [file join $rundir run.out] $output
    if {$status} {
        error "gadsize: ngspice failed on $bench for $cell (see [file join $rundir run.out])"
    }
    return [parse_figures $output $figures "$bench for $cell"]
}

proc gadsize::parse_figures {output figures what} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $figures} {
            continue
        }
        if {[dict exists $found $name]} {
            error "gadsize: $what printed $name twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
                [string match -nocase *inf* $value]} {
            error "gadsize: $what printed $name = '$value', not a number"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "gadsize: $what printed no $name"
        }
    }
    return $found
}

# .param lines of the cell bench, named after the cell, and the replica of
# the pair that sets the bench's common mode
proc gadsize::write_bench_params {kit cell outdir source} {
    variable params
    set values {}
    dict for {key value} [dict get $params($cell) bench] {
        lappend values ${cell}_$key=[number $value]
    }
    set header "* $cell bench bias for $kit: written by bin/gadsize netlist $kit $cell from $source, do not edit"
    set replica [list ".subckt ${cell}_replica d g s b" "XM1 d g s b [kit::line $cell pair]" ".ends"]
    set text "$header\n.param [join $values { }]\n[join $replica \n]\n"
    write_atomic [file join $outdir ${cell}_bench.spice] $text
}
