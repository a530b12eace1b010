# cm_ref layout: the resistors, the pair between dummies and the legs in common centroid

source [file join [file dirname [info script]] rows.tcl]

namespace eval cm_ref {
    variable ports {vcm vcn pb vdd vss}
}

proc cm_ref::build {directory name} {
    variable ports
    rows::reset $name $ports

    # Above vcm, vcn takes a second leg and sits on rcn_above over vcm.
    # Below it, one leg feeds vcm and rcn_below drops to the pair's drain.
    set below [expr {[gadsize::variant $name] eq "cm_ref_below"}]
    if {$below} {
        rows::row res [list [rows::resistor rallow vss sr] [rows::resistor rcn_below vcm vcn]]
        rows::row nmos [rows::group {pair pair {vcm sr vcn}} vss]
        rows::row pmos [rows::group {a leg {pb vdd vcm}} vdd]
    } else {
        rows::row res [list [rows::resistor rallow vss sr] [rows::resistor rcn_above vcm vcn]]
        rows::row nmos [rows::group {pair pair {vcm sr vcm}} vss]
        rows::row pmos [rows::group {a leg {pb vdd vcm} b leg {pb vdd vcn}} vdd]
    }
    return [rows::draw $directory]
}
