# tcltest driver of gadsize: runs every tests/*.test and ends with "N passed, N failed"

package require tcltest
package require fileutil

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1
file mkdir [tcltest::configure -tmpdir]

# Cases listed in tests/misses are known failures: they are run and printed,
# and do not fail the suite.
set misses {}
set path [file join $here misses]
if {[file exists $path]} {
    foreach line [split [fileutil::cat $path] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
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

# The import comes after the wrapper, because an import made before the
# rename would keep calling the unwrapped command.
namespace import tcltest::*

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
tcltest::cleanupTests
puts "$passed passed, $failed failed"
if {[llength $unlisted] > 0} {
    puts "failed and not listed in tests/misses: [join $unlisted {, }]"
    exit 1
}
