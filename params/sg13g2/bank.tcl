# bank for sg13g2: written by bin/gadsize size spec/if_biquad.tcl sg13g2, do not edit
set kit sg13g2
set cell bank
set variant bank

set devices {
    fixed     {type mim w 18.45 l 18.45}
    c0        {type mim w 7.5 l 7.5}
    c1        {type mim w 10.63 l 10.63}
    c2        {type mim w 15.06 l 15.06}
    c3        {type mim w 21.32 l 21.32}
    c4        {type mim w 21.32 l 21.32}
    sw0       {type nmos w 4 l 0.13 nf 7}
    sw1       {type nmos w 4 l 0.13 nf 14}
    sw2       {type nmos w 4 l 0.13 nf 28}
    sw3       {type nmos w 8 l 0.13 nf 28}
    sw4       {type nmos w 12 l 0.13 nf 37}
    pull0     {type pmos w 0.37 l 0.13 nf 1}
    pull1     {type pmos w 0.73 l 0.13 nf 1}
    pull2     {type pmos w 1.46 l 0.13 nf 1}
    pull3     {type pmos w 2.92 l 0.13 nf 1}
    pull4     {type pmos w 2.89 l 0.13 nf 2}
}

set bench {
    step_ff    85.6494
    fixed_ff   2053.14
    residual   0.174214
}

set target {
    least_ff 2656.9
    most_ff 4566.8
}
