namespace eval gadsize::lut {
    variable axes {l_um vsb_V vgs_V vds_V}
    variable quantities {id_A gm_S gds_S gmb_S cgg_F cgs_F cgd_F cdd_F vth_V vdsat_V}
    variable axis_formats {l_um %.3f vsb_V %.4f vgs_V %.4f vds_V %.4f w_um %.3f}

    # Columns interpolated as logarithms along the axes named, where both
    # neighbours are positive. Currents and conductances are exponential in
    # VGS and VSB below threshold, and gds falls by decades from triode into
    # saturation. Everything else is linear.
    variable logarithmic {
        id_A  {vgs vsb}
        gm_S  {vgs vsb}
        gmb_S {vgs vsb}
        gds_S {vgs vsb vds}
    }

    variable folders {}
    variable tables
    array set tables {}
    variable pool
}

# Table generation

# Expands {from to step} segments into one sorted list of points. With a
# sweep step, every point must be a whole number of steps from 0 V.
proc gadsize::lut::points {segments step what} {
    set points {}
    foreach segment $segments {
        lassign $segment from to size
        set count [expr {round(($to - $from) / $size)}]
        for {set k 0} {$k <= $count} {incr k} {
            set value [expr {$from + $k * $size}]
            if {$step ne ""} {
                set steps [expr {$value / $step}]
                if {abs($steps - round($steps)) > 1e-6 || $value < -1e-9} {
                    error "gadsize: the $what point $value V is not on the $step V sweep"
                }
                set value [expr {round($steps) * $step}]
            } else {
                set value [expr {round($value * 1e6) / 1e6}]
            }
            if {[llength $points] == 0 || $value > [lindex $points end] + 1e-9} {
                lappend points $value
            }
        }
    }
    return $points
}

proc gadsize::lut::kit_setting {name} {
    if {![info exists ::kit::$name]} {
        error "gadsize: kits/$::kit::name.tcl sets no $name for the gm/ID tables"
    }
    return [set ::kit::$name]
}

proc gadsize::lut::grids {} {
    set step [kit_setting lut_step]
    dict set grids l_um [lsort -real [kit_setting lut_lengths]]
    dict set grids vsb_V [points [kit_setting lut_vsb] "" VSB]
    dict set grids vgs_V [points [kit_setting lut_vgs] $step VGS]
    dict set grids vds_V [points [kit_setting lut_vds] $step VDS]
    return $grids
}

# Writes the deck of one run: every length at every VSB, with the resistors
# in the NMOS run, one nested DC sweep and a binary raw file.
proc gadsize::lut::write_deck {run grids} {
    set type [dict get $run type]
    set corner [dict get $run corner]
    set step [kit_setting lut_step]
    set vgs_end [format %.4f [lindex [dict get $grids vgs_V] end]]
    set vds_end [format %.4f [lindex [dict get $grids vds_V] end]]

    set lines [list "* gm/ID sweep of $type [dict get $::kit::models $type] on $::kit::name at [dict get $corner name]"]
    lappend lines {*}[kit::spice_models [dict get $corner process] [dict get $corner res]]
    lappend lines ".temp [gadsize::number [dict get $corner temp]]"

    # PMOS sources are turned round, so that every sweep value is a magnitude
    if {$type eq "nmos"} {
        lappend lines "vg g 0 0" "vd d 0 0"
    } else {
        lappend lines "vg 0 g 0" "vd 0 d 0"
    }
    set saves [list v(g) v(d)]
    set body 0
    set instance 0
    foreach vsb [dict get $grids vsb_V] {
        incr body
        if {$type eq "nmos"} {
            lappend lines "vb$body 0 b$body [format %.4f $vsb]"
        } else {
            lappend lines "vb$body b$body 0 [format %.4f $vsb]"
        }
        foreach l [dict get $grids l_um] {
            incr instance
            lappend lines "X$instance d g 0 b$body [kit::device_line [dict create type $type \
                w [kit_setting lut_width] l $l nf [kit_setting lut_fingers]]]"
            foreach parameter [kit_setting lut_parameters] {
                lappend saves [kit::lut_probe $type $instance $parameter]
            }
        }
    }

    if {[dict get $run resistors]} {
        set k 0
        foreach w [kit_setting lut_resistor_widths] {
            foreach l [kit_setting lut_resistor_lengths] {
                incr k
                lappend lines "vr$k r$k 0 0.1" \
                    "XR$k r$k 0 0 [kit::device_line [dict create type rpoly w $w l $l]]"
                lappend saves i(vr$k)
            }
        }
    }

    lappend lines .control
    for {set k 0} {$k < [llength $saves]} {incr k 8} {
        lappend lines "save [join [lrange $saves $k [expr {$k + 7}]]]"
    }
    lappend lines "dc vg 0 $vgs_end $step vd 0 $vds_end $step"
    lappend lines "set filetype=binary" "write run.raw" .endc .end

    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder
    gadsize::write_atomic [file join $folder run.sp] [join $lines \n]\n
    gadsize::write_atomic [file join $folder .spiceinit] "[string trim $::kit::spiceinit]\nset num_threads=1\n"
}

# Reads an ngspice binary raw file of real vectors into a dict: points,
# count, names (vector name to index, instance parameters without their i()
# or v()), data and the offset of the first value.
proc gadsize::lut::read_raw {path} {
    if {![file exists $path]} {
        error "ngspice wrote no run.raw"
    }
    set data [fileutil::cat -translation binary $path]
    set start [string first "Binary:\n" $data]
    if {$start < 0} {
        error "run.raw has no binary data"
    }
    set count ""
    set points ""
    set names {}
    set listing 0
    foreach line [split [string range $data 0 $start] \n] {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "run.raw holds '[string trim $flags]' data"
        }
        if {[string match Variables:* $line]} {
            set listing 1
        } elseif {$listing && [regexp {^\s+(\d+)\s+(\S+)} $line -> index name]} {
            regexp {^[iv]\((@.*)\)$} $name -> name
            dict set names [string tolower $name] $index
        }
    }
    if {$count eq "" || $points eq "" || [dict size $names] != $count} {
        error "run.raw has an unreadable header"
    }
    set offset [expr {$start + 8}]
    if {[string length $data] - $offset != 8 * $count * $points} {
        error "run.raw is [string length $data] bytes long, not $points points of $count vectors"
    }
    return [dict create points $points count $count names $names data $data offset $offset]
}

# every vector at one sweep point
proc gadsize::lut::raw_point {raw point} {
    set offset [expr {[dict get $raw offset] + 8 * [dict get $raw count] * $point}]
    binary scan [dict get $raw data] @${offset}q[dict get $raw count] values
    return $values
}

proc gadsize::lut::raw_index {raw name} {
    set key [string tolower $name]
    if {![dict exists $raw names $key]} {
        error "run.raw has no vector $name"
    }
    return [dict get $raw names $key]
}

proc gadsize::lut::finite {value} {
    return [expr {$value == $value && abs($value) < 1e300}]
}

proc gadsize::lut::header {what corner lines} {
    set text [list "# gadsize $what table, written by gadsize lut $::kit::name" \
        "# kit: $::kit::name" "# corner: [dict get $corner name]" \
        "# process: [dict get $corner process]" \
        "# temperature_C: [gadsize::number [dict get $corner temp]]" \
        "# resistor_corner: [dict get $corner res]"]
    return [join [concat $text $lines] \n]\n
}

proc gadsize::lut::axis_line {name points} {
    return "# axis $name: [join [lmap point $points {gadsize::number $point}]]"
}

# Turns the raw file of one run into its tables, written as .partial files,
# and returns their paths.
proc gadsize::lut::write_tables {run grids out} {
    variable axes
    variable quantities
    variable axis_formats
    set type [dict get $run type]
    set corner [dict get $run corner]
    set raw [read_raw [file join [dict get $run folder] run.raw]]

    set step [kit_setting lut_step]
    set sweep_vgs [expr {round([lindex [dict get $grids vgs_V] end] / $step) + 1}]
    set sweep_vds [expr {round([lindex [dict get $grids vds_V] end] / $step) + 1}]
    if {[dict get $raw points] != $sweep_vgs * $sweep_vds} {
        error "run.raw holds [dict get $raw points] points, not $sweep_vgs x $sweep_vds"
    }

    # columns from the saved parameters
    set parameters [kit_setting lut_parameters]
    set formulas [kit_setting lut_columns]
    if {[lsort [dict keys $formulas]] ne [lsort $quantities]} {
        error "gadsize: lut_columns of kits/$::kit::name.tcl must give exactly $quantities"
    }
    set body {}
    set fingers [kit_setting lut_fingers]
    foreach name $quantities {
        set formula [dict get $formulas $name]
        if {$type eq "pmos" && $name in {id_A vth_V vdsat_V}} {
            set formula "abs($formula)"
        }
        if {$name ni {vth_V vdsat_V}} {
            set formula "($formula) / $fingers"
        }
        # adding 0.0 turns -0.0 into 0.0
        lappend body "\[expr {($formula) + 0.0}\]"
    }
    set convert [list $parameters "list [join $body]"]

    set sign [expr {$type eq "nmos" ? 1.0 : -1.0}]
    set gate [raw_index $raw v(g)]
    set drain [raw_index $raw v(d)]
    set instances [expr {[llength [dict get $grids vsb_V]] * [llength [dict get $grids l_um]]}]
    set probes {}
    for {set instance 1} {$instance <= $instances} {incr instance} {
        lappend probes [lmap parameter $parameters {
            raw_index $raw [kit::lut_probe $type $instance $parameter]
        }]
    }

    # converted values per instance and kept point
    set values [dict create]
    foreach vds [dict get $grids vds_V] {
        foreach vgs [dict get $grids vgs_V] {
            set point [expr {round($vds / $step) * $sweep_vgs + round($vgs / $step)}]
            set sample [raw_point $raw $point]
            if {abs($sign * [lindex $sample $gate] - $vgs) > 1e-6 ||
                    abs($sign * [lindex $sample $drain] - $vds) > 1e-6} {
                error "run.raw point $point is not at VGS = $vgs V, VDS = $vds V"
            }
            set instance 0
            foreach indices $probes {
                set row [apply $convert {*}[lmap index $indices {lindex $sample $index}]]
                foreach value $row {
                    if {![finite $value]} {
                        error "X[expr {$instance + 1}] gives a value of $value at VGS = $vgs V, VDS = $vds V"
                    }
                }
                dict set values $instance $vgs $vds $row
                incr instance
            }
        }
    }

    # rows with L slowest and VDS fastest
    set lines [list "# type: $type" "# model: [dict get $::kit::models $type]" \
        "# w_um: [gadsize::number [kit_setting lut_width]]" "# nf: [kit_setting lut_fingers]" \
        "# per finger: every current, conductance and capacitance is the device's over nf"]
    if {$type eq "pmos"} {
        lappend lines "# polarity: magnitudes, vgs_V is VSG, vds_V is VSD, vsb_V is VBS, id_A flows from source to drain"
    }
    lappend lines "# capacitances: cgg_F, cgs_F and cgd_F include the overlaps, cdd_F the gate-drain overlap and the drain junction"
    foreach axis $axes {
        lappend lines [axis_line $axis [dict get $grids $axis]]
    }
    lappend lines "# columns: [join [concat $axes $quantities]]"
    set pattern "[join [lmap axis $axes {dict get $axis_formats $axis}]] [join [lrepeat [llength $quantities] %.5e]]\n"
    set text [header gm/ID $corner $lines]
    set lengths [llength [dict get $grids l_um]]
    set l_index 0
    foreach l [dict get $grids l_um] {
        set vsb_index 0
        foreach vsb [dict get $grids vsb_V] {
            set instance [expr {$vsb_index * $lengths + $l_index}]
            foreach vgs [dict get $grids vgs_V] {
                foreach vds [dict get $grids vds_V] {
                    append text [format $pattern $l $vsb $vgs $vds {*}[dict get $values $instance $vgs $vds]]
                }
            }
            incr vsb_index
        }
        incr l_index
    }
    set path [file join $out $type.[dict get $corner name].txt]
    write_partial $path $text
    set written [list $path]

    if {[dict get $run resistors]} {
        lappend written [write_resistors $raw $corner $out]
    }
    return $written
}

proc gadsize::lut::write_resistors {raw corner out} {
    variable axis_formats
    set sample [raw_point $raw 0]
    set widths [kit_setting lut_resistor_widths]
    set lengths [kit_setting lut_resistor_lengths]
    set lines [list "# type: rpoly" "# model: [dict get $::kit::models rpoly]" \
        "# bias: 0.1 V across the resistor, body at the low end" \
        [axis_line w_um $widths] [axis_line l_um $lengths] "# columns: w_um l_um r_ohm"]
    set text [header resistor $corner $lines]
    set pattern "[dict get $axis_formats w_um] [dict get $axis_formats l_um] %.6e\n"
    set k 0
    foreach w $widths {
        foreach l $lengths {
            incr k
            set current [expr {-[lindex $sample [raw_index $raw i(vr$k)]]}]
            if {![finite $current] || $current <= 0} {
                error "resistor XR$k carries $current A"
            }
            append text [format $pattern $w $l [expr {0.1 / $current}]]
        }
    }
    set path [file join $out rpoly.[dict get $corner name].txt]
    write_partial $path $text
    return $path
}

proc gadsize::lut::write_partial {path text} {
    set file [open $path.partial w]
    fconfigure $file -translation lf
    puts -nonewline $file $text
    close $file
}

# Runs the decks with at most JOBS ngspice processes at once and turns each
# finished run into tables. After the first failure no new run is started,
# the running ones are waited for, and the error names the failed run's
# folder.
proc gadsize::lut::run_all {runs jobs grids out} {
    variable pool
    set pool [dict create queue $runs running 0 finished {} failure "" written {}]
    while {1} {
        while {[dict get $pool failure] eq "" && [dict get $pool running] < $jobs &&
                [llength [dict get $pool queue]] > 0} {
            set run [lindex [dict get $pool queue] 0]
            dict set pool queue [lrange [dict get $pool queue] 1 end]
            start $run
        }
        if {[llength [dict get $pool finished]] > 0} {
            set run [lindex [dict get $pool finished] 0]
            dict set pool finished [lrange [dict get $pool finished] 1 end]
            if {[dict get $pool failure] eq ""} {
                if {[catch {write_tables $run $grids $out} message]} {
                    dict set pool failure [list $run $message]
                } else {
                    dict lappend pool written {*}$message
                    file delete [file join [dict get $run folder] run.raw]
                }
            }
            continue
        }
        if {[dict get $pool running] == 0} {
            break
        }
        vwait gadsize::lut::pool
    }
    if {[dict get $pool failure] ne ""} {
        lassign [dict get $pool failure] run message
        error "gadsize: lut run [gadsize::relative [dict get $run folder]] failed: $message"
    }
    return [dict get $pool written]
}

proc gadsize::lut::start {run} {
    variable pool
    set here [pwd]
    cd [dict get $run folder]
    set status [catch {open |[list ngspice -b run.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        dict set pool failure [list $run "ngspice did not start ($channel)"]
        return
    }
    fconfigure $channel -blocking 0
    dict incr pool running
    fileevent $channel readable [list gadsize::lut::collect $run $channel {}]
}

proc gadsize::lut::collect {run channel output} {
    variable pool
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list gadsize::lut::collect $run $channel $output]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set file [open [file join [dict get $run folder] run.out] w]
    puts -nonewline $file $output
    close $file

    dict incr pool running -1
    set errors [regexp -all -inline -line {^\s*(?:Error|ERROR)\M.*$} $output]
    if {$status} {
        set reason "ngspice exited with an error (see run.out)"
    } elseif {[llength $errors] > 0} {
        set reason "ngspice printed '[string trim [lindex $errors 0]]' (see run.out)"
    } else {
        dict lappend pool finished $run
        return
    }
    if {[dict get $pool failure] eq ""} {
        dict set pool failure [list $run $reason]
    }
}

# Builds every table of a kit in OUT and returns the number of runs and the
# table paths. Tables are written as .partial files and renamed only after
# every run has succeeded, so that a failure leaves the last good tables.
proc gadsize::lut::generate {kit out {jobs 2}} {
    gadsize::use_kit $kit
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "gadsize: -jobs must be a positive whole number, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "gadsize: ngspice is not on PATH"
    }
    foreach name {device_line lut_probe} {
        if {[info commands ::kit::$name] eq ""} {
            error "gadsize: kits/$kit.tcl has no procedure $name for the gm/ID tables"
        }
    }
    set grids [grids]
    set corners [gadsize::corners $kit]
    set out [file normalize $out]

    set runs {}
    foreach corner $corners {
        foreach type {nmos pmos} {
            lappend runs [dict create type $type corner $corner resistors [expr {$type eq "nmos"}] \
                folder [file join $out runs $type.[dict get $corner name]]]
        }
    }
    file mkdir $out
    foreach path [glob -nocomplain -directory $out *.partial] {
        file delete $path
    }
    foreach run $runs {
        write_deck $run $grids
    }

    if {[catch {run_all $runs $jobs $grids $out} message]} {
        foreach path [glob -nocomplain -directory $out *.partial] {
            file delete $path
        }
        error $message
    }
    foreach path $message {
        file rename -force $path.partial $path
    }
    return [dict create runs [llength $runs] tables $message]
}

# Table loading

# Sets the folder that the tables of a kit are read from, build/lut/KIT
# unless set, and returns it.
proc gadsize::lut::folder {kit {path ""}} {
    variable folders
    if {$path ne ""} {
        dict set folders $kit [file normalize $path]
    }
    if {[dict exists $folders $kit]} {
        return [dict get $folders $kit]
    }
    return [file join $gadsize::root build lut $kit]
}

# Reads a table into a dict: path, kit, type, corner, grid (axis name to
# points, in row order), sizes, columns, width, index (column name to
# position), w_um for transistors, and rows, every value as a double in one
# binary string. Every line is checked, and the rows must run through the
# grid in order, last axis fastest.
proc gadsize::lut::read_table {path kit type corner} {
    variable axes
    variable quantities
    set shown [gadsize::relative $path]
    if {![file exists $path]} {
        error "gadsize: no table $shown (gadsize lut $kit makes it)"
    }
    set lines [split [fileutil::cat $path] \n]

    # header
    set fields {}
    set grid {}
    set columns ""
    set number 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            break
        }
        incr number
        if {[regexp {^# axis (\S+): (.*)$} $line -> name points]} {
            if {[catch {llength $points}] || [llength $points] == 0 ||
                    [lsearch -exact [lmap point $points {string is double -strict $point}] 0] >= 0} {
                error "gadsize: $shown line $number: axis $name does not list numbers"
            }
            lappend grid $name $points
        } elseif {[regexp {^# columns: (.*)$} $line -> columns]} {
            set columns_line $number
        } elseif {[regexp {^# ([a-zA-Z_]+): (.*)$} $line -> key value]} {
            dict set fields $key [list $value $number]
        }
    }
    set header_lines $number
    foreach {key expected} [list kit $kit type $type corner $corner] {
        if {![dict exists $fields $key]} {
            error "gadsize: $shown has no header line '# $key:'"
        }
        lassign [dict get $fields $key] value line
        if {$value ne $expected} {
            error "gadsize: $shown line $line: the table is for $key '$value', not '$expected'"
        }
    }
    if {$type eq "rpoly"} {
        set axis_names {w_um l_um}
        set required {w_um l_um r_ohm}
    } else {
        set axis_names $axes
        set required [concat $axes $quantities]
        if {![dict exists $fields w_um] ||
                ![string is double -strict [lindex [dict get $fields w_um] 0]]} {
            error "gadsize: $shown has no header line '# w_um:' with a width"
        }
    }
    if {$columns eq ""} {
        error "gadsize: $shown has no header line '# columns:'"
    }
    foreach name $required {
        if {$name ni $columns} {
            error "gadsize: $shown line $columns_line: no column $name"
        }
    }
    if {[dict keys $grid] ne $axis_names} {
        error "gadsize: $shown must give the axes [join $axis_names {, }] in that order"
    }

    # data lines, one number per column
    set width [llength $columns]
    set sizes [lmap name $axis_names {llength [dict get $grid $name]}]
    set total [expr [join $sizes *]]
    set body [lrange $lines $header_lines end]
    set counts [lmap line $body {expr {[catch {llength $line} count] ? -1 : $count}}]

    # A row in the generator's formats, axes first, starts with the text of
    # its axis values. Checking that is far quicker than comparing numbers,
    # which is left to any table written otherwise.
    set prefixes {}
    if {[lrange $columns 0 [llength $axis_names]-1] eq $axis_names} {
        set prefixes [lmap row [expected_axes $grid $axis_names 1] {string cat [join $row] " "}]
    }
    set formatted [expr {[llength $prefixes] > 0}]
    set flat {}
    set numbers {}
    foreach line $body count $counts {
        incr number
        if {$count == 0} {
            continue
        }
        if {$count != $width} {
            error "gadsize: $shown line $number: not $width numbers: $line"
        }
        if {[llength $numbers] == $total} {
            error "gadsize: $shown line $number: more rows than the axes hold ($total)"
        }
        if {$formatted} {
            set prefix [lindex $prefixes [llength $numbers]]
            set formatted [string equal -length [string length $prefix] $prefix $line]
        }
        lappend flat {*}$line
        lappend numbers $number
    }
    if {[llength $numbers] != $total} {
        error "gadsize: $shown line $number: the table ends after [llength $numbers] of $total rows"
    }

    # The sum converts every field to a double once and refuses a field that
    # is not a number, NaN included. An infinite field makes it infinite.
    if {[catch {tcl::mathop::+ {*}$flat} sum] || ![finite $sum]} {
        foreach number $numbers {
            set line [lindex $lines $number-1]
            if {[catch {tcl::mathop::+ {*}$line} sum] || ![finite $sum]} {
                error "gadsize: $shown line $number: not $width numbers: $line"
            }
        }
    }

    if {!$formatted} {
        set positions [lmap name $axis_names {lsearch -exact $columns $name}]
        set actual {}
        for {set k 0} {$k < [llength $flat]} {incr k $width} {
            foreach position $positions {
                lappend actual [lindex $flat $k+$position]
            }
        }
        set expected [concat {*}[expected_axes $grid $axis_names 0]]
        set wrong [lsearch -exact [lmap a $actual e $expected {expr {abs($a - $e) > 1e-6}}] 1]
        if {$wrong >= 0} {
            set count [llength $axis_names]
            error "gadsize: $shown line [lindex $numbers [expr {$wrong / $count}]]:\
                [lindex $axis_names [expr {$wrong % $count}]] is [lindex $actual $wrong],\
                not [lindex $expected $wrong]"
        }
    }

    # One binary string of doubles takes about a fortieth of the memory of a
    # list of number objects.
    set table [dict create path $path kit $kit type $type corner $corner grid $grid \
        sizes $sizes columns $columns width $width rows [binary format q* $flat]]
    foreach name $columns {
        dict set table index $name [lsearch -exact $columns $name]
    }
    if {$type ne "rpoly"} {
        dict set table w_um [lindex [dict get $fields w_um] 0]
    }
    return $table
}

# The axis values of every row in order, as numbers or, with FORMATTED set,
# as the generator writes them
proc gadsize::lut::expected_axes {grid names formatted} {
    variable axis_formats
    set rows {{}}
    foreach name $names {
        set points [dict get $grid $name]
        if {$formatted} {
            set points [lmap point $points {format [dict get $axis_formats $name] $point}]
        }
        set next {}
        foreach prefix $rows {
            foreach point $points {
                lappend next [list {*}$prefix $point]
            }
        }
        set rows $next
    }
    return $rows
}

# The table of one device type (nmos, pmos or rpoly) and corner, read on
# first use
proc gadsize::lut::table {kit type corner} {
    variable tables
    set path [file join [folder $kit] $type.$corner.txt]
    if {![info exists tables($path)]} {
        if {$kit ni [gadsize::kits]} {
            error "gadsize: unknown kit '$kit' (known: [join [gadsize::kits] {, }])"
        }
        if {$type ni {nmos pmos rpoly}} {
            error "gadsize: no table type '$type' (nmos, pmos or rpoly)"
        }
        set tables($path) [read_table $path $kit $type $corner]
    }
    return $tables($path)
}

# Drops every table read so far.
proc gadsize::lut::forget {} {
    variable tables
    array unset tables
}

# Lookup

# Where X lies on a grid, as one or two {index weight} pairs. A point off
# the grid fails, because the tables are never extrapolated.
proc gadsize::lut::locate {points x name unit table} {
    set first [lindex $points 0]
    set last [lindex $points end]
    set tolerance 1e-9
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        error [format "gadsize: %s = %s %s is outside the table's %s to %s %s in %s" \
            $name [gadsize::number $x] $unit [gadsize::number $first] [gadsize::number $last] \
            $unit [gadsize::relative [dict get $table path]]]
    }
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    foreach k [list $low $high] {
        if {abs([lindex $points $k] - $x) <= $tolerance} {
            return [list $k 1.0]
        }
    }
    set fraction [expr {($x - [lindex $points $low]) / double([lindex $points $high] - [lindex $points $low])}]
    return [list $low [expr {1.0 - $fraction}] $high $fraction]
}

# One column at a point given by its {index weight} pairs on each axis,
# interpolated along VGS first, then VSB, VDS and L.
proc gadsize::lut::value {table column cells} {
    variable logarithmic
    lassign $cells l_cell vsb_cell vgs_cell vds_cell
    lassign [dict get $table sizes] - vsb_count vgs_count vds_count
    set rows [dict get $table rows]
    set width [dict get $table width]
    set position [dict get $table index $column]
    set axes {}
    if {[dict exists $logarithmic $column]} {
        set axes [dict get $logarithmic $column]
    }
    set over_l {}
    foreach {l l_weight} $l_cell {
        set over_vds {}
        foreach {vds vds_weight} $vds_cell {
            set over_vsb {}
            foreach {vsb vsb_weight} $vsb_cell {
                set over_vgs {}
                foreach {vgs vgs_weight} $vgs_cell {
                    set row [expr {(($l * $vsb_count + $vsb) * $vgs_count + $vgs) * $vds_count + $vds}]
                    binary scan $rows @[expr {8 * ($row * $width + $position)}]q sample
                    lappend over_vgs $sample $vgs_weight
                }
                lappend over_vsb [blend $over_vgs [expr {"vgs" in $axes}]] $vsb_weight
            }
            lappend over_vds [blend $over_vsb [expr {"vsb" in $axes}]] $vds_weight
        }
        lappend over_l [blend $over_vds [expr {"vds" in $axes}]] $l_weight
    }
    return [blend $over_l 0]
}

# Weighted mean of one or two {value weight} pairs, of the logarithms if
# LOGARITHM is set and both values are positive
proc gadsize::lut::blend {pairs logarithm} {
    if {[llength $pairs] == 2} {
        return [lindex $pairs 0]
    }
    lassign $pairs first first_weight second second_weight
    if {$logarithm && $first > 0 && $second > 0} {
        return [expr {exp($first_weight * log($first) + $second_weight * log($second))}]
    }
    return [expr {$first_weight * $first + $second_weight * $second}]
}

proc gadsize::lut::number_option {options name} {
    set value [dict get $options $name]
    if {![string is double -strict $value] || ![finite $value]} {
        error "gadsize: lut::op $name must be a number, not '$value'"
    }
    return $value
}

# Operating point of one finger of the table width (w_um in the result), so
# the caller scales currents, conductances and capacitances by W / w_um.
# Options: -l (um), -vds and -vsb (V), and one of -vgs (V), -gmid (1/V) or
# -idw (A/um). For PMOS every voltage and the current are magnitudes, and
# -vsb is VBS.
proc gadsize::lut::op {kit type corner args} {
    variable quantities
    if {$type ni {nmos pmos}} {
        error "gadsize: lut::op knows the types nmos and pmos, not '$type'"
    }
    if {[llength $args] % 2} {
        error "gadsize: lut::op options come in pairs: $args"
    }
    set options {}
    foreach {name value} $args {
        if {$name ni {-l -vds -vsb -vgs -gmid -idw}} {
            error "gadsize: lut::op has no option $name"
        }
        dict set options $name $value
    }
    foreach name {-l -vds -vsb} {
        if {![dict exists $options $name]} {
            error "gadsize: lut::op needs $name"
        }
    }
    set given [lmap name {-vgs -gmid -idw} {
        if {![dict exists $options $name]} continue
        set name
    }]
    if {[llength $given] != 1} {
        error "gadsize: lut::op needs exactly one of -vgs, -gmid and -idw"
    }
    set table [table $kit $type $corner]
    set grid [dict get $table grid]

    set l [number_option $options -l]
    set vsb [number_option $options -vsb]
    set vds [number_option $options -vds]
    set fixed [list [locate [dict get $grid l_um] $l L um $table] \
        [locate [dict get $grid vsb_V] $vsb VSB V $table] \
        [locate [dict get $grid vds_V] $vds VDS V $table]]

    set target [number_option $options $given]
    switch -- $given {
        -vgs { set vgs $target }
        -gmid { set vgs [solve_gmid $table $fixed $target] }
        -idw { set vgs [solve_idw $table $fixed $target] }
    }
    lassign $fixed l_cell vsb_cell vds_cell
    set cells [list $l_cell $vsb_cell [locate [dict get $grid vgs_V] $vgs VGS V $table] $vds_cell]

    set result [dict create l_um $l vsb_V $vsb vgs_V $vgs vds_V $vds]
    foreach name $quantities {
        dict set result $name [value $table $name $cells]
    }
    set id [dict get $result id_A]
    set gm [dict get $result gm_S]
    set gds [dict get $result gds_S]
    set w [dict get $table w_um]
    dict set result w_um $w
    dict set result vgs $vgs
    dict set result gmid [expr {$id > 0 ? $gm / $id : 0.0}]
    dict set result idw [expr {$id / $w}]
    dict set result gm_gds [expr {$gds > 0 ? $gm / $gds : 0.0}]
    dict set result ft_Hz [expr {$gm / (2 * acos(-1) * [dict get $result cgg_F])}]
    return $result
}

proc gadsize::lut::at_vgs {table fixed vgs column} {
    lassign $fixed l_cell vsb_cell vds_cell
    set vgs_cell [locate [dict get $table grid vgs_V] $vgs VGS V $table]
    return [value $table $column [list $l_cell $vsb_cell $vgs_cell $vds_cell]]
}

proc gadsize::lut::gmid_at {table fixed vgs} {
    set id [at_vgs $table $fixed $vgs id_A]
    if {$id <= 0} {
        return 0.0
    }
    return [expr {[at_vgs $table $fixed $vgs gm_S] / $id}]
}

# VGS at which gm/ID equals TARGET, above the peak of gm/ID, where it falls
# as VGS rises. The grid points give the interval, and 50 halvings the point.
proc gadsize::lut::solve_gmid {table fixed target} {
    set points [dict get $table grid vgs_V]
    set values [lmap vgs $points {gmid_at $table $fixed $vgs}]
    set peak 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] > [lindex $values $peak]} {
            set peak $k
        }
    }
    set top [lindex $values $peak]
    set shown [gadsize::relative [dict get $table path]]
    if {$target > $top} {
        error [format "gadsize: gm/ID = %s /V is above the largest reachable, %.4g /V at VGS = %s V, in %s" \
            [gadsize::number $target] $top [gadsize::number [lindex $points $peak]] $shown]
    }
    for {set k $peak} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] <= $target} {
            break
        }
    }
    if {$k == [llength $values]} {
        error [format "gadsize: gm/ID = %s /V is below the smallest on the VGS grid, %.4g /V, in %s" \
            [gadsize::number $target] [lindex $values end] $shown]
    }
    if {$k == $peak} {
        return [lindex $points $k]
    }
    set low [lindex $points $k-1]
    set high [lindex $points $k]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gmid_at $table $fixed $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# VGS at which ID per um of width equals TARGET, by 50 halvings of the grid
# interval where ID first reaches it
proc gadsize::lut::solve_idw {table fixed target} {
    set points [dict get $table grid vgs_V]
    set w [dict get $table w_um]
    set current [expr {$target * $w}]
    set first [at_vgs $table $fixed [lindex $points 0] id_A]
    set last [at_vgs $table $fixed [lindex $points end] id_A]
    if {$current < $first || $current > $last} {
        error [format "gadsize: ID/W = %s A/um is outside the table's %.4g to %.4g A/um in %s" \
            [gadsize::number $target] [expr {$first / $w}] [expr {$last / $w}] \
            [gadsize::relative [dict get $table path]]]
    }
    set low [lindex $points 0]
    foreach vgs [lrange $points 1 end] {
        if {[at_vgs $table $fixed $vgs id_A] >= $current} {
            break
        }
        set low $vgs
    }
    set high $vgs
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[at_vgs $table $fixed $middle id_A] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Resistance in ohms of the kit's degeneration resistor, W and L in um, from
# the straight line R = a + b L fitted to the lengths of that width
proc gadsize::lut::resistor {kit corner w l} {
    variable tables
    set table [table $kit rpoly $corner]
    set path [dict get $table path]
    if {![dict exists $table fits]} {
        set lengths [dict get $table grid l_um]
        set count [llength $lengths]
        set mean_l [expr {[tcl::mathop::+ {*}$lengths] / double($count)}]
        set row 0
        set fits {}
        foreach width [dict get $table grid w_um] {
            set values {}
            foreach length $lengths {
                binary scan [dict get $table rows] \
                    @[expr {8 * ($row * [dict get $table width] + [dict get $table index r_ohm])}]q value
                lappend values $value
                incr row
            }
            set mean_r [expr {[tcl::mathop::+ {*}$values] / double($count)}]
            set sxy 0.0
            set sxx 0.0
            foreach length $lengths value $values {
                set sxy [expr {$sxy + ($length - $mean_l) * ($value - $mean_r)}]
                set sxx [expr {$sxx + ($length - $mean_l) ** 2}]
            }
            if {$sxx <= 0} {
                error "gadsize: [gadsize::relative $path] needs two lengths or more to fit a line"
            }
            set slope [expr {$sxy / $sxx}]
            dict set fits $width [list [expr {$mean_r - $slope * $mean_l}] $slope]
        }
        dict set table fits $fits
        set tables($path) $table
    }
    if {![string is double -strict $w] || ![string is double -strict $l] || $l <= 0} {
        error "gadsize: lut::resistor needs a width and a positive length in um, not '$w' and '$l'"
    }
    dict for {width line} [dict get $table fits] {
        if {abs($width - $w) < 1e-6} {
            lassign $line offset slope
            return [expr {$offset + $slope * $l}]
        }
    }
    error "gadsize: $kit has no $w um wide resistor in [gadsize::relative $path]\
        (widths [join [dict keys [dict get $table fits]] {, }] um)"
}
