# tcltest driver of gadsize: runs every tests/*.test and ends with "N passed, N failed"

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1
file mkdir [configure -tmpdir]

# Cases listed in tests/misses are known failures: they are run and printed,
# and do not fail the suite.
set misses {}
set path [file join $here misses]
if {[file exists $path]} {
    set file [open $path r]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $file
}

set failed_names {}
rename tcltest::test tcltest::test_base
proc tcltest::test {name args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test_base $name {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set unlisted {}
foreach name $failed_names {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
cleanupTests
puts "$passed passed, $failed failed"
if {[llength $unlisted] > 0} {
    puts "failed and not listed in tests/misses: [join $unlisted {, }]"
    exit 1
}
