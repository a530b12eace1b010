# cm_ref layout: the resistors across the cell, the pair between dummies and the legs in common centroid

source [file join [file dirname [info script]] rows.tcl]

namespace eval cm_ref {
    variable ports {vcm vcn pb vdd vss}
}

# legs of the reference into one node, as its parameters count them
proc cm_ref::legs {name node} {
    set bench [dict get $gadsize::params($name) bench]
    if {![dict exists $bench ${node}_legs]} {
        error "$name: the parameters give no count of the legs into $node"
    }
    return [dict get $bench ${node}_legs]
}

proc cm_ref::build {directory name} {
    variable ports
    rows::reset $name $ports

    # Above vcm, vcn takes legs of its own and sits on rcn_above over vcm.
    # Below it, the legs feed vcm and rcn_below drops to the pair's drain.
    set below [expr {[gadsize::variant $name] eq "cm_ref_below"}]
    set resistor [expr {$below ? "rcn_below" : "rcn_above"}]
    set drain [expr {$below ? "vcn" : "vcm"}]
    rows::row across [list [rows::resistor rallow vss sa]]
    rows::row across [list [rows::resistor $resistor vcm vcn]]
    rows::row nmos [rows::group [list pair pair [list vcm sa $drain]] vss]

    set legs {}
    set copies {}
    foreach node {vcm vcn} {
        set count [legs $name $node]
        if {$count > 0} {
            lappend legs $node leg [list pb vdd $node]
            dict set copies $node $count
        }
    }
    # the legs over two rows where every node's units split evenly
    if {[rows::shareable $legs $copies]} {
        foreach slots [rows::cross $legs vdd $copies] {
            rows::row pmos $slots
        }
    } else {
        rows::row pmos [rows::group $legs vdd $copies]
    }
    return [rows::draw $directory]
}
