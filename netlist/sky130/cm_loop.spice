* cm_loop for sky130: netlisted by xschem from xschem/cm_loop.sch with bin/gadsize netlist sky130 cm_loop, do not edit
.subckt cm_loop outp outn sensep sensen vcm vbn vcp vdd vss
*.PININFO outp:O outn:O sensep:I sensen:I vcm:I vbn:I vcp:I vdd:B vss:B
XMA1 nh sensep sa vss sky130_fd_pr__nfet_01v8 L=0.35 W=3.04 nf=1
XMA2 ng vcm sa vss sky130_fd_pr__nfet_01v8 L=0.35 W=3.04 nf=1
XMTA sa vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=9.12 nf=2
XMB1 nh sensen sb vss sky130_fd_pr__nfet_01v8 L=0.35 W=3.04 nf=1
XMB2 ng vcm sb vss sky130_fd_pr__nfet_01v8 L=0.35 W=3.04 nf=1
XMTB sb vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=9.12 nf=2
XMHD nh nh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13 nf=13
XMHM ng nh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=9 nf=9
XMGD qg ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4
XMGC ng vcp qg vdd sky130_fd_pr__pfet_01v8 L=0.35 W=6.08 nf=2
XMSP pp ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=24
XMCP outp vcp pp vdd sky130_fd_pr__pfet_01v8 L=0.35 W=36.45 nf=9
XMSN pn ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=24
XMCN outn vcp pn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=36.45 nf=9
.ends
