# gm_cell on sky130, sized from a hand calculation for Gm = 126 uS at tt

# Gm = (gm/2)/(1 + N) with N = gm Rs/2 (current into outp per differential volt).
# The pair's body sits at vss, so the source sees gm + gmb. At the tt operating
# point of bench/gm.sp the pair has gm = 713 uS and gmb = 137 uS, and the
# 7.8 um res_high_po_0p69 gives Rs = 4.20 kOhm, so N = 1.79 and Gm = 128 uS.
# Widths are per finger, in um. The pair is drawn as two units of nf/2 each.
set kit sky130
set cell gm_cell

set devices {
    tail     {type nmos  w 4    l 1   nf 4}
    pair     {type nmos  w 4    l 0.5 nf 4}
    ncascode {type nmos  w 3    l 0.35 nf 2}
    pcascode {type pmos  w 4    l 0.5 nf 8}
    load     {type pmos  w 4    l 0.5 nf 8}
    rs       {type rpoly w 0.69 l 7.8}
}

# bias of the cell bench: common mode of inputs and outputs, cascode gates
# relative to the common mode and to the load gate, tail current per side
set bench {
    vcm        1.05
    vcn_offset 0.3
    vcp_offset 0.3
    iside      50e-6
}

set target {
    gm_us 126
}
