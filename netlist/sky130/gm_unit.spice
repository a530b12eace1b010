* gm_unit for sky130: netlisted by xschem from xschem/gm_cell.sch with bin/gadsize netlist sky130 gm_unit, do not edit
.subckt gm_unit outp outn inp inn vbn vcn vcp vcmc vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5.36 nf=1
XMPC1 outn vcp p1 vdd sky130_fd_pr__pfet_01v8 L=0.35 W=5.36 nf=1
XMC1 outn vcn d1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XM1 d1 inp s1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.64 nf=2
XMT1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.47 nf=1
XMPL2 p2 vcmc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5.36 nf=1
XMPC2 outp vcp p2 vdd sky130_fd_pr__pfet_01v8 L=0.35 W=5.36 nf=1
XMC2 outp vcn d2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1
XM2 d2 inn s2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.64 nf=2
XMT2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.47 nf=1
XRS s1 s2 vss sky130_fd_pr__res_high_po_1p41 L=184.49
XCS s1 s2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
.ends
