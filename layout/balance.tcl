# Wiring capacitance of the nets of gm_cell, read from a flat ext2spice deck

namespace eval balance {
    # nets whose wiring must match within limit, and nets only printed
    variable pairs {{d1 d2} {p1 p2} {s1 s2}}
    variable gated {{d1 d2} {p1 p2}}
    variable limit 0.05
}

proc balance::farads {value} {
    set units {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([afpnum]?)[fF]?$} $value -> number unit]
            || ![string is double -strict $number]} {
        error "balance: '$value' is not a capacitance"
    }
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $units $unit]}]
}

# Total capacitance in fF on each of nets, from the C lines of an ext2spice
# deck: every capacitor counts on each of its two nets. Any line that is no
# comment, capacitor, device, option or subcircuit bracket fails.
proc balance::totals {text nets} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* +}} {
            continue
        }
        # ext2spice ends a capacitor to a floating net with **FLOATING
        set fields [regexp -all -inline {\S+} $line]
        set end [lsearch -glob $fields {\*\**}]
        if {$end > 0} {
            set fields [lrange $fields 0 [expr {$end - 1}]]
        }
        set name [string tolower [lindex $fields 0]]
        switch -glob -- $name {
            c* {
                if {[llength $fields] != 4} {
                    error "balance: line $number is not a capacitor: $line"
                }
                lassign $fields -> first second value
                set femto [expr {[farads $value] * 1e15}]
                foreach net [lsort -unique [list $first $second]] {
                    lappend seen $net
                    if {[dict exists $totals $net]} {
                        dict set totals $net [expr {[dict get $totals $net] + $femto}]
                    }
                }
            }
            x* - m* - r* - d* - .subckt - .ends - .option* - .end {
                foreach net [lrange $fields 1 end] {
                    lappend seen $net
                }
            }
            default {
                error "balance: line $number is not understood: $line"
            }
        }
    }
    foreach net $nets {
        if {$net ni $seen} {
            error "balance: the deck has no net $net"
        }
    }
    return $totals
}

# One line per pair with both totals and the excess of the larger over the
# smaller, and the gated pairs whose excess is over the limit.
proc balance::compare {totals {pairs {}} {gated {}} {limit {}}} {
    foreach name {pairs gated limit} {
        if {[set $name] eq ""} {
            set $name [set [namespace current]::$name]
        }
    }
    set lines {}
    set failures {}
    foreach pair $pairs {
        lassign $pair first second
        foreach net $pair {
            if {![dict exists $totals $net]} {
                error "balance: no total for net $net"
            }
        }
        set a [dict get $totals $first]
        set b [dict get $totals $second]
        set low [expr {min($a, $b)}]
        if {$low <= 0} {
            error "balance: net [expr {$a <= $b ? $first : $second}] has no wiring capacitance"
        }
        set excess [expr {(max($a, $b) - $low) / $low}]
        set line [format "%-3s %8.3f fF  %-3s %8.3f fF  %5.1f %%" $first $a $second $b [expr {100 * $excess}]]
        if {$pair in $gated} {
            if {$excess > $limit + 1e-9} {
                lappend failures [format "%s and %s differ by %.1f %%, more than %.0f %%" \
                    $first $second [expr {100 * $excess}] [expr {100 * $limit}]]
                append line "  over"
            }
        } else {
            append line "  printed only"
        }
        lappend lines $line
    }
    return [list $lines $failures]
}
