* bias for sky130: netlisted by xschem from xschem/bias.sch with bin/gadsize netlist sky130 bias, do not edit
.subckt bias vbn vcp vcmc pb vcm vdd vss
*.PININFO vbn:O vcp:O vcmc:O pb:O vcm:I vdd:B vss:B
XMP1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMP2 nb1 pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMB2 pb nb1 rbn vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
XMB1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XRB rbn vss vss sky130_fd_pr__res_high_po_1p41 L=50
XMSU1 x vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1
XMSU2 x nb1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMSU3 pb x vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1
XMT1 vbn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMT2 vbn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMT3 vbn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMT4 vbn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMT5 vbn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMTP vbn vcm m vss sky130_fd_pr__nfet_01v8 L=0.35 W=8 nf=2
XMTT m vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=3
XMVL top vcp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=10
XMVC vcp vcp top vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1
XMVS vcp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=14.2 nf=4
XMLL q vcmc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2
XMLC vcmc vcp q vdd sky130_fd_pr__pfet_01v8 L=0.35 W=8 nf=2
XMLS vcmc vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.79 nf=1
.ends
