* gm_cell for sg13g2: netlisted by xschem from xschem/gm_cell.sch with bin/gadsize netlist sg13g2 gm_cell, do not edit
.subckt gm_cell outp outn inp inn vbn vcn vcp vcmc vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMPC1 outn vcp p1 vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMC1 outn vcn d1 vss sg13_lv_nmos w=6u l=0.13u ng=2
XM1 p1 inp s1 vss sg13_lv_nmos w=32u l=1u ng=8
XMT1 s1 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
XMS1 d1 vbn vss vss sg13_lv_nmos w=12u l=1u ng=4
XMPL2 p2 vcmc vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMPC2 outp vcp p2 vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMC2 outp vcn d2 vss sg13_lv_nmos w=6u l=0.13u ng=2
XM2 p2 inn s2 vss sg13_lv_nmos w=32u l=1u ng=8
XMT2 s2 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
XMS2 d2 vbn vss vss sg13_lv_nmos w=12u l=1u ng=4
XRS s1 s2 vss rppd w=1u l=15u b=0
.ends
