# bank for sky130: written by bin/gadsize size spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell bank
set variant bank

set devices {
    fixed     {type mim w 16.85 l 16.85}
    c0        {type mim w 6.7 l 6.7}
    c1        {type mim w 9.53 l 9.53}
    c2        {type mim w 13.55 l 13.55}
    c3        {type mim w 19.22 l 19.22}
    c4        {type mim w 19.22 l 19.22}
    sw0       {type nmos w 4 l 0.15 nf 9}
    sw1       {type nmos w 4 l 0.15 nf 17}
    sw2       {type nmos w 4 l 0.15 nf 34}
    sw3       {type nmos w 8 l 0.15 nf 33}
    sw4       {type nmos w 12 l 0.15 nf 44}
    pull0     {type pmos w 0.85 l 0.15 nf 1}
    pull1     {type pmos w 1.59 l 0.15 nf 1}
    pull2     {type pmos w 3.18 l 0.15 nf 1}
    pull3     {type pmos w 3.09 l 0.15 nf 2}
    pull4     {type pmos w 3.09 l 0.15 nf 4}
}

set bench {
    step_ff    93.7692
    fixed_ff   2312.2
    residual   0.120609
}

set target {
    least_ff 2827.52
    most_ff 5054.11
}
