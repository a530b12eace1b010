# gm_cell for sky130: written by bin/gadsize size sky130, do not edit
set kit sky130
set cell gm_cell
set variant cascode

set devices {
    tail      {type nmos w 4 l 1 nf 4}
    load      {type pmos w 4 l 0.5 nf 8}
    pcascode  {type pmos w 4 l 0.35 nf 13}
    pair      {type nmos w 4 l 0.35 nf 4}
    ncascode  {type nmos w 4 l 0.35 nf 1}
    rs        {type rpoly w 0.69 l 8.64}
    cs        {type mim w 3 l 3}
}

set bench {
    allowance  0.297
    vcn_offset 0.514
    vcp_offset 0.207
    iside      5e-05
    itail      5e-05
}

set target {
    gm_us 126
    swing 0.2
}
