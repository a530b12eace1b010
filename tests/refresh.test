# A refresh resistor on a signal node against the hand figure of an RC line (design review R7)
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc refresh_run {deck} {
    set folder [scratch refresh]
    file copy -force $deck [file join $folder run.sp]
    set output [exec ngspice -b [file join $folder run.sp] 2>@1]
    return [gadsize::parse_figures $output {re_ladder_us re_lumped_us} "refresh ladder"]
}

# Re Y of a long RC line, sqrt(omega C / 2 R), where omega R C is far above 1
test refresh-ladder-hand {the ladder reads the line's conductance, the lumped model a tenth of it} -body {
    set figures [refresh_run [file join $cases refresh ladder.sp]]
    set hand [expr {1e6 * sqrt(2 * acos(-1) * 10e6 * 350e-15 / (2 * 10e6))}]
    list [within_band [dict get $figures re_ladder_us] $hand 0.03 "ladder"] \
        [expr {[dict get $figures re_lumped_us] < 0.2 * $hand}]
} -result {{} 1}

test refresh-garbled {a run whose figure is not a number fails} -body {
    set deck [file join [scratch refresh-garbled] ladder.sp]
    set text [fileutil::cat [file join $cases refresh ladder.sp]]
    fileutil::writeFile $deck [string map {{$&re_lumped} {none}} $text]
    string match "*re_lumped_us*" [error_of {refresh_run $deck}]
} -result 1

if {[info exists standalone]} {
    cleanupTests
}
