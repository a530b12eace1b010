# gm_cell parameters, test case: the tail length is zero
set kit sky130
set cell gm_cell
set devices {
    tail     {type nmos  w 4    l 0   nf 4}
    pair     {type nmos  w 4    l 0.5 nf 4}
    ncascode {type nmos  w 4    l 0.5 nf 4}
    pcascode {type pmos  w 4    l 0.5 nf 8}
    load     {type pmos  w 4    l 0.5 nf 8}
    rs       {type rpoly w 0.69 l 7.8}
    cs       {type mim w 3 l 3}
}
set bench {allowance 0.3 vcn_offset 0.25 replica_load 2 replica_cascode 1 iside 50e-6 itail 50e-6 iload 50e-6}
set target {gm_us 126}
