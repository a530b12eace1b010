* cm_loop for sky130: netlisted by xschem from xschem/cm_loop.sch with bin/gadsize netlist sky130 cm_loop, do not edit
.subckt cm_loop outp outn sensep sensen vcm vbn vcp vdd vss
*.PININFO outp:O outn:O sensep:I sensen:I vcm:I vbn:I vcp:I vdd:B vss:B
XMA1 nh sensep sa vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.54 nf=2
XMA2 ng vcm sa vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.54 nf=2
XMTA sa vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=19.65 nf=5
XMB1 nh sensen sb vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.54 nf=2
XMB2 ng vcm sb vss sky130_fd_pr__nfet_01v8 L=0.35 W=6.54 nf=2
XMTB sb vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=19.65 nf=5
XMHD nh nh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=21 nf=21
XMHM ng nh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=15
XMGD qg ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=6
XMGC ng vcp qg vdd sky130_fd_pr__pfet_01v8 L=0.35 W=12.15 nf=3
XMSP pp ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=18
XMCP outp vcp pp vdd sky130_fd_pr__pfet_01v8 L=0.35 W=36.45 nf=9
XMSN pn ng vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=18
XMCN outn vcp pn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=36.45 nf=9
.ends
