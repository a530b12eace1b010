# bank for sg13g2: written by bin/gadsize size spec/if_biquad.tcl sg13g2, do not edit
set kit sg13g2
set cell bank
set variant bank

set devices {
    fixed     {type mim w 17.46 l 17.46}
    c0        {type mim w 7.73 l 7.73}
    c1        {type mim w 10.96 l 10.96}
    c2        {type mim w 15.52 l 15.52}
    c3        {type mim w 21.97 l 21.97}
    c4        {type mim w 21.97 l 21.97}
    sw0       {type nmos w 4 l 0.13 nf 8}
    sw1       {type nmos w 4 l 0.13 nf 15}
    sw2       {type nmos w 4 l 0.13 nf 30}
    sw3       {type nmos w 8 l 0.13 nf 30}
    sw4       {type nmos w 12 l 0.13 nf 39}
    pull0     {type pmos w 0.45 l 0.13 nf 1}
    pull1     {type pmos w 0.84 l 0.13 nf 1}
    pull2     {type pmos w 1.67 l 0.13 nf 1}
    pull3     {type pmos w 3.33 l 0.13 nf 1}
    pull4     {type pmos w 3.24 l 0.13 nf 2}
}

set bench {
    step_ff    90.9259
    fixed_ff   1839.57
    residual   0.224308
}

set target {
    least_ff 2656.91
    most_ff 4566.8
}
