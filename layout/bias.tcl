# bias layout: rb across the cell under the NMOS rows, the mirror and the replicas in the well

source [file join [file dirname [info script]] rows.tcl]

namespace eval bias {
    variable ports {vbn vcp vcmc pb vcm vdd vss}
}

proc bias::build {directory name} {
    variable ports
    rows::reset $name $ports

    rows::row across [list [rows::resistor rb vss rbn]]

    # beta multiplier pair in common centroid, then the start-up
    rows::row nmos [concat \
        [rows::group {k bn2 {nb1 rbn pb} one bn1 {nb1 vss nb1}} vss] \
        [rows::apart [rows::whole su2 {nb1 vss x}]] \
        [rows::apart [rows::whole su3 {x vss pb}]]]

    # tail mirror replica, and the sinks of the vcp and vcmc replicas
    rows::row nmos [concat \
        [rows::group {pair tpair {vcm m vbn}} vss] \
        [rows::apart [rows::group {tail ttail {vbn vss m}} vss]] \
        [rows::apart [rows::group {v vsink {vbn vss vcp} l lsink {vbn vss vcmc}} vss]]]

    # PMOS mirror legs in common centroid over two rows
    lassign [rows::cross {diode bpmos {pb vdd pb} leg bpmos {pb vdd nb1} tail bpmos {pb vdd vbn}} vdd \
        [list tail [dict get $gadsize::params($name) bench tail_legs]]] first second
    rows::row pmos $first
    rows::row pmos $second

    # load and cascode replicas of vcp and vcmc, and the weak start-up pull-up
    rows::row pmos [concat \
        [rows::group {vl vload {vcp vdd top} ll lload {vcmc vdd q}} vdd] \
        [rows::apart [rows::whole vcasc {vcp top vcp}]] \
        [rows::apart [rows::whole lcasc {vcp q vcmc}]] \
        [rows::apart [rows::whole su1 {vss vdd x}]]]

    return [rows::draw $directory]
}
