# cm_loop layout: the sensing pairs over their tails, the PMOS mirrors and sources, their cascodes

source [file join [file dirname [info script]] rows.tcl]

namespace eval cm_loop {
    variable ports {outp outn sensep sensen vcm vbn vcp vdd vss}
}

proc cm_loop::build {directory name} {
    variable ports
    rows::reset $name $ports

    # The node-side devices of both pairs drain to nh and the reference
    # side to ng. Pair A senses outp, pair B outn.
    rows::row nmos [concat \
        [rows::group {a1 dda {sensep sa nh} a2 dda {vcm sa ng} b2 dda {vcm sb ng} b1 dda {sensen sb nh}} vss] \
        [rows::apart [rows::group {ta dtail {vbn vss sa} tb dtail {vbn vss sb}} vss]]]

    # nh's diode and its mirror into ng
    rows::row pmos [rows::group {diode hdiode {nh vdd nh} mirror hmirror {nh vdd ng}} vdd]

    # ng's diode between the two sources
    rows::row pmos [rows::group {p source {ng vdd pp} diode gdiode {ng vdd qg} n source {ng vdd pn}} vdd]

    # cascodes, the diode's between the sources'
    rows::row pmos [rows::group {p scascode {vcp pp outp} diode gcascode {vcp qg ng} n scascode {vcp pn outn}} vdd]

    return [rows::draw $directory]
}
