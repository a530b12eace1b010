namespace eval gadsize::support {}

# Parameters of the filter's cells that the common-mode loops and the bias
# are sized around, read from a folder of parameter files
proc gadsize::support::filter_cells {kit folder} {
    set cells {}
    foreach cell {gm_cell gm_unit gmg gmq_tune gmg_tune bank} {
        set path [file join $folder $cell.tcl]
        if {![file exists $path]} {
            error "gadsize: no parameter file [gadsize::relative $path], which the common-mode loops and bias are sized from"
        }
        set loaded [gadsize::read_params $path]
        if {[dict get $loaded kit] ne $kit} {
            error "gadsize: parameter file [gadsize::relative $path] is for kit '[dict get $loaded kit]', not '$kit'"
        }
        dict set cells $cell $loaded
    }
    return $cells
}

# Sizes the bias, the common-mode reference and the common-mode loop from
# the filter's sized cells and writes their parameter files and reports
# into outdir, all or none.
proc gadsize::support::write {kit spec_path folder outdir command} {
    gadsize::use_kit $kit
    set spec [gadsize::biquad::read_spec $spec_path]
    set cells [filter_cells $kit $folder]
    set files {}
    set text ""
    set unsized {}
    if {[info exists ::kit::unsized]} {
        set unsized $::kit::unsized
    }
    foreach part {bias cm_loop} {
        if {[dict exists $unsized $part]} {
            append text "$part is not sized on $kit: [dict get $unsized $part]\n"
            continue
        }
        foreach {cell params report} [gadsize::${part}::design $kit $spec $cells $command] {
            lappend files [file join $outdir $cell.tcl] $params
            if {$report ne ""} {
                lappend files [file join $outdir $cell.report] $report
                append text $report
            }
        }
    }
    file mkdir $outdir
    gadsize::write_together $files
    return $text
}
