# gm_cell for sg13g2: written by bin/gadsize size sg13g2, do not edit
set kit sg13g2
set cell gm_cell
set variant folded

set devices {
    tail      {type nmos w 4 l 1 nf 13}
    load      {type pmos w 4 l 0.5 nf 22}
    ncascode  {type nmos w 4 l 1 nf 9}
    sink      {type nmos w 4 l 1 nf 7}
    pair      {type nmos w 4 l 1 nf 16}
    pcascode  {type pmos w 4 l 0.3 nf 19}
    rs        {type rpoly w 1 l 20.59}
    cs        {type mim w 9 l 9}
}

set bench {
    allowance  0.24
    vcn_offset -0.03
    vcp_offset 0.215
    iside      7.69231e-05
    itail      5e-05
}

set target {
    gm_us 126
    swing 0.1
}
