# cm_ref for sky130: a test case whose bench entries give no count of the vcn legs
set kit sky130
set cell cm_ref
set variant cm_ref

set devices {
    leg       {type pmos w 4 l 2 nf 4}
    pair      {type nmos w 4 l 0.35 nf 2}
    rallow    {type rpoly w 1.41 l 45.87 pieces 2}
    rcn_above {type rpoly w 1.41 l 422.91 pieces 18}
}

set bench {
    legs       5
    vcm_legs   4
    allowance  0.278
    vcn_offset 0.512
}

set target {
    vcn_offset 0.512
}
