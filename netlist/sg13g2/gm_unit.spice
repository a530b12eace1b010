* gm_unit for sg13g2: netlisted by xschem from xschem/gm_cell.sch with bin/gadsize netlist sg13g2 gm_unit, do not edit
.subckt gm_unit outp outn inp inn vbn vcn vcp vcmc vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sg13_lv_pmos w=16.36u l=1u ng=4
XMPC1 outn vcp p1 vdd sg13_lv_pmos w=17.64u l=0.75u ng=4
XMC1 outn vcn d1 vss sg13_lv_nmos w=6.68u l=2u ng=2
XM1 p1 inp s1 vss sg13_lv_nmos w=5.94u l=1u ng=2
XMT1 s1 vbn vss vss sg13_lv_nmos w=4.09u l=1u ng=1
XMS1 d1 vbn vss vss sg13_lv_nmos w=4.46u l=2u ng=1
XMPL2 p2 vcmc vdd vdd sg13_lv_pmos w=16.36u l=1u ng=4
XMPC2 outp vcp p2 vdd sg13_lv_pmos w=17.64u l=0.75u ng=4
XMC2 outp vcn d2 vss sg13_lv_nmos w=6.68u l=2u ng=2
XM2 p2 inn s2 vss sg13_lv_nmos w=5.94u l=1u ng=2
XMT2 s2 vbn vss vss sg13_lv_nmos w=4.09u l=1u ng=1
XMS2 d2 vbn vss vss sg13_lv_nmos w=4.46u l=2u ng=1
XRS s1 s2 vss rppd w=1u l=205.04u b=0
XCS s1 s2 cap_cmim w=2.87u l=2.87u
.ends
