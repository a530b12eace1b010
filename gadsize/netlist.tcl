namespace eval gadsize {}

# Writes a list of {path text ...} all or none: every text goes to a
# partial file first, and the partial files are renamed only when all are
# written.
proc gadsize::write_together {files} {
    foreach {path text} $files {
        set file [open $path.partial w]
        puts -nonewline $file $text
        close $file
    }
    foreach {path text} $files {
        file rename -force $path.partial $path
    }
}

proc gadsize::write_atomic {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set file [open $partial w]
    puts -nonewline $file $text
    close $file
    file rename -force $partial $path
}

# Netlists one cell for one kit from the schematic that its parameter file
# names, as a subcircuit of the cell's name. The parameter file is read and
# checked here first, so that a bad one fails with its own message instead
# of leaving xschem to print an error into the netlist.
proc gadsize::netlist {kit cell outdir {params_path ""}} {
    variable root
    use_kit $kit
    set command "bin/gadsize netlist"
    if {$params_path eq ""} {
        set params_path [file join $root params $kit $cell.tcl]
    } else {
        append command " -params [relative $params_path]"
    }
    set loaded [load_params $kit $cell $params_path]
    set drawing [dict get $loaded schematic]
    set schematic [file join $root xschem $drawing.sch]
    if {![file exists $schematic]} {
        error "gadsize: no schematic xschem/$drawing.sch"
    }
    if {[auto_execok xschem] eq ""} {
        error "gadsize: xschem is not on PATH"
    }

    # xschem exits 1 without a netlist where HOME has no .xschem
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    set scratch [file join $outdir .xschem.$cell.[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set settings [list set gadsize_kit $kit]
    append settings "; " [list set gadsize_params [list $cell [file normalize $params_path]]]
    append settings "; " [list set gadsize_cell $cell]
    append settings "; set undo_type memory"
    try {
        set status [catch {
            exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
                --preinit $settings -o $scratch -N $cell.spice $schematic 2>@1
        } output options]
        if {$status} {
            error "gadsize: xschem failed on xschem/$drawing.sch: [exit_reason $options $output]"
        }
        set raw [file join $scratch $cell.spice]
        if {![file exists $raw]} {
            error "gadsize: xschem wrote no netlist for $cell ([last_line $output])"
        }
        set lines [split [string trimright [fileutil::cat $raw] \n] \n]
    } finally {
        file delete -force $scratch
    }

    set body [lrange $lines 1 end]
    set ports [lrange [lindex $body 0] 2 end]
    if {[lindex $body 0] ne ".subckt $drawing $ports" || [lindex $body end] ne ".ends"} {
        error "gadsize: xschem's netlist of $cell is not one subcircuit"
    }
    lset body 0 ".subckt $cell $ports"

    # xschem writes "?" for an attribute whose tcleval failed
    foreach line $body {
        if {[regexp -nocase {tcleval|error|\[|\?} $line]} {
            error "gadsize: xschem's netlist of $cell has an unevaluated line: $line"
        }
    }
    set header "* $cell for $kit: netlisted by xschem from xschem/$drawing.sch with $command $kit $cell, do not edit"
    write_atomic [file join $outdir $cell.spice] [join [linsert $body 0 $header] \n]\n
    switch -- [dict get $loaded variant] {
        bank {}
        cm_loop { write_loop_bench_params $kit $cell $outdir [relative $params_path] }
        default { write_bench_params $kit $cell $outdir [relative $params_path] }
    }
    return [file join $outdir $cell.spice]
}

# exit status of a failed exec and the last line it printed
proc gadsize::exit_reason {options output} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { set reason "exit status [lindex $code 2]" }
        CHILDKILLED { set reason "killed by [lindex $code 2]" }
        default { set reason [lindex [split [dict get $options -errorinfo] \n] 0] }
    }
    set last [last_line $output]
    if {$last ne ""} {
        append reason ", last line: $last"
    }
    return $reason
}

proc gadsize::last_line {text} {
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq "" || [string match "child process exited*" $line]} continue
        string trim $line
    }]
    return [lindex $lines end]
}

proc gadsize::relative {path} {
    variable root
    set path [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}
