v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -1000 -600 0 0 {name=p1 lab=outp}
C {opin.sym} -1000 -570 0 0 {name=p2 lab=outn}
C {ipin.sym} -1000 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -1000 -510 0 0 {name=p4 lab=inn}
C {ipin.sym} -1000 -480 0 0 {name=p5 lab=vbn}
C {ipin.sym} -1000 -450 0 0 {name=p6 lab=vcn}
C {ipin.sym} -1000 -420 0 0 {name=p7 lab=vcp}
C {ipin.sym} -1000 -390 0 0 {name=p8 lab=vcmc}
C {ipin.sym} -1000 -360 0 0 {name=p9 lab=q0}
C {ipin.sym} -1000 -330 0 0 {name=p10 lab=q1}
C {ipin.sym} -1000 -300 0 0 {name=p11 lab=q2}
C {ipin.sym} -1000 -270 0 0 {name=p12 lab=q3}
C {ipin.sym} -1000 -240 0 0 {name=p13 lab=q4}
C {iopin.sym} -1000 -210 0 0 {name=p14 lab=vdd}
C {iopin.sym} -1000 -180 0 0 {name=p15 lab=vss}
C {pmos.sym} -200 -500 0 0 {name=MPL1 spiceprefix=X device="tcleval([gadsize::line load])"}
C {lab_pin.sym} -220 -500 0 0 {name=l1 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} -180 -530 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -500 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -470 0 1 {name=l4 sig_type=std_logic lab=p1}
C {pmos.sym} -200 -400 0 0 {name=MPC1 spiceprefix=X device="tcleval([gadsize::line pcascode])"}
C {lab_pin.sym} -220 -400 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -180 -430 0 1 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} -180 -400 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -370 0 1 {name=l8 sig_type=std_logic lab=outn}
C {pmos.sym} 200 -500 0 1 {name=MPL2 spiceprefix=X device="tcleval([gadsize::line load])"}
C {lab_pin.sym} 220 -500 0 1 {name=l9 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 180 -530 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -470 0 0 {name=l12 sig_type=std_logic lab=p2}
C {pmos.sym} 200 -400 0 1 {name=MPC2 spiceprefix=X device="tcleval([gadsize::line pcascode])"}
C {lab_pin.sym} 220 -400 0 1 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 180 -430 0 0 {name=l14 sig_type=std_logic lab=p2}
C {lab_pin.sym} 180 -400 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -370 0 0 {name=l16 sig_type=std_logic lab=outp}
C {nmos.sym} -200 -280 0 0 {name=MCF1 spiceprefix=X device="tcleval([gadsize::line cascf])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] cascf])"}
C {lab_pin.sym} -220 -280 0 0 {name=l17 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -180 -310 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 -280 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -250 0 1 {name=l20 sig_type=std_logic lab=a1f}
C {nmos.sym} -200 -180 0 0 {name=MF1 spiceprefix=X device="tcleval([gadsize::line segf])"}
C {lab_pin.sym} -220 -180 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -210 0 1 {name=l22 sig_type=std_logic lab=a1f}
C {lab_pin.sym} -180 -180 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -150 0 1 {name=l24 sig_type=std_logic lab=s1}
C {nmos.sym} -200 120 0 0 {name=MT1 spiceprefix=X device="tcleval([gadsize::line tail])"}
C {lab_pin.sym} -220 120 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 90 0 1 {name=l26 sig_type=std_logic lab=s1}
C {lab_pin.sym} -180 120 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 150 0 1 {name=l28 sig_type=std_logic lab=vss}
C {nmos.sym} 200 -280 0 1 {name=MCF2 spiceprefix=X device="tcleval([gadsize::line cascf])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] cascf])"}
C {lab_pin.sym} 220 -280 0 1 {name=l29 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 180 -310 0 0 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -280 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -250 0 0 {name=l32 sig_type=std_logic lab=a2f}
C {nmos.sym} 200 -180 0 1 {name=MF2 spiceprefix=X device="tcleval([gadsize::line segf])"}
C {lab_pin.sym} 220 -180 0 1 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 180 -210 0 0 {name=l34 sig_type=std_logic lab=a2f}
C {lab_pin.sym} 180 -180 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -150 0 0 {name=l36 sig_type=std_logic lab=s2}
C {nmos.sym} 200 120 0 1 {name=MT2 spiceprefix=X device="tcleval([gadsize::line tail])"}
C {lab_pin.sym} 220 120 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 90 0 0 {name=l38 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 120 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l40 sig_type=std_logic lab=vss}
C {nmos.sym} 500 -300 0 0 {name=MS1_0 spiceprefix=X device="tcleval([gadsize::line casc0])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc0])"}
C {lab_pin.sym} 480 -300 0 0 {name=l41 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs0])"}
C {lab_pin.sym} 520 -330 0 1 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 -300 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -270 0 1 {name=l44 sig_type=std_logic lab=a10}
C {nmos.sym} 620 -300 0 0 {name=MX1_0 spiceprefix=X device="tcleval([gadsize::line casc0])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc0])"}
C {lab_pin.sym} 600 -300 0 0 {name=l45 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx0])"}
C {lab_pin.sym} 640 -330 0 1 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 -300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -270 0 1 {name=l48 sig_type=std_logic lab=a10}
C {nmos.sym} 560 -180 0 0 {name=M1_0 spiceprefix=X device="tcleval([gadsize::line seg0])"}
C {lab_pin.sym} 540 -180 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -210 0 1 {name=l50 sig_type=std_logic lab=a10}
C {lab_pin.sym} 580 -180 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -150 0 1 {name=l52 sig_type=std_logic lab=s1}
C {nmos.sym} 740 -300 0 0 {name=MS2_0 spiceprefix=X device="tcleval([gadsize::line casc0])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc0])"}
C {lab_pin.sym} 720 -300 0 0 {name=l53 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs0])"}
C {lab_pin.sym} 760 -330 0 1 {name=l54 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 -300 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -270 0 1 {name=l56 sig_type=std_logic lab=a20}
C {nmos.sym} 860 -300 0 0 {name=MX2_0 spiceprefix=X device="tcleval([gadsize::line casc0])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc0])"}
C {lab_pin.sym} 840 -300 0 0 {name=l57 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx0])"}
C {lab_pin.sym} 880 -330 0 1 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 -300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -270 0 1 {name=l60 sig_type=std_logic lab=a20}
C {nmos.sym} 800 -180 0 0 {name=M2_0 spiceprefix=X device="tcleval([gadsize::line seg0])"}
C {lab_pin.sym} 780 -180 0 0 {name=l61 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 -210 0 1 {name=l62 sig_type=std_logic lab=a20}
C {lab_pin.sym} 820 -180 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l64 sig_type=std_logic lab=s2}
C {pmos.sym} 500 0 0 0 {name=MIP0 spiceprefix=X device="tcleval([gadsize::line invp])"}
C {lab_pin.sym} 480 0 0 0 {name=l65 sig_type=std_logic lab=q0}
C {lab_pin.sym} 520 -30 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l68 sig_type=std_logic lab=qb0}
C {nmos.sym} 500 100 0 0 {name=MIN0 spiceprefix=X device="tcleval([gadsize::line invn])"}
C {lab_pin.sym} 480 100 0 0 {name=l69 sig_type=std_logic lab=q0}
C {lab_pin.sym} 520 70 0 1 {name=l70 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 520 100 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 130 0 1 {name=l72 sig_type=std_logic lab=vss}
C {pmos.sym} 660 0 0 0 {name=MDSP0 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 640 0 0 0 {name=l73 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 680 -30 0 1 {name=l74 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 680 0 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 30 0 1 {name=l76 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs0])"}
C {nmos.sym} 660 100 0 0 {name=MDSN0 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 640 100 0 0 {name=l77 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 680 70 0 1 {name=l78 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs0])"}
C {lab_pin.sym} 680 100 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 130 0 1 {name=l80 sig_type=std_logic lab=vss}
C {pmos.sym} 820 0 0 0 {name=MDXP0 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 800 0 0 0 {name=l81 sig_type=std_logic lab=q0}
C {lab_pin.sym} 840 -30 0 1 {name=l82 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 840 0 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 30 0 1 {name=l84 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx0])"}
C {nmos.sym} 820 100 0 0 {name=MDXN0 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 800 100 0 0 {name=l85 sig_type=std_logic lab=q0}
C {lab_pin.sym} 840 70 0 1 {name=l86 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx0])"}
C {lab_pin.sym} 840 100 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 130 0 1 {name=l88 sig_type=std_logic lab=vss}
C {nmos.sym} 1000 -300 0 0 {name=MS1_1 spiceprefix=X device="tcleval([gadsize::line casc1])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc1])"}
C {lab_pin.sym} 980 -300 0 0 {name=l89 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs1])"}
C {lab_pin.sym} 1020 -330 0 1 {name=l90 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 -300 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -270 0 1 {name=l92 sig_type=std_logic lab=a11}
C {nmos.sym} 1120 -300 0 0 {name=MX1_1 spiceprefix=X device="tcleval([gadsize::line casc1])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc1])"}
C {lab_pin.sym} 1100 -300 0 0 {name=l93 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx1])"}
C {lab_pin.sym} 1140 -330 0 1 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 -300 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -270 0 1 {name=l96 sig_type=std_logic lab=a11}
C {nmos.sym} 1060 -180 0 0 {name=M1_1 spiceprefix=X device="tcleval([gadsize::line seg1])"}
C {lab_pin.sym} 1040 -180 0 0 {name=l97 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1080 -210 0 1 {name=l98 sig_type=std_logic lab=a11}
C {lab_pin.sym} 1080 -180 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -150 0 1 {name=l100 sig_type=std_logic lab=s1}
C {nmos.sym} 1240 -300 0 0 {name=MS2_1 spiceprefix=X device="tcleval([gadsize::line casc1])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc1])"}
C {lab_pin.sym} 1220 -300 0 0 {name=l101 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs1])"}
C {lab_pin.sym} 1260 -330 0 1 {name=l102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 -300 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -270 0 1 {name=l104 sig_type=std_logic lab=a21}
C {nmos.sym} 1360 -300 0 0 {name=MX2_1 spiceprefix=X device="tcleval([gadsize::line casc1])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc1])"}
C {lab_pin.sym} 1340 -300 0 0 {name=l105 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx1])"}
C {lab_pin.sym} 1380 -330 0 1 {name=l106 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 -300 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -270 0 1 {name=l108 sig_type=std_logic lab=a21}
C {nmos.sym} 1300 -180 0 0 {name=M2_1 spiceprefix=X device="tcleval([gadsize::line seg1])"}
C {lab_pin.sym} 1280 -180 0 0 {name=l109 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 -210 0 1 {name=l110 sig_type=std_logic lab=a21}
C {lab_pin.sym} 1320 -180 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -150 0 1 {name=l112 sig_type=std_logic lab=s2}
C {pmos.sym} 1000 0 0 0 {name=MIP1 spiceprefix=X device="tcleval([gadsize::line invp])"}
C {lab_pin.sym} 980 0 0 0 {name=l113 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 -30 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l116 sig_type=std_logic lab=qb1}
C {nmos.sym} 1000 100 0 0 {name=MIN1 spiceprefix=X device="tcleval([gadsize::line invn])"}
C {lab_pin.sym} 980 100 0 0 {name=l117 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 70 0 1 {name=l118 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1020 100 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l120 sig_type=std_logic lab=vss}
C {pmos.sym} 1160 0 0 0 {name=MDSP1 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 1140 0 0 0 {name=l121 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1180 -30 0 1 {name=l122 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 0 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 30 0 1 {name=l124 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs1])"}
C {nmos.sym} 1160 100 0 0 {name=MDSN1 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 1140 100 0 0 {name=l125 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1180 70 0 1 {name=l126 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs1])"}
C {lab_pin.sym} 1180 100 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 130 0 1 {name=l128 sig_type=std_logic lab=vss}
C {pmos.sym} 1320 0 0 0 {name=MDXP1 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 1300 0 0 0 {name=l129 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1340 -30 0 1 {name=l130 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1340 0 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 30 0 1 {name=l132 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx1])"}
C {nmos.sym} 1320 100 0 0 {name=MDXN1 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 1300 100 0 0 {name=l133 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1340 70 0 1 {name=l134 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx1])"}
C {lab_pin.sym} 1340 100 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 130 0 1 {name=l136 sig_type=std_logic lab=vss}
C {nmos.sym} 1500 -300 0 0 {name=MS1_2 spiceprefix=X device="tcleval([gadsize::line casc2])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc2])"}
C {lab_pin.sym} 1480 -300 0 0 {name=l137 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs2])"}
C {lab_pin.sym} 1520 -330 0 1 {name=l138 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 -300 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -270 0 1 {name=l140 sig_type=std_logic lab=a12}
C {nmos.sym} 1620 -300 0 0 {name=MX1_2 spiceprefix=X device="tcleval([gadsize::line casc2])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc2])"}
C {lab_pin.sym} 1600 -300 0 0 {name=l141 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx2])"}
C {lab_pin.sym} 1640 -330 0 1 {name=l142 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1640 -300 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -270 0 1 {name=l144 sig_type=std_logic lab=a12}
C {nmos.sym} 1560 -180 0 0 {name=M1_2 spiceprefix=X device="tcleval([gadsize::line seg2])"}
C {lab_pin.sym} 1540 -180 0 0 {name=l145 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1580 -210 0 1 {name=l146 sig_type=std_logic lab=a12}
C {lab_pin.sym} 1580 -180 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -150 0 1 {name=l148 sig_type=std_logic lab=s1}
C {nmos.sym} 1740 -300 0 0 {name=MS2_2 spiceprefix=X device="tcleval([gadsize::line casc2])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc2])"}
C {lab_pin.sym} 1720 -300 0 0 {name=l149 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs2])"}
C {lab_pin.sym} 1760 -330 0 1 {name=l150 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1760 -300 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -270 0 1 {name=l152 sig_type=std_logic lab=a22}
C {nmos.sym} 1860 -300 0 0 {name=MX2_2 spiceprefix=X device="tcleval([gadsize::line casc2])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc2])"}
C {lab_pin.sym} 1840 -300 0 0 {name=l153 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx2])"}
C {lab_pin.sym} 1880 -330 0 1 {name=l154 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1880 -300 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -270 0 1 {name=l156 sig_type=std_logic lab=a22}
C {nmos.sym} 1800 -180 0 0 {name=M2_2 spiceprefix=X device="tcleval([gadsize::line seg2])"}
C {lab_pin.sym} 1780 -180 0 0 {name=l157 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 -210 0 1 {name=l158 sig_type=std_logic lab=a22}
C {lab_pin.sym} 1820 -180 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -150 0 1 {name=l160 sig_type=std_logic lab=s2}
C {pmos.sym} 1500 0 0 0 {name=MIP2 spiceprefix=X device="tcleval([gadsize::line invp])"}
C {lab_pin.sym} 1480 0 0 0 {name=l161 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1520 -30 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l164 sig_type=std_logic lab=qb2}
C {nmos.sym} 1500 100 0 0 {name=MIN2 spiceprefix=X device="tcleval([gadsize::line invn])"}
C {lab_pin.sym} 1480 100 0 0 {name=l165 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1520 70 0 1 {name=l166 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1520 100 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 130 0 1 {name=l168 sig_type=std_logic lab=vss}
C {pmos.sym} 1660 0 0 0 {name=MDSP2 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 1640 0 0 0 {name=l169 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1680 -30 0 1 {name=l170 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1680 0 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 30 0 1 {name=l172 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs2])"}
C {nmos.sym} 1660 100 0 0 {name=MDSN2 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 1640 100 0 0 {name=l173 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1680 70 0 1 {name=l174 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs2])"}
C {lab_pin.sym} 1680 100 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 130 0 1 {name=l176 sig_type=std_logic lab=vss}
C {pmos.sym} 1820 0 0 0 {name=MDXP2 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 1800 0 0 0 {name=l177 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1840 -30 0 1 {name=l178 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1840 0 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 30 0 1 {name=l180 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx2])"}
C {nmos.sym} 1820 100 0 0 {name=MDXN2 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 1800 100 0 0 {name=l181 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1840 70 0 1 {name=l182 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx2])"}
C {lab_pin.sym} 1840 100 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 130 0 1 {name=l184 sig_type=std_logic lab=vss}
C {nmos.sym} 2000 -300 0 0 {name=MS1_3 spiceprefix=X device="tcleval([gadsize::line casc3])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc3])"}
C {lab_pin.sym} 1980 -300 0 0 {name=l185 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs3])"}
C {lab_pin.sym} 2020 -330 0 1 {name=l186 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 -300 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -270 0 1 {name=l188 sig_type=std_logic lab=a13}
C {nmos.sym} 2120 -300 0 0 {name=MX1_3 spiceprefix=X device="tcleval([gadsize::line casc3])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc3])"}
C {lab_pin.sym} 2100 -300 0 0 {name=l189 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx3])"}
C {lab_pin.sym} 2140 -330 0 1 {name=l190 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2140 -300 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -270 0 1 {name=l192 sig_type=std_logic lab=a13}
C {nmos.sym} 2060 -180 0 0 {name=M1_3 spiceprefix=X device="tcleval([gadsize::line seg3])"}
C {lab_pin.sym} 2040 -180 0 0 {name=l193 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2080 -210 0 1 {name=l194 sig_type=std_logic lab=a13}
C {lab_pin.sym} 2080 -180 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -150 0 1 {name=l196 sig_type=std_logic lab=s1}
C {nmos.sym} 2240 -300 0 0 {name=MS2_3 spiceprefix=X device="tcleval([gadsize::line casc3])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc3])"}
C {lab_pin.sym} 2220 -300 0 0 {name=l197 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs3])"}
C {lab_pin.sym} 2260 -330 0 1 {name=l198 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2260 -300 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -270 0 1 {name=l200 sig_type=std_logic lab=a23}
C {nmos.sym} 2360 -300 0 0 {name=MX2_3 spiceprefix=X device="tcleval([gadsize::line casc3])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc3])"}
C {lab_pin.sym} 2340 -300 0 0 {name=l201 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx3])"}
C {lab_pin.sym} 2380 -330 0 1 {name=l202 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2380 -300 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -270 0 1 {name=l204 sig_type=std_logic lab=a23}
C {nmos.sym} 2300 -180 0 0 {name=M2_3 spiceprefix=X device="tcleval([gadsize::line seg3])"}
C {lab_pin.sym} 2280 -180 0 0 {name=l205 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2320 -210 0 1 {name=l206 sig_type=std_logic lab=a23}
C {lab_pin.sym} 2320 -180 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -150 0 1 {name=l208 sig_type=std_logic lab=s2}
C {pmos.sym} 2000 0 0 0 {name=MIP3 spiceprefix=X device="tcleval([gadsize::line invp])"}
C {lab_pin.sym} 1980 0 0 0 {name=l209 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2020 -30 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l212 sig_type=std_logic lab=qb3}
C {nmos.sym} 2000 100 0 0 {name=MIN3 spiceprefix=X device="tcleval([gadsize::line invn])"}
C {lab_pin.sym} 1980 100 0 0 {name=l213 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2020 70 0 1 {name=l214 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2020 100 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 130 0 1 {name=l216 sig_type=std_logic lab=vss}
C {pmos.sym} 2160 0 0 0 {name=MDSP3 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 2140 0 0 0 {name=l217 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2180 -30 0 1 {name=l218 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2180 0 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 30 0 1 {name=l220 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs3])"}
C {nmos.sym} 2160 100 0 0 {name=MDSN3 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 2140 100 0 0 {name=l221 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2180 70 0 1 {name=l222 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs3])"}
C {lab_pin.sym} 2180 100 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 130 0 1 {name=l224 sig_type=std_logic lab=vss}
C {pmos.sym} 2320 0 0 0 {name=MDXP3 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 2300 0 0 0 {name=l225 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2340 -30 0 1 {name=l226 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2340 0 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 30 0 1 {name=l228 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx3])"}
C {nmos.sym} 2320 100 0 0 {name=MDXN3 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 2300 100 0 0 {name=l229 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2340 70 0 1 {name=l230 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx3])"}
C {lab_pin.sym} 2340 100 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 130 0 1 {name=l232 sig_type=std_logic lab=vss}
C {nmos.sym} 2500 -300 0 0 {name=MS1_4 spiceprefix=X device="tcleval([gadsize::line casc4])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc4])"}
C {lab_pin.sym} 2480 -300 0 0 {name=l233 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs4])"}
C {lab_pin.sym} 2520 -330 0 1 {name=l234 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2520 -300 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -270 0 1 {name=l236 sig_type=std_logic lab=a14}
C {nmos.sym} 2620 -300 0 0 {name=MX1_4 spiceprefix=X device="tcleval([gadsize::line casc4])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc4])"}
C {lab_pin.sym} 2600 -300 0 0 {name=l237 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx4])"}
C {lab_pin.sym} 2640 -330 0 1 {name=l238 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2640 -300 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2640 -270 0 1 {name=l240 sig_type=std_logic lab=a14}
C {nmos.sym} 2560 -180 0 0 {name=M1_4 spiceprefix=X device="tcleval([gadsize::line seg4])"}
C {lab_pin.sym} 2540 -180 0 0 {name=l241 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2580 -210 0 1 {name=l242 sig_type=std_logic lab=a14}
C {lab_pin.sym} 2580 -180 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -150 0 1 {name=l244 sig_type=std_logic lab=s1}
C {nmos.sym} 2740 -300 0 0 {name=MS2_4 spiceprefix=X device="tcleval([gadsize::line casc4])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc4])"}
C {lab_pin.sym} 2720 -300 0 0 {name=l245 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs4])"}
C {lab_pin.sym} 2760 -330 0 1 {name=l246 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2760 -300 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 -270 0 1 {name=l248 sig_type=std_logic lab=a24}
C {nmos.sym} 2860 -300 0 0 {name=MX2_4 spiceprefix=X device="tcleval([gadsize::line casc4])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] casc4])"}
C {lab_pin.sym} 2840 -300 0 0 {name=l249 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx4])"}
C {lab_pin.sym} 2880 -330 0 1 {name=l250 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2880 -300 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -270 0 1 {name=l252 sig_type=std_logic lab=a24}
C {nmos.sym} 2800 -180 0 0 {name=M2_4 spiceprefix=X device="tcleval([gadsize::line seg4])"}
C {lab_pin.sym} 2780 -180 0 0 {name=l253 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2820 -210 0 1 {name=l254 sig_type=std_logic lab=a24}
C {lab_pin.sym} 2820 -180 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -150 0 1 {name=l256 sig_type=std_logic lab=s2}
C {pmos.sym} 2500 0 0 0 {name=MIP4 spiceprefix=X device="tcleval([gadsize::line invp])"}
C {lab_pin.sym} 2480 0 0 0 {name=l257 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2520 -30 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 0 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l260 sig_type=std_logic lab=qb4}
C {nmos.sym} 2500 100 0 0 {name=MIN4 spiceprefix=X device="tcleval([gadsize::line invn])"}
C {lab_pin.sym} 2480 100 0 0 {name=l261 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2520 70 0 1 {name=l262 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2520 100 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 130 0 1 {name=l264 sig_type=std_logic lab=vss}
C {pmos.sym} 2660 0 0 0 {name=MDSP4 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 2640 0 0 0 {name=l265 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2680 -30 0 1 {name=l266 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2680 0 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 30 0 1 {name=l268 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs4])"}
C {nmos.sym} 2660 100 0 0 {name=MDSN4 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 2640 100 0 0 {name=l269 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2680 70 0 1 {name=l270 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gs4])"}
C {lab_pin.sym} 2680 100 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 130 0 1 {name=l272 sig_type=std_logic lab=vss}
C {pmos.sym} 2820 0 0 0 {name=MDXP4 spiceprefix=X device="tcleval([gadsize::line drvp])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvp])"}
C {lab_pin.sym} 2800 0 0 0 {name=l273 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2840 -30 0 1 {name=l274 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2840 0 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 30 0 1 {name=l276 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx4])"}
C {nmos.sym} 2820 100 0 0 {name=MDXN4 spiceprefix=X device="tcleval([gadsize::line drvn])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] drvn])"}
C {lab_pin.sym} 2800 100 0 0 {name=l277 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2840 70 0 1 {name=l278 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] drvn gx4])"}
C {lab_pin.sym} 2840 100 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 130 0 1 {name=l280 sig_type=std_logic lab=vss}
C {rpoly.sym} 0 120 0 0 {name=RS spiceprefix=X device="tcleval([gadsize::line rs])"}
C {lab_pin.sym} 0 90 0 0 {name=l281 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 150 0 0 {name=l282 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 120 0 0 {name=l283 sig_type=std_logic lab=vss}
C {mim.sym} 80 120 0 0 {name=CS spiceprefix=X device="tcleval([gadsize::line cs])"}
C {lab_pin.sym} 80 90 0 0 {name=l284 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 150 0 0 {name=l285 sig_type=std_logic lab=s2}
C {nmos.sym} -200 400 0 0 {name=MC1 spiceprefix=X device="tcleval([gadsize::line ncascode])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] ncascode])"}
C {lab_pin.sym} -220 400 0 0 {name=l286 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -180 370 0 1 {name=l287 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 400 0 1 {name=l288 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 430 0 1 {name=l289 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] sink d1])"}
C {nmos.sym} -200 500 0 0 {name=MK1 spiceprefix=X device="tcleval([gadsize::line sink])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] sink])"}
C {lab_pin.sym} -220 500 0 0 {name=l290 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 470 0 1 {name=l291 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] sink d1])"}
C {lab_pin.sym} -180 500 0 1 {name=l292 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 530 0 1 {name=l293 sig_type=std_logic lab=vss}
C {nmos.sym} 200 400 0 0 {name=MC2 spiceprefix=X device="tcleval([gadsize::line ncascode])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] ncascode])"}
C {lab_pin.sym} 180 400 0 0 {name=l294 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 370 0 1 {name=l295 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 400 0 1 {name=l296 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 430 0 1 {name=l297 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] sink d2])"}
C {nmos.sym} 200 500 0 0 {name=MK2 spiceprefix=X device="tcleval([gadsize::line sink])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] sink])"}
C {lab_pin.sym} 180 500 0 0 {name=l298 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 470 0 1 {name=l299 sig_type=std_logic lab="tcleval([gadsize::role_net [gadsize::current_cell] sink d2])"}
C {lab_pin.sym} 220 500 0 1 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 530 0 1 {name=l301 sig_type=std_logic lab=vss}
C {pmos.sym} -200 650 0 0 {name=MWF1 spiceprefix=X device="tcleval([gadsize::line steerf])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steerf])"}
C {lab_pin.sym} -220 650 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 620 0 1 {name=l303 sig_type=std_logic lab=p1}
C {lab_pin.sym} -180 650 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 680 0 1 {name=l305 sig_type=std_logic lab=a1f}
C {pmos.sym} 200 650 0 0 {name=MWF2 spiceprefix=X device="tcleval([gadsize::line steerf])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steerf])"}
C {lab_pin.sym} 180 650 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l307 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 650 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 680 0 1 {name=l309 sig_type=std_logic lab=a2f}
C {pmos.sym} 500 650 0 0 {name=MWS1_0 spiceprefix=X device="tcleval([gadsize::line steer0])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer0])"}
C {lab_pin.sym} 480 650 0 0 {name=l310 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 520 620 0 1 {name=l311 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 650 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 680 0 1 {name=l313 sig_type=std_logic lab=a10}
C {pmos.sym} 620 650 0 0 {name=MWX1_0 spiceprefix=X device="tcleval([gadsize::line steer0])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer0])"}
C {lab_pin.sym} 600 650 0 0 {name=l314 sig_type=std_logic lab=q0}
C {lab_pin.sym} 640 620 0 1 {name=l315 sig_type=std_logic lab=p2}
C {lab_pin.sym} 640 650 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 680 0 1 {name=l317 sig_type=std_logic lab=a10}
C {pmos.sym} 740 650 0 0 {name=MWS2_0 spiceprefix=X device="tcleval([gadsize::line steer0])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer0])"}
C {lab_pin.sym} 720 650 0 0 {name=l318 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 760 620 0 1 {name=l319 sig_type=std_logic lab=p2}
C {lab_pin.sym} 760 650 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 680 0 1 {name=l321 sig_type=std_logic lab=a20}
C {pmos.sym} 860 650 0 0 {name=MWX2_0 spiceprefix=X device="tcleval([gadsize::line steer0])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer0])"}
C {lab_pin.sym} 840 650 0 0 {name=l322 sig_type=std_logic lab=q0}
C {lab_pin.sym} 880 620 0 1 {name=l323 sig_type=std_logic lab=p1}
C {lab_pin.sym} 880 650 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 680 0 1 {name=l325 sig_type=std_logic lab=a20}
C {pmos.sym} 1000 650 0 0 {name=MWS1_1 spiceprefix=X device="tcleval([gadsize::line steer1])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer1])"}
C {lab_pin.sym} 980 650 0 0 {name=l326 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1020 620 0 1 {name=l327 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 650 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 680 0 1 {name=l329 sig_type=std_logic lab=a11}
C {pmos.sym} 1120 650 0 0 {name=MWX1_1 spiceprefix=X device="tcleval([gadsize::line steer1])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer1])"}
C {lab_pin.sym} 1100 650 0 0 {name=l330 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1140 620 0 1 {name=l331 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1140 650 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 680 0 1 {name=l333 sig_type=std_logic lab=a11}
C {pmos.sym} 1240 650 0 0 {name=MWS2_1 spiceprefix=X device="tcleval([gadsize::line steer1])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer1])"}
C {lab_pin.sym} 1220 650 0 0 {name=l334 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1260 620 0 1 {name=l335 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1260 650 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 680 0 1 {name=l337 sig_type=std_logic lab=a21}
C {pmos.sym} 1360 650 0 0 {name=MWX2_1 spiceprefix=X device="tcleval([gadsize::line steer1])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer1])"}
C {lab_pin.sym} 1340 650 0 0 {name=l338 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1380 620 0 1 {name=l339 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1380 650 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 680 0 1 {name=l341 sig_type=std_logic lab=a21}
C {pmos.sym} 1500 650 0 0 {name=MWS1_2 spiceprefix=X device="tcleval([gadsize::line steer2])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer2])"}
C {lab_pin.sym} 1480 650 0 0 {name=l342 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1520 620 0 1 {name=l343 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1520 650 0 1 {name=l344 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 680 0 1 {name=l345 sig_type=std_logic lab=a12}
C {pmos.sym} 1620 650 0 0 {name=MWX1_2 spiceprefix=X device="tcleval([gadsize::line steer2])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer2])"}
C {lab_pin.sym} 1600 650 0 0 {name=l346 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1640 620 0 1 {name=l347 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1640 650 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 680 0 1 {name=l349 sig_type=std_logic lab=a12}
C {pmos.sym} 1740 650 0 0 {name=MWS2_2 spiceprefix=X device="tcleval([gadsize::line steer2])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer2])"}
C {lab_pin.sym} 1720 650 0 0 {name=l350 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1760 620 0 1 {name=l351 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1760 650 0 1 {name=l352 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 680 0 1 {name=l353 sig_type=std_logic lab=a22}
C {pmos.sym} 1860 650 0 0 {name=MWX2_2 spiceprefix=X device="tcleval([gadsize::line steer2])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer2])"}
C {lab_pin.sym} 1840 650 0 0 {name=l354 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1880 620 0 1 {name=l355 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1880 650 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 680 0 1 {name=l357 sig_type=std_logic lab=a22}
C {pmos.sym} 2000 650 0 0 {name=MWS1_3 spiceprefix=X device="tcleval([gadsize::line steer3])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer3])"}
C {lab_pin.sym} 1980 650 0 0 {name=l358 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2020 620 0 1 {name=l359 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2020 650 0 1 {name=l360 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 680 0 1 {name=l361 sig_type=std_logic lab=a13}
C {pmos.sym} 2120 650 0 0 {name=MWX1_3 spiceprefix=X device="tcleval([gadsize::line steer3])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer3])"}
C {lab_pin.sym} 2100 650 0 0 {name=l362 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2140 620 0 1 {name=l363 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2140 650 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 680 0 1 {name=l365 sig_type=std_logic lab=a13}
C {pmos.sym} 2240 650 0 0 {name=MWS2_3 spiceprefix=X device="tcleval([gadsize::line steer3])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer3])"}
C {lab_pin.sym} 2220 650 0 0 {name=l366 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2260 620 0 1 {name=l367 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2260 650 0 1 {name=l368 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 680 0 1 {name=l369 sig_type=std_logic lab=a23}
C {pmos.sym} 2360 650 0 0 {name=MWX2_3 spiceprefix=X device="tcleval([gadsize::line steer3])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer3])"}
C {lab_pin.sym} 2340 650 0 0 {name=l370 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2380 620 0 1 {name=l371 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2380 650 0 1 {name=l372 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 680 0 1 {name=l373 sig_type=std_logic lab=a23}
C {pmos.sym} 2500 650 0 0 {name=MWS1_4 spiceprefix=X device="tcleval([gadsize::line steer4])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer4])"}
C {lab_pin.sym} 2480 650 0 0 {name=l374 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2520 620 0 1 {name=l375 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2520 650 0 1 {name=l376 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 680 0 1 {name=l377 sig_type=std_logic lab=a14}
C {pmos.sym} 2620 650 0 0 {name=MWX1_4 spiceprefix=X device="tcleval([gadsize::line steer4])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer4])"}
C {lab_pin.sym} 2600 650 0 0 {name=l378 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2640 620 0 1 {name=l379 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2640 650 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 680 0 1 {name=l381 sig_type=std_logic lab=a14}
C {pmos.sym} 2740 650 0 0 {name=MWS2_4 spiceprefix=X device="tcleval([gadsize::line steer4])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer4])"}
C {lab_pin.sym} 2720 650 0 0 {name=l382 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2760 620 0 1 {name=l383 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2760 650 0 1 {name=l384 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 680 0 1 {name=l385 sig_type=std_logic lab=a24}
C {pmos.sym} 2860 650 0 0 {name=MWX2_4 spiceprefix=X device="tcleval([gadsize::line steer4])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] steer4])"}
C {lab_pin.sym} 2840 650 0 0 {name=l386 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2880 620 0 1 {name=l387 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2880 650 0 1 {name=l388 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 680 0 1 {name=l389 sig_type=std_logic lab=a24}
