source [file join [file dirname [info script]] common.tcl]

proc read_file {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

test netlist-expected "the netlist writer matches the expected small netlist" -body {
    set out [scratch netlist-expected]
    gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_small.tcl]
    list [string equal [read_file [file join $out gm_cell.spice]] \
              [read_file [file join $cases netlist gm_cell_small.spice]]] \
         [string equal [read_file [file join $out gm_cell_bench.spice]] \
              [read_file [file join $cases netlist gm_cell_small_bench.spice]]]
} -result {1 1}

test netlist-folded "the folded variant sends the pair drains to the load nodes and adds the sinks" -body {
    set out [scratch netlist-folded]
    gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_folded.tcl]
    string equal [read_file [file join $out gm_cell.spice]] \
        [read_file [file join $cases netlist gm_cell_folded.spice]]
} -result 1

test netlist-nokit "the kit name nokit fails and writes nothing" -body {
    set out [scratch netlist-nokit]
    list [error_of {gadsize::netlist nokit gm_cell $out}] [glob -nocomplain -directory $out *]
} -match glob -result {{gadsize: unknown kit 'nokit'*} {}}

test netlist-missing-params "a missing parameter file fails and writes nothing" -body {
    set out [scratch netlist-missing]
    list [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases params absent.tcl]}] \
        [glob -nocomplain -directory $out *]
} -match glob -result {{*absent.tcl does not exist} {}}

test netlist-garbled-params "a garbled parameter file fails and writes nothing" -body {
    set out [scratch netlist-garbled]
    list [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases params unbalanced.tcl]}] \
        [glob -nocomplain -directory $out *]
} -match glob -result {{*unbalanced.tcl does not parse*} {}}
