namespace eval gadsize {}

# Runs bench/BENCH.sp (or the deck given) on the schematic netlists of one
# cell or a list of cells at one corner of the specification and returns its
# figures as a dict. Every expected figure must be printed once as
# "name = number"; a missing, repeated or unreadable figure is an error.
# With the option deck_cell, a bench written for that cell runs on the
# first cell instead, every name of deck_cell in its text taken for the
# cell's.
proc gadsize::bench {kit cells bench figures args} {
    variable root
    variable params
    set cell [lindex $cells 0]
    set options [dict merge {corner tt netlist "" rundir "" deck "" deck_cell ""} $args]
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
    set deck [dict get $options deck]
    if {$deck eq ""} {
        set deck [file join $root bench $bench.sp]
    }
    set includes {}
    foreach name $cells {
        lappend includes [file join $netlist $name.spice]
        if {[info exists params($name)] && [dict get $params($name) variant] eq "bank"} {
            continue
        }
        lappend includes [file join $netlist ${name}_bench.spice]
    }
    foreach path [list $deck {*}$includes] {
        if {![file exists $path]} {
            error "gadsize: $path does not exist"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "gadsize: ngspice is not on PATH"
    }

    file delete -force $rundir
    file mkdir $rundir
    set text [fileutil::cat $deck]
    if {[dict get $options deck_cell] ne ""} {
        set text [string map [list [dict get $options deck_cell] $cell] $text]
    }
    set lines [split $text \n]
    set header [kit::spice_models [dict get $corner process] [dict get $corner res]]
    lappend header ".param vdd=[number [dict get $corner vdd]]" ".temp [number [dict get $corner temp]]"
    foreach path $includes {
        lappend header ".include [file normalize $path]"
    }
    write_atomic [file join $rundir run.sp] [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    write_atomic [file join $rundir .spiceinit] "[string trim $::kit::spiceinit]\nset num_threads=1\n"

    set here [pwd]
    cd $rundir
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    write_atomic [file join $rundir run.out] $output
    if {$status} {
        error "gadsize: ngspice failed on $bench for [join $cells { and }] (see [file join $rundir run.out])"
    }
    return [parse_figures $output $figures "$bench for [join $cells { and }]"]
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

# The cell bench's include: its .param lines, the bias replicas (pair, tail,
# and the fingers of load and PMOS cascode that set vcp), the resistor, and
# probes. A probe is a device like one of the cell's, driven through
# voltage-controlled sources with copies of that device's terminal
# voltages, so that its operating point (VDSAT, gm) can be read on an
# extracted netlist whose own devices are renumbered. The control block
# gives the benches the kit's names of those operating-point vectors, and
# bench/gm_cell_bias.spice follows with the benches' bias, its names
# prefixed with the cell's.
proc gadsize::write_bench_params {kit cell outdir source} {
    variable params
    variable root
    set design $params($cell)
    if {[dict get $design variant] in {bias cm_ref cm_ref_below}} {
        return [gadsize::bias::write_bench $kit $cell $outdir $source]
    }
    set bias [dict get $design bench]
    set devices [dict get $design devices]
    set load [dict get $devices load]

    # a tuned cell's pair is all its segments at once
    set variant [dict get $design variant]
    if {$variant in {tuned tuned_folded}} {
        set fingers [tcl::mathop::+ {*}[lmap role {segf seg0 seg1 seg2 seg3 seg4} {
            dict get $devices $role nf}]]
        dict set devices pair [dict replace [dict get $devices seg0] nf $fingers]
    }
    foreach key {allowance vcn_offset replica_load replica_cascode iside itail iload} {
        if {![dict exists $bias $key]} {
            error "gadsize: the bench entry of $source has no '$key'"
        }
    }
    set values {}
    dict for {key value} $bias {
        lappend values ${cell}_$key=[number $value]
    }
    lappend values ${cell}_ireplica=[number [expr {[dict get $bias iload] * \
        [dict get $bias replica_load] / [dict get $load nf]}]]

    set lines [list "* $cell bench bias for $kit: written by bin/gadsize netlist $kit $cell from $source, do not edit" \
        ".param [join $values { }]"]
    set replicas [list pair [dict get $devices pair] tail [dict get $devices tail] \
        replica_load [dict replace $load nf [dict get $bias replica_load]] \
        replica_cascode [dict replace [dict get $devices pcascode] nf [dict get $bias replica_cascode]]]
    foreach {name device} $replicas {
        lappend lines ".subckt ${cell}_$name d g s b" "XM1 d g s b [kit::device_line $device]" ".ends"
    }
    lappend lines ".subckt ${cell}_resistor p m" "XR1 p m 0 [kit::device_line [dict get $devices rs]]" ".ends"

    # probes
    set drain [expr {$variant in {folded tuned_folded} ? "p" : "d"}]
    lappend lines ".subckt ${cell}_pair_probe g s d p" \
        "Eg gate 0 g 0 1" "Es source 0 s 0 1" "Ed copy 0 $drain 0 1" "Vcurrent copy drain 0" \
        "XM1 drain gate source 0 [kit::device_line [dict get $devices pair]]" ".ends"
    lappend lines ".subckt ${cell}_load_probe g s d" \
        "Eg gate 0 g 0 1" "Es source 0 s 0 1" "Ed drain 0 d 0 1" \
        "XM1 drain gate source source [kit::device_line $load]" ".ends"
    lappend lines ".subckt ${cell}_pcascode_probe g s d b" \
        "Eg gate 0 g 0 1" "Es source 0 s 0 1" "Ed drain 0 d 0 1" "Eb bulk 0 b 0 1" \
        "XM1 drain gate source bulk [kit::device_line [dict get $devices pcascode]]" ".ends"

    # operating-point vectors of a probe X<name>: head, name, tail
    lappend lines .control
    dict for {key value} $bias {
        lappend lines "set ${cell}_$key = [number $value]"
    }
    foreach type {nmos pmos} {
        foreach {quantity column} {saturation vdsat_V gm gm_S gmb gmb_S} {
            if {![regexp {\$([a-z]+)} [dict get $::kit::lut_columns $column] -> parameter]} {
                error "gadsize: the $column column of $kit names no operating-point parameter"
            }
            set path [kit::lut_probe $type NAME.xm1 $parameter]
            set at [string first NAME $path]
            lappend lines "set ${cell}_${type}_${quantity}_head = \"[string range $path 0 [expr {$at - 1}]]\"" \
                "set ${cell}_${type}_${quantity}_tail = \"[string range $path [expr {$at + 4}] end]\""
        }
    }
    lappend lines .endc

    # the bias subcircuit of the benches, with the cell's own names
    set bias_deck [file join $root bench gm_cell_bias.spice]
    if {![file exists $bias_deck]} {
        error "gadsize: $bias_deck does not exist"
    }
    set text [string map [list gm_cell_ ${cell}_] [fileutil::cat $bias_deck]]
    lappend lines {*}[split [string trimright $text \n] \n]
    write_atomic [file join $outdir ${cell}_bench.spice] [join $lines \n]\n
}

# The common-mode loop bench's include: its .param lines and a probe of a
# sensing device, driven like the cell bench's probes, with the kit's names
# of its VDSAT vector
proc gadsize::write_loop_bench_params {kit cell outdir source} {
    variable params
    set design $params($cell)
    set bias [dict get $design bench]
    foreach key {deficit load_fraction} {
        if {![dict exists $bias $key]} {
            error "gadsize: the bench entry of $source has no '$key'"
        }
    }
    set values {}
    dict for {key value} $bias {
        lappend values ${cell}_$key=[number $value]
    }
    set lines [list "* $cell bench parameters for $kit: written by bin/gadsize netlist $kit $cell from $source, do not edit" \
        ".param [join $values { }]"]
    lappend lines ".subckt ${cell}_dda_probe g s d" \
        "Eg gate 0 g 0 1" "Es source 0 s 0 1" "Ed drain 0 d 0 1" \
        "XM1 drain gate source 0 [kit::device_line [dict get $design devices dda]]" ".ends"
    if {![regexp {\$([a-z]+)} [dict get $::kit::lut_columns vdsat_V] -> parameter]} {
        error "gadsize: the vdsat_V column of $kit names no operating-point parameter"
    }
    set path [kit::lut_probe nmos NAME.xm1 $parameter]
    set at [string first NAME $path]
    lappend lines .control \
        "set ${cell}_saturation_head = \"[string range $path 0 [expr {$at - 1}]]\"" \
        "set ${cell}_saturation_tail = \"[string range $path [expr {$at + 4}] end]\"" .endc
    write_atomic [file join $outdir ${cell}_bench.spice] [join $lines \n]\n
}
