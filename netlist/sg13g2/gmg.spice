* gmg for sg13g2: netlisted by xschem from xschem/gm_cell.sch with bin/gadsize netlist sg13g2 gmg, do not edit
.subckt gmg outp outn inp inn vbn vcn vcp vcmc vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sg13_lv_pmos w=243.39u l=1u ng=61
XMPC1 outn vcp p1 vdd sg13_lv_pmos w=262.68u l=0.75u ng=66
XMC1 outn vcn d1 vss sg13_lv_nmos w=99.5u l=2u ng=25
XM1 p1 inp s1 vss sg13_lv_nmos w=88.44u l=1u ng=22
XMT1 s1 vbn vss vss sg13_lv_nmos w=60.9u l=1u ng=15
XMS1 d1 vbn vss vss sg13_lv_nmos w=66.3u l=2u ng=17
XMPL2 p2 vcmc vdd vdd sg13_lv_pmos w=243.39u l=1u ng=61
XMPC2 outp vcp p2 vdd sg13_lv_pmos w=262.68u l=0.75u ng=66
XMC2 outp vcn d2 vss sg13_lv_nmos w=99.5u l=2u ng=25
XM2 p2 inn s2 vss sg13_lv_nmos w=88.44u l=1u ng=22
XMT2 s2 vbn vss vss sg13_lv_nmos w=60.9u l=1u ng=15
XMS2 d2 vbn vss vss sg13_lv_nmos w=66.3u l=2u ng=17
XRS s1 s2 vss rppd w=1u l=14.46u b=0
XCS s1 s2 cap_cmim w=11.08u l=11.08u
.ends
