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

    # ng's diode between the two sources, over two rows where their units
    # split evenly
    set sources {p source {ng vdd pp} diode gdiode {ng vdd qg} n source {ng vdd pn}}
    if {[rows::shareable $sources]} {
        set source_rows [rows::cross $sources vdd]
    } else {
        set source_rows [list [rows::group $sources vdd]]
    }
    set widest [tcl::mathfunc::max {*}[lmap slots $source_rows {rows::width pmos $slots}]]

    # nh's diode and its mirror into ng, over two rows as well where one
    # would be wider than the sources' rows
    set mirror {diode hdiode {nh vdd nh} mirror hmirror {nh vdd ng}}
    set mirror_rows [list [rows::group $mirror vdd]]
    if {[rows::width pmos [lindex $mirror_rows 0]] > $widest && [rows::shareable $mirror]} {
        set mirror_rows [rows::cross $mirror vdd]
    }

    foreach slots [concat $mirror_rows $source_rows] {
        rows::row pmos $slots
    }

    # cascodes, the diode's between the sources'
    rows::row pmos [rows::group {p scascode {vcp pp outp} diode gcascode {vcp qg ng} n scascode {vcp pn outn}} vdd]

    return [rows::draw $directory]
}
