# gm_cell on sg13g2, a first guess of the folded variant until gadsize size writes this file
set kit sg13g2
set cell gm_cell
set variant folded

set devices {
    tail     {type nmos  w 4 l 1    nf 4}
    pair     {type nmos  w 4 l 1    nf 8}
    sink     {type nmos  w 3 l 1    nf 4}
    ncascode {type nmos  w 3 l 0.13 nf 2}
    pcascode {type pmos  w 4 l 0.13 nf 4}
    load     {type pmos  w 4 l 1    nf 8}
    rs       {type rpoly w 1 l 15}
}

set bench {
    vcm        0.58
    vcn_offset 0.05
    vcp_offset 0.25
    iside      88e-6
}

set target {
    gm_us 126
}
