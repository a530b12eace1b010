* bank for sky130: netlisted by xschem from xschem/bank.sch with bin/gadsize netlist sky130 bank, do not edit
.subckt bank node fcal0 fcal1 fcal2 fcal3 fcal4 vdd vss
*.PININFO node:B fcal0:I fcal1:I fcal2:I fcal3:I fcal4:I vdd:B vss:B
XCF0 node vss sky130_fd_pr__cap_mim_m3_1 W=14.61 L=14.61 MF=1
XCF1 node vss sky130_fd_pr__cap_mim_m3_1 W=14.61 L=14.61 MF=1
XCF2 node vss sky130_fd_pr__cap_mim_m3_1 W=14.61 L=14.61 MF=1
XCF3 node vss sky130_fd_pr__cap_mim_m3_1 W=14.61 L=14.61 MF=1
XC0 node b0 sky130_fd_pr__cap_mim_m3_1 W=7.04 L=7.04 MF=1
XMA0 b0 fcal0 m0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=10
XMB0 m0 fcal0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=10
XMP0 m0 fcal0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.04 nf=1
XC1 node b1 sky130_fd_pr__cap_mim_m3_1 W=10.02 L=10.02 MF=1
XMA1 b1 fcal1 m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=76 nf=19
XMB1 m1 fcal1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=76 nf=19
XMP1 m1 fcal1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.98 nf=1
XC2 node b2 sky130_fd_pr__cap_mim_m3_1 W=14.23 L=14.23 MF=1
XMA2 b2 fcal2 m2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=148 nf=37
XMB2 m2 fcal2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=148 nf=37
XMP2 m2 fcal2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.85 nf=1
XC3 node b3 sky130_fd_pr__cap_mim_m3_1 W=20.19 L=20.19 MF=1
XMA3 b3 fcal3 m3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=296 nf=37
XMB3 m3 fcal3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=296 nf=37
XMP3 m3 fcal3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.7 nf=2
XC4A node b4 sky130_fd_pr__cap_mim_m3_1 W=20.19 L=20.19 MF=1
XC4B node b4 sky130_fd_pr__cap_mim_m3_1 W=20.19 L=20.19 MF=1
XMA4 b4 fcal4 m4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=588 nf=49
XMB4 m4 fcal4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=588 nf=49
XMP4 m4 fcal4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15.32 nf=4
.ends
