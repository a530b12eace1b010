# gm_cell parameters, test case: a variant that gm_cell does not draw
set kit sky130
set cell gm_cell
set variant telescopic
set devices {
    tail     {type nmos  w 2    l 1   nf 2}
    pair     {type nmos  w 1.5  l 0.5 nf 2}
    ncascode {type nmos  w 1    l 0.5 nf 2}
    sink     {type nmos  w 1.5  l 1   nf 2}
    pcascode {type pmos  w 3    l 0.5 nf 2}
    load     {type pmos  w 2.5  l 0.75 nf 4}
    rs       {type rpoly w 0.35 l 3.3}
    cs       {type mim w 3 l 3}
}
set bench {allowance 0.3 vcn_offset -0.2 replica_load 2 replica_cascode 1 iside 20e-6 itail 20e-6 iload 20e-6}
set target {gm_us 50}
