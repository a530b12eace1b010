# bias for sky130: written by bin/gadsize support spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell bias
set variant bias

set devices {
    bn1       {type nmos w 4 l 1 nf 1}
    bn2       {type nmos w 4 l 1 nf 4}
    rb        {type rpoly w 1.41 l 50 pieces 2}
    bpmos     {type pmos w 4 l 2 nf 4}
    su1       {type pmos w 0.5 l 20 nf 1}
    su2       {type nmos w 4 l 1 nf 1}
    su3       {type nmos w 0.5 l 1 nf 1}
    tpair     {type nmos w 4 l 0.35 nf 2}
    ttail     {type nmos w 4 l 1 nf 3}
    vload     {type pmos w 4 l 0.5 nf 10}
    vcasc     {type pmos w 4 l 0.35 nf 1}
    vsink     {type nmos w 3.55 l 1 nf 4}
    lload     {type pmos w 4 l 0.5 nf 2}
    lcasc     {type pmos w 4 l 0.35 nf 2}
    lsink     {type nmos w 2.79 l 1 nf 1}
}

set bench {
    iref       5e-06
    legs       7
    tail_legs  5
    load_fraction 0.8
    ratio_gm_cell 10
    ratio_gm_unit 1.03061
    ratio_gmg  13.5133
    ratio_gmq_tune 0.470946
    ratio_gmg_tune 5.9339
    load_nominal 1
    fold       0
    iref_low   3.37007e-06
    iref_high  6.66861e-06
    vbn_low    0.562756
    vbn_high   0.860069
    vcm_low    0.931549
    vcm_high   1.17163
    vcn_low    1.23859
    vcn_high   1.7824
    vcp_low    0.170778
    vcp_high   0.764688
    vcmc_low   0.33711
    vcmc_high  0.927579
}

set target {
    iref_ua 5
}
