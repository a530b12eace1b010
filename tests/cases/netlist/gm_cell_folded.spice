* gm_cell for sky130: netlisted by xschem from xschem/gm_cell.sch with bin/gadsize netlist -params tests/cases/netlist/gm_cell_folded.tcl sky130 gm_cell, do not edit
.subckt gm_cell outp outn inp inn vbn vcn vcp vcmc vdd vss
*.PININFO outp:O outn:O inp:I inn:I vbn:I vcn:I vcp:I vcmc:I vdd:B vss:B
XMPL1 p1 vcmc vdd vdd sky130_fd_pr__pfet_01v8 L=0.75 W=10 nf=4
XMPC1 outn vcp p1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2
XMC1 outn vcn d1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2
XM1 p1 inp s1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2
XMT1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XMS1 d1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=2
XMPL2 p2 vcmc vdd vdd sky130_fd_pr__pfet_01v8 L=0.75 W=10 nf=4
XMPC2 outp vcp p2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2
XMC2 outp vcn d2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2
XM2 p2 inn s2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2
XMT2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XMS2 d2 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=2
XRS s1 s2 vss sky130_fd_pr__res_high_po_0p35 L=3.3
XCS s1 s2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
.ends
