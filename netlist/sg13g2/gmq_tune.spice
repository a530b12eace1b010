* gmq_tune for sg13g2: netlisted by xschem from xschem/gm_tune.sch with bin/gadsize netlist sg13g2 gmq_tune, do not edit
.subckt gmq_tune outp outn inp inn vbn vcn vcp vcmc q0 q1 q2 q3 q4 vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I q0:I q1:I q2:I q3:I q4:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sg13_lv_pmos w=25.32u l=1.5u ng=6
XMPC1 outn vcp p1 vdd sg13_lv_pmos w=46.44u l=1u ng=12
XMPL2 p2 vcmc vdd vdd sg13_lv_pmos w=25.32u l=1.5u ng=6
XMPC2 outp vcp p2 vdd sg13_lv_pmos w=46.44u l=1u ng=12
XMF1 a1f inp s1 vss sg13_lv_nmos w=4u l=2u ng=4
XMT1 s1 vbn vss vss sg13_lv_nmos w=2.12u l=1u ng=1
XMF2 a2f inn s2 vss sg13_lv_nmos w=4u l=2u ng=4
XMT2 s2 vbn vss vss sg13_lv_nmos w=2.12u l=1u ng=1
XM1_0 a10 inp s1 vss sg13_lv_nmos w=1u l=2u ng=1
XM2_0 a20 inn s2 vss sg13_lv_nmos w=1u l=2u ng=1
XMIP0 qb0 q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN0 qb0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_1 a11 inp s1 vss sg13_lv_nmos w=2u l=2u ng=2
XM2_1 a21 inn s2 vss sg13_lv_nmos w=2u l=2u ng=2
XMIP1 qb1 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN1 qb1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_2 a12 inp s1 vss sg13_lv_nmos w=4u l=2u ng=4
XM2_2 a22 inn s2 vss sg13_lv_nmos w=4u l=2u ng=4
XMIP2 qb2 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN2 qb2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_3 a13 inp s1 vss sg13_lv_nmos w=8u l=2u ng=8
XM2_3 a23 inn s2 vss sg13_lv_nmos w=8u l=2u ng=8
XMIP3 qb3 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN3 qb3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1_4 a14 inp s1 vss sg13_lv_nmos w=16u l=2u ng=16
XM2_4 a24 inn s2 vss sg13_lv_nmos w=16u l=2u ng=16
XMIP4 qb4 q4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN4 qb4 q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRS s1 s2 vss rppd w=0.5u l=263.64u b=0
XCS s1 s2 cap_cmim w=5.78u l=5.78u
XMC1 outn vcn d1 vss sg13_lv_nmos w=6.6u l=1u ng=2
XMK1 d1 vbn vss vss sg13_lv_nmos w=4.4u l=1u ng=1
XMC2 outp vcn d2 vss sg13_lv_nmos w=6.6u l=1u ng=2
XMK2 d2 vbn vss vss sg13_lv_nmos w=4.4u l=1u ng=1
XMWF1 a1f vss p1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
XMWF2 a2f vss p2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
XMWS1_0 a10 qb0 p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMWX1_0 a10 q0 p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMWS2_0 a20 qb0 p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMWX2_0 a20 q0 p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMWS1_1 a11 qb1 p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMWX1_1 a11 q1 p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMWS2_1 a21 qb1 p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMWX2_1 a21 q1 p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMWS1_2 a12 qb2 p1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
XMWX1_2 a12 q2 p2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
XMWS2_2 a22 qb2 p2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
XMWX2_2 a22 q2 p1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
XMWS1_3 a13 qb3 p1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=8
XMWX1_3 a13 q3 p2 vdd sg13_lv_pmos w=4.8u l=0.13u ng=8
XMWS2_3 a23 qb3 p2 vdd sg13_lv_pmos w=4.8u l=0.13u ng=8
XMWX2_3 a23 q3 p1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=8
XMWS1_4 a14 qb4 p1 vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
XMWX1_4 a14 q4 p2 vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
XMWS2_4 a24 qb4 p2 vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
XMWX2_4 a24 q4 p1 vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
.ends
