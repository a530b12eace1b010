* gmg_tune for sky130: netlisted by xschem from xschem/gm_tune.sch with bin/gadsize netlist sky130 gmg_tune, do not edit
.subckt gmg_tune outp outn inp inn vbn vcn vcp vcmc q0 q1 q2 q3 q4 vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I q0:I q1:I q2:I q3:I q4:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30.88 nf=8
XMPC1 outn vcp p1 vdd sky130_fd_pr__pfet_01v8 L=0.35 W=30.88 nf=8
XMPL2 p2 vcmc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30.88 nf=8
XMPC2 outp vcp p2 vdd sky130_fd_pr__pfet_01v8 L=0.35 W=30.88 nf=8
XMCF1 outn vcn a1f vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=4
XMF1 a1f inp s1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=23.72 nf=4
XMT1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=14.24 nf=4
XMCF2 outp vcn a2f vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=4
XMF2 a2f inn s2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=23.72 nf=4
XMT2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=14.24 nf=4
XMS1_0 outn gs0 a10 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMX1_0 outp gx0 a10 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XM1_0 a10 inp s1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=5.93 nf=1
XMS2_0 outp gs0 a20 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMX2_0 outn gx0 a20 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XM2_0 a20 inn s2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=5.93 nf=1
XMIP0 qb0 q0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMIN0 qb0 q0 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDSP0 gs0 qb0 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDSN0 gs0 qb0 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDXP0 gx0 q0 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDXN0 gx0 q0 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMS1_1 outn gs1 a11 vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=2
XMX1_1 outp gx1 a11 vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=2
XM1_1 a11 inp s1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=11.86 nf=2
XMS2_1 outp gs1 a21 vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=2
XMX2_1 outn gx1 a21 vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=2
XM2_1 a21 inn s2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=11.86 nf=2
XMIP1 qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMIN1 qb1 q1 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDSP1 gs1 qb1 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDSN1 gs1 qb1 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDXP1 gx1 q1 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDXN1 gx1 q1 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMS1_2 outn gs2 a12 vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=4
XMX1_2 outp gx2 a12 vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=4
XM1_2 a12 inp s1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=23.72 nf=4
XMS2_2 outp gs2 a22 vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=4
XMX2_2 outn gx2 a22 vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=4
XM2_2 a22 inn s2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=23.72 nf=4
XMIP2 qb2 q2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMIN2 qb2 q2 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDSP2 gs2 qb2 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDSN2 gs2 qb2 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDXP2 gx2 q2 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDXN2 gx2 q2 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMS1_3 outn gs3 a13 vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=8
XMX1_3 outp gx3 a13 vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=8
XM1_3 a13 inp s1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=47.44 nf=8
XMS2_3 outp gs3 a23 vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=8
XMX2_3 outn gx3 a23 vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=8
XM2_3 a23 inn s2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=47.44 nf=8
XMIP3 qb3 q3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMIN3 qb3 q3 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDSP3 gs3 qb3 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDSN3 gs3 qb3 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDXP3 gx3 q3 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDXN3 gx3 q3 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMS1_4 outn gs4 a14 vss sky130_fd_pr__nfet_01v8 L=0.35 W=8 nf=16
XMX1_4 outp gx4 a14 vss sky130_fd_pr__nfet_01v8 L=0.35 W=8 nf=16
XM1_4 a14 inp s1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=94.88 nf=16
XMS2_4 outp gs4 a24 vss sky130_fd_pr__nfet_01v8 L=0.35 W=8 nf=16
XMX2_4 outn gx4 a24 vss sky130_fd_pr__nfet_01v8 L=0.35 W=8 nf=16
XM2_4 a24 inn s2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=94.88 nf=16
XMIP4 qb4 q4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMIN4 qb4 q4 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDSP4 gs4 qb4 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDSN4 gs4 qb4 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XMDXP4 gx4 q4 vcn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1
XMDXN4 gx4 q4 vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XRS s1 s2 vss sky130_fd_pr__res_high_po_0p35 L=10.22
XCS s1 s2 sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8 MF=1
.ends
