* gmq_tune for sg13g2: netlisted by xschem from xschem/gm_tune.sch with bin/gadsize netlist sg13g2 gmq_tune, do not edit
.subckt gmq_tune outp outn inp inn vbn vcn vcp vcmc q0 q1 q2 q3 q4 vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I q0:I q1:I q2:I q3:I q4:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMPC1 outn vcp p1 vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMPL2 p2 vcmc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMPC2 outp vcp p2 vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMCF1 outn vcn a1f vss sg13_lv_nmos w=2.4u l=0.5u ng=4
XMF1 a1f inp s1 vss sg13_lv_nmos w=2.4u l=2u ng=4
XMT1 s1 vbn vss vss sg13_lv_nmos w=2u l=1u ng=2
XMCF2 outp vcn a2f vss sg13_lv_nmos w=2.4u l=0.5u ng=4
XMF2 a2f inn s2 vss sg13_lv_nmos w=2.4u l=2u ng=4
XMT2 s2 vbn vss vss sg13_lv_nmos w=2u l=1u ng=2
XMS1_0 outn gs0 a10 vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XMX1_0 outp gx0 a10 vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XM1_0 a10 inp s1 vss sg13_lv_nmos w=0.6u l=2u ng=1
XMS2_0 outp gs0 a20 vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XMX2_0 outn gx0 a20 vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XM2_0 a20 inn s2 vss sg13_lv_nmos w=0.6u l=2u ng=1
XMIP0 qb0 q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN0 qb0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDSP0 gs0 qb0 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDSN0 gs0 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDXP0 gx0 q0 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDXN0 gx0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1_1 outn gs1 a11 vss sg13_lv_nmos w=1.2u l=0.5u ng=2
XMX1_1 outp gx1 a11 vss sg13_lv_nmos w=1.2u l=0.5u ng=2
XM1_1 a11 inp s1 vss sg13_lv_nmos w=1.2u l=2u ng=2
XMS2_1 outp gs1 a21 vss sg13_lv_nmos w=1.2u l=0.5u ng=2
XMX2_1 outn gx1 a21 vss sg13_lv_nmos w=1.2u l=0.5u ng=2
XM2_1 a21 inn s2 vss sg13_lv_nmos w=1.2u l=2u ng=2
XMIP1 qb1 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN1 qb1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDSP1 gs1 qb1 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDSN1 gs1 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDXP1 gx1 q1 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDXN1 gx1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1_2 outn gs2 a12 vss sg13_lv_nmos w=2.4u l=0.5u ng=4
XMX1_2 outp gx2 a12 vss sg13_lv_nmos w=2.4u l=0.5u ng=4
XM1_2 a12 inp s1 vss sg13_lv_nmos w=2.4u l=2u ng=4
XMS2_2 outp gs2 a22 vss sg13_lv_nmos w=2.4u l=0.5u ng=4
XMX2_2 outn gx2 a22 vss sg13_lv_nmos w=2.4u l=0.5u ng=4
XM2_2 a22 inn s2 vss sg13_lv_nmos w=2.4u l=2u ng=4
XMIP2 qb2 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN2 qb2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDSP2 gs2 qb2 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDSN2 gs2 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDXP2 gx2 q2 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDXN2 gx2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1_3 outn gs3 a13 vss sg13_lv_nmos w=4.8u l=0.5u ng=8
XMX1_3 outp gx3 a13 vss sg13_lv_nmos w=4.8u l=0.5u ng=8
XM1_3 a13 inp s1 vss sg13_lv_nmos w=4.8u l=2u ng=8
XMS2_3 outp gs3 a23 vss sg13_lv_nmos w=4.8u l=0.5u ng=8
XMX2_3 outn gx3 a23 vss sg13_lv_nmos w=4.8u l=0.5u ng=8
XM2_3 a23 inn s2 vss sg13_lv_nmos w=4.8u l=2u ng=8
XMIP3 qb3 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN3 qb3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDSP3 gs3 qb3 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDSN3 gs3 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDXP3 gx3 q3 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDXN3 gx3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1_4 outn gs4 a14 vss sg13_lv_nmos w=9.6u l=0.5u ng=16
XMX1_4 outp gx4 a14 vss sg13_lv_nmos w=9.6u l=0.5u ng=16
XM1_4 a14 inp s1 vss sg13_lv_nmos w=9.6u l=2u ng=16
XMS2_4 outp gs4 a24 vss sg13_lv_nmos w=9.6u l=0.5u ng=16
XMX2_4 outn gx4 a24 vss sg13_lv_nmos w=9.6u l=0.5u ng=16
XM2_4 a24 inn s2 vss sg13_lv_nmos w=9.6u l=2u ng=16
XMIP4 qb4 q4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN4 qb4 q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDSP4 gs4 qb4 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDSN4 gs4 qb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDXP4 gx4 q4 vcn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDXN4 gx4 q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRS s1 s2 vss rppd w=1u l=150u b=0
XCS s1 s2 cap_cmim w=2u l=2u
.ends
