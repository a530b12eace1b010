# gm_cell parameters, test case: Rs = 6.5 kOhm from the plan's first formula Gm = gm/(1 + gm Rs) at gm = 703 uS
set kit sky130
set cell gm_cell
set devices {
    tail     {type nmos  w 4    l 1   nf 4}
    pair     {type nmos  w 4    l 0.5 nf 4}
    ncascode {type nmos  w 3    l 0.35 nf 2}
    pcascode {type pmos  w 4    l 0.5 nf 8}
    load     {type pmos  w 4    l 0.5 nf 8}
    rs       {type rpoly w 0.69 l 12.1}
    cs       {type mim w 3 l 3}
}
set bench {allowance 0.3 vcn_offset 0.3 replica_load 2 replica_cascode 1 iside 50e-6 itail 50e-6 iload 50e-6}
set target {gm_us 126}
