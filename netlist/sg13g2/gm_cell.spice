* gm_cell for sg13g2: netlisted by xschem from xschem/gm_cell.sch with bin/gadsize netlist sg13g2 gm_cell, do not edit
.subckt gm_cell outp outn inp inn vbn vcn vcp vcmc vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sg13_lv_pmos w=88u l=0.5u ng=22
XMPC1 outn vcp p1 vdd sg13_lv_pmos w=76u l=0.3u ng=19
XMC1 outn vcn d1 vss sg13_lv_nmos w=36u l=1u ng=9
XM1 p1 inp s1 vss sg13_lv_nmos w=64u l=1u ng=16
XMT1 s1 vbn vss vss sg13_lv_nmos w=44u l=1u ng=11
XMS1 d1 vbn vss vss sg13_lv_nmos w=24u l=1u ng=6
XMPL2 p2 vcmc vdd vdd sg13_lv_pmos w=88u l=0.5u ng=22
XMPC2 outp vcp p2 vdd sg13_lv_pmos w=76u l=0.3u ng=19
XMC2 outp vcn d2 vss sg13_lv_nmos w=36u l=1u ng=9
XM2 p2 inn s2 vss sg13_lv_nmos w=64u l=1u ng=16
XMT2 s2 vbn vss vss sg13_lv_nmos w=44u l=1u ng=11
XMS2 d2 vbn vss vss sg13_lv_nmos w=24u l=1u ng=6
XRS s1 s2 vss rppd w=1u l=20.45u b=0
XCS s1 s2 cap_cmim w=9.42u l=9.42u
.ends
