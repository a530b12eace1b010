source [file join [file dirname [info script]] common.tcl]

# every file and folder in a folder, hidden ones too
proc written {folder} {
    set names [glob -nocomplain -tails -directory $folder * .*]
    return [lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]]
}

# Runs SCRIPT with the stub xschem of tests/cases first on PATH, copying
# NETLIST (or nothing) and exiting with STATUS.
proc with_stub {netlist status script} {
    set saved [array get ::env]
    set ::env(PATH) [file join $::cases netlist stub]:$::env(PATH)
    set ::env(STUB_NETLIST) $netlist
    set ::env(STUB_STATUS) $status
    array unset ::auto_execs
    set code [catch {uplevel 1 $script} result options]
    array unset ::env STUB_*
    array set ::env $saved
    array unset ::auto_execs
    return -options $options $result
}

# bin/gadsize with one environment variable set, or unset where VALUE is
# empty. Returns the exit status and what was printed.
proc run_gadsize {name value args} {
    set command [list env]
    if {$value eq ""} {
        lappend command -u $name
    } else {
        lappend command $name=$value
    }
    set status [catch {exec {*}$command tclsh [file join $::root bin gadsize] {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

# expected netlists

test netlist-expected "the netlist writer matches the expected small netlist" -body {
    set out [scratch netlist-expected]
    gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_small.tcl]
    list [string equal [fileutil::cat [file join $out gm_cell.spice]] \
              [fileutil::cat [file join $cases netlist gm_cell_small.spice]]] \
         [string equal [fileutil::cat [file join $out gm_cell_bench.spice]] \
              [fileutil::cat [file join $cases netlist gm_cell_small_bench.spice]]] \
         [written $out]
} -result {1 1 {gm_cell.spice gm_cell_bench.spice}}

test netlist-folded "the folded variant sends the pair drains to the load nodes and adds the sinks" -body {
    set out [scratch netlist-folded]
    gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_folded.tcl]
    string equal [fileutil::cat [file join $out gm_cell.spice]] \
        [fileutil::cat [file join $cases netlist gm_cell_folded.spice]]
} -result 1

# command line

test netlist-default-folder "without -out the netlist goes to build/netlist/KIT and the committed one is left alone" -body {
    set committed [file join $root netlist sky130 gm_cell.spice]
    set before [file mtime $committed]
    lassign [run_gadsize PDK_ROOT $env(PDK_ROOT) netlist sky130 gm_cell] status output
    set built [file join $root build netlist sky130 gm_cell.spice]
    list $status [string equal $output $built] [file exists $built] \
        [expr {[file mtime $committed] == $before}] \
        [lindex [split [fileutil::cat $built] \n] 0]
} -result {0 1 1 1 {* gm_cell for sky130: netlisted by xschem from xschem/gm_cell.sch with bin/gadsize netlist sky130 gm_cell, do not edit}}

test netlist-params-header "with -params the header names the parameter file" -body {
    set out [scratch netlist-params-header]
    lassign [run_gadsize PDK_ROOT $env(PDK_ROOT) netlist -out $out \
        -params [file join $cases netlist gm_cell_folded.tcl] sky130 gm_cell] status output
    list $status [lindex [split [fileutil::cat [file join $out gm_cell.spice]] \n] 0]
} -result {0 {* gm_cell for sky130: netlisted by xschem from xschem/gm_cell.sch with bin/gadsize netlist -params tests/cases/netlist/gm_cell_folded.tcl sky130 gm_cell, do not edit}}

# failures, each of which writes nothing

test netlist-nokit "the kit name nokit fails and writes nothing" -body {
    set out [scratch netlist-nokit]
    list [error_of {gadsize::netlist nokit gm_cell $out}] [written $out]
} -match glob -result {{gadsize: unknown kit 'nokit'*} {}}

test netlist-missing-params "a missing parameter file fails and writes nothing" -body {
    set out [scratch netlist-missing]
    list [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases params absent.tcl]}] \
        [written $out]
} -match glob -result {{*absent.tcl does not exist} {}}

test netlist-garbled-params "a garbled parameter file fails and writes nothing" -body {
    set out [scratch netlist-garbled]
    list [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases params unbalanced.tcl]}] \
        [written $out]
} -match glob -result {{*unbalanced.tcl does not parse*} {}}

# The stub would write a good netlist, so only the kit check can stop this.
test netlist-kit-width "a res_high_po width that sky130 does not make fails before xschem runs" -body {
    set out [scratch netlist-kit-width]
    with_stub [file join $cases netlist raw_good.spice] 0 {
        set message [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases params rpoly_width.tcl]}]
    }
    list $message [written $out]
} -match glob -result {{gadsize: device 'rs' in *rpoly_width.tcl: sky130 has no res_high_po of width 1.0 um} {}}

test netlist-xschem-fails "xschem exiting with status 1 fails even with a good netlist" -body {
    set out [scratch netlist-xschem-fails]
    with_stub [file join $cases netlist raw_good.spice] 1 {
        set message [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_small.tcl]}]
    }
    list $message [written $out]
} -result {{gadsize: xschem failed on xschem/gm_cell.sch: exit status 1, last line: stub xschem: exit status 1} {}}

test netlist-xschem-silent "xschem exiting cleanly without a netlist fails" -body {
    set out [scratch netlist-xschem-silent]
    with_stub "" 0 {
        set message [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_small.tcl]}]
    }
    list $message [written $out]
} -result {{gadsize: xschem wrote no netlist for gm_cell (stub xschem: exit status 0)} {}}

test netlist-question-mark "a device line that xschem wrote as ? fails" -body {
    set out [scratch netlist-question-mark]
    with_stub [file join $cases netlist raw_unevaluated.spice] 0 {
        set message [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_small.tcl]}]
    }
    list $message [written $out]
} -result {{gadsize: xschem's netlist of gm_cell has an unevaluated line: XRS s1 s2 vss ?} {}}

test netlist-tcleval-left "a device line left as tcleval text fails" -body {
    set out [scratch netlist-tcleval-left]
    with_stub [file join $cases netlist raw_tcleval.spice] 0 {
        set message [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_small.tcl]}]
    }
    list $message [written $out]
} -result {{gadsize: xschem's netlist of gm_cell has an unevaluated line: XCS s1 s2 tcleval([kit::line gm_cell cs])} {}}

test netlist-no-xschem "netlisting without xschem on PATH fails and writes nothing" -setup {
    set path $env(PATH)
    array unset ::auto_execs
} -body {
    set out [scratch netlist-no-xschem]
    set env(PATH) [scratch netlist-no-xschem-path]
    list [error_of {gadsize::netlist sky130 gm_cell $out [file join $cases netlist gm_cell_small.tcl]}] \
        [written $out]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -result {{gadsize: xschem is not on PATH} {}}

# PDK_ROOT

test netlist-pdk-root-empty "a PDK_ROOT without sky130A fails in one line and writes nothing" -body {
    set out [scratch netlist-pdk-root-empty]
    set empty [scratch netlist-pdk-root-empty-pdk]
    lassign [run_gadsize PDK_ROOT $empty netlist -out $out sky130 gm_cell] status output
    list $status [llength [split $output \n]] [string match "gadsize: *PDK_ROOT ($empty)*" $output] \
        [written $out]
} -result {1 1 1 {}}

test netlist-pdk-root-unset "an unset PDK_ROOT fails in one line and writes nothing" -body {
    set out [scratch netlist-pdk-root-unset]
    lassign [run_gadsize PDK_ROOT "" netlist -out $out sky130 gm_cell] status output
    list $status $output [written $out]
} -result {1 {gadsize: PDK_ROOT is not set, and kit sky130 needs its PDK there} {}}
