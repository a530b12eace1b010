* cm_loop_lp for sky130: netlisted by xschem from xschem/cm_loop.sch with bin/gadsize netlist sky130 cm_loop_lp, do not edit
.subckt cm_loop_lp outp outn sensep sensen vcm vbn vcp vdd vss
*.PININFO outp:O outn:O sensep:I sensen:I vcm:I vbn:I vcp:I vdd:B vss:B
XMA1 nh sensep sa vss sky130_fd_pr__nfet_01v8 L=0.35 W=5.44 nf=1
XMA2 ng vcm sa vss sky130_fd_pr__nfet_01v8 L=0.35 W=5.44 nf=1
XMTA sa vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=16.32 nf=4
XMB1 nh sensen sb vss sky130_fd_pr__nfet_01v8 L=0.35 W=5.44 nf=1
XMB2 ng vcm sb vss sky130_fd_pr__nfet_01v8 L=0.35 W=5.44 nf=1
XMTB sb vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=16.32 nf=4
XMHD nh nh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=17 nf=17
XMHM ng nh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=16
XMGD qg ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMGC ng vcp qg vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2.08 nf=1
XMSP pp ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=5
XMCP outp vcp pp vdd sky130_fd_pr__pfet_01v8 L=0.35 W=10.41 nf=3
XMSN pn ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=5
XMCN outn vcp pn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=10.41 nf=3
.ends
