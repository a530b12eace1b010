# Magic drawing procedures of the SG13G2 kit, read after kits/sg13g2.tcl

# Draws one MOS device with the kit's generator, gate contacts on one
# side (gate top or bottom) or on both, and no vias, and returns its
# geometry relative to the diffusion centre. The generator centres the outline, which includes
# the gate contact row, so the diffusion sits off the cell origin.
proc kit::magic_mos {type w l nf gate} {
    variable magic_generators
    variable magic_mos_limits
    if {$l < [dict get $magic_mos_limits l] - 1e-9} {
        error "kit: sg13g2 has no gate shorter than [dict get $magic_mos_limits l] um, not $l"
    }
    if {$w < [dict get $magic_mos_limits w] - 1e-9} {
        error [format "kit: fingers narrower than %.2f um get dogbone contacts,\
            which magic_mos does not model" [dict get $magic_mos_limits w]]
    }
    set rules $::sg13g2::ruleset
    set contact [dict get $rules contact_size]
    set offset [dict get $rules gate_to_diffcont]
    set diff_surround [dict get $rules diff_surround]
    set poly_surround [dict get $rules poly_surround]
    set metal_surround [dict get $rules metal_surround]

    set top [expr {$gate eq "top"}]
    set both [expr {$gate eq "both"}]
    set cell [magic::gencell_makecell [dict get $magic_generators $type] \
        w $w l $l nf $nf m 1 guard 0 topc [expr {$top || $both}] botc [expr {!$top || $both}] \
        viasrc 0 viadrn 0 viagate 0]
    set pitch [expr {$l + 2 * $offset}]
    set head [expr {$contact / 2.0 + $diff_surround}]
    set width [expr {$nf * $pitch + 2 * $head}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {-$width / 2.0 + $head + $k * $pitch}]
    }
    set sign [expr {$top || $both ? 1 : -1}]
    set gate_y [expr {$sign * ($w / 2.0 + [dict get $rules gate_to_polycont])}]
    set pad [expr {max($l - 2 * $poly_surround, $contact) / 2.0 + $metal_surround}]
    set first [expr {[lindex $strips 0] + $offset + $l / 2.0}]
    set last [expr {[lindex $strips end] - $offset - $l / 2.0}]
    set gate_edge [expr {abs($gate_y) + $contact / 2.0 + $poly_surround}]
    set far_edge [expr {$w / 2.0 + [dict get $rules gate_extension]}]
    set upper [expr {$top || $both ? $gate_edge : $far_edge}]
    set lower [expr {$top && !$both ? -$far_edge : -$gate_edge}]
    return [dict create cell $cell width $width w [expr {double($w)}] strips $strips \
        strip_half [expr {$w / 2.0 - $diff_surround}] gate_y $gate_y \
        gate_x0 [expr {$first - $pad}] gate_x1 [expr {$last + $pad}] \
        top $upper bottom $lower origin [expr {($upper + $lower) / 2.0}]]
}

# Draws an rppd resistor, body along y, and returns its geometry relative
# to its centre. Terminals are the first-metal pads over the end contacts.
# Single contacts, not bars, keep the deck's CntB rules away.
proc kit::magic_resistor {w l} {
    variable magic_generators
    if {$w < 0.5 - 1e-9 || $l < 0.5 - 1e-9} {
        error "kit: rppd is at least 0.5 um wide and long, not $w x $l um"
    }
    set cell [magic::gencell_makecell [dict get $magic_generators rpoly] \
        w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 snake 0]

    # As the generator draws it: the contact centre 0.28 um beyond the body
    # and the poly head 0.15 um beyond that.
    set contact [expr {$l / 2.0 + 0.28}]
    set half_cut [expr {[dict get $::sg13g2::ruleset contact_size] / 2.0}]
    return [dict create cell $cell width [expr {double($w)}] \
        length [expr {2 * ($contact + 0.15)}] \
        pad_y0 [expr {$contact - $half_cut}] pad_y1 [expr {$contact + $half_cut}]]
}

# Draws a cap_cmim and returns its geometry relative to its centre as
# {x0 y0 x1 y1} boxes: plate (the Metal5 bottom plate), capacitor and
# contact (the top contact, joined on TopMetal1).
proc kit::magic_capacitor {w l} {
    variable magic_generators
    set cell [magic::gencell_makecell [dict get $magic_generators mim] \
        w $w l $l nx 1 ny 1 guard 0]
    set x [expr {$w / 2.0}]
    set y [expr {$l / 2.0}]
    return [dict create cell $cell \
        plate [list [expr {-$x - 0.6}] [expr {-$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]] \
        capacitor [list -$x -$y $x $y] \
        contact [list [expr {-$x + 0.2}] [expr {-$y + 0.2}] [expr {$x - 0.2}] [expr {$y - 0.2}]]]
}

# Rectangles of a contacted substrate (ptap) or well (ntap) tap strip,
# as {layer x0 y0 x1 y1} in um. Contacts land on first metal directly, so
# where wires cross the strip (clear, spans along it) the contact row and
# its metal are broken, and the diffusion joins the pieces.
proc kit::magic_tap {type x0 y0 x1 y1 {clear {}}} {
    switch -- $type {
        ptap { set diffusion psd; set contact psc }
        ntap { set diffusion nsd; set contact nsc }
    }
    set half_cut 0.08
    set enclosure 0.12
    set metal_grow 0.05
    set metal_space 0.25

    set rectangles [list [list $diffusion $x0 $y0 $x1 $y1]]
    set along [expr {$x1 - $x0 >= $y1 - $y0}]
    if {$along} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set start $x0
        set end $x1
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set start $y0
        set end $y1
    }

    # pieces of the contact row between the crossings
    set pieces {}
    set from [expr {$start + $enclosure}]
    foreach span [lsort -real -index 0 $clear] {
        lassign $span a b
        lappend pieces [list $from [expr {$a - $metal_space - $metal_grow}]]
        set from [expr {$b + $metal_space + $metal_grow}]
    }
    lappend pieces [list $from [expr {$end - $enclosure}]]

    foreach piece $pieces {
        lassign $piece a b
        if {$b - $a < 2 * $half_cut} {
            continue
        }
        set cut [list $a [expr {$middle - $half_cut}] $b [expr {$middle + $half_cut}]]
        set metal [list [expr {$a - $metal_grow}] [expr {$middle - $half_cut - $metal_grow}] \
            [expr {$b + $metal_grow}] [expr {$middle + $half_cut + $metal_grow}]]
        if {!$along} {
            lassign $cut p q r s
            set cut [list $q $p $s $r]
            lassign $metal p q r s
            set metal [list $q $p $s $r]
        }
        lappend rectangles [list $contact {*}$cut] [list metal1 {*}$metal]
    }
    return $rectangles
}

# Magic writes rppd without its EXTBlock (111/0), without which neither
# the deck nor extraction sees a resistor. The layer is added to the GDS
# over every poly resistor, body and heads, grown by 0.18 um (Rppd.d).
# A cell whose parameters name no resistor is left as it is.
proc kit::magic_finish {gds {resistors 1}} {
    if {!$resistors} {
        return $gds
    }
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
if body.is_empty():
    sys.exit("no poly resistor body (128/0) in " + sys.argv[1])
resistors = (poly + body).merged().interacting(body)
extblock = resistors.sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(sys.argv[1])
}
    if {[catch {exec $python -c $script $gds 2>@1} message]} {
        error "kit: adding EXTBlock to $gds failed: $message"
    }
    return $gds
}
