v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -800 -600 0 0 {name=p1 lab=vbn}
C {opin.sym} -800 -570 0 0 {name=p2 lab=vcp}
C {opin.sym} -800 -540 0 0 {name=p3 lab=vcmc}
C {opin.sym} -800 -510 0 0 {name=p4 lab=pb}
C {ipin.sym} -800 -480 0 0 {name=p5 lab=vcm}
C {iopin.sym} -800 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -420 0 0 {name=p7 lab=vss}
C {pmos.sym} -600 -300 0 0 {name=MP1 spiceprefix=X device="tcleval([gadsize::line bpmos])"}
C {lab_pin.sym} -580 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -300 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} -580 -270 0 1 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} -580 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {pmos.sym} -400 -300 0 0 {name=MP2 spiceprefix=X device="tcleval([gadsize::line bpmos])"}
C {lab_pin.sym} -380 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} -380 -270 0 1 {name=l7 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -380 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {nmos.sym} -600 -100 0 0 {name=MB2 spiceprefix=X device="tcleval([gadsize::line bn2])"}
C {lab_pin.sym} -580 -130 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} -620 -100 0 0 {name=l10 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -580 -70 0 1 {name=l11 sig_type=std_logic lab=rbn}
C {lab_pin.sym} -580 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {nmos.sym} -400 -100 0 0 {name=MB1 spiceprefix=X device="tcleval([gadsize::line bn1])"}
C {lab_pin.sym} -380 -130 0 1 {name=l13 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -420 -100 0 0 {name=l14 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -380 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {rpoly.sym} -580 100 0 0 {name=RB spiceprefix=X device="tcleval([gadsize::line rb])"}
C {lab_pin.sym} -580 70 0 1 {name=l17 sig_type=std_logic lab=rbn}
C {lab_pin.sym} -580 130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {pmos.sym} -200 -300 0 0 {name=MSU1 spiceprefix=X device="tcleval([gadsize::line su1])"}
C {lab_pin.sym} -180 -330 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -270 0 1 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} -180 -300 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {nmos.sym} -200 -100 0 0 {name=MSU2 spiceprefix=X device="tcleval([gadsize::line su2])"}
C {lab_pin.sym} -180 -130 0 1 {name=l24 sig_type=std_logic lab=x}
C {lab_pin.sym} -220 -100 0 0 {name=l25 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -180 -70 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {nmos.sym} 0 -100 0 0 {name=MSU3 spiceprefix=X device="tcleval([gadsize::line su3])"}
C {lab_pin.sym} 20 -130 0 1 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 -100 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -70 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {pmos.sym} 220 -500 0 0 {name=MT1 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 1])"}
C {lab_pin.sym} 240 -530 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -500 0 0 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 -470 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 -500 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {pmos.sym} 340 -500 0 0 {name=MT2 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 2])"}
C {lab_pin.sym} 360 -530 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -500 0 0 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 -470 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 -500 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {pmos.sym} 460 -500 0 0 {name=MT3 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 3])"}
C {lab_pin.sym} 480 -530 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -500 0 0 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 -470 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 -500 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {pmos.sym} 580 -500 0 0 {name=MT4 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 4])"}
C {lab_pin.sym} 600 -530 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -500 0 0 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 -470 0 1 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 -500 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {pmos.sym} 700 -500 0 0 {name=MT5 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 5])"}
C {lab_pin.sym} 720 -530 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -500 0 0 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 -470 0 1 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -500 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {pmos.sym} 820 -500 0 0 {name=MT6 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 6])"}
C {lab_pin.sym} 840 -530 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -500 0 0 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 840 -470 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 840 -500 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {pmos.sym} 940 -500 0 0 {name=MT7 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 7])"}
C {lab_pin.sym} 960 -530 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -500 0 0 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 960 -470 0 1 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 -500 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {pmos.sym} 1060 -500 0 0 {name=MT8 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 8])"}
C {lab_pin.sym} 1080 -530 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -500 0 0 {name=l61 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1080 -470 0 1 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1080 -500 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {pmos.sym} 1180 -500 0 0 {name=MT9 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 9])"}
C {lab_pin.sym} 1200 -530 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -500 0 0 {name=l65 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 -470 0 1 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1200 -500 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {pmos.sym} 1300 -500 0 0 {name=MT10 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 10])"}
C {lab_pin.sym} 1320 -530 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -500 0 0 {name=l69 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 -470 0 1 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 -500 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {pmos.sym} 1420 -500 0 0 {name=MT11 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 11])"}
C {lab_pin.sym} 1440 -530 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -500 0 0 {name=l73 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1440 -470 0 1 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1440 -500 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {pmos.sym} 1540 -500 0 0 {name=MT12 spiceprefix=X device="tcleval([gadsize::line bpmos])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] tail_legs 12])"}
C {lab_pin.sym} 1560 -530 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -500 0 0 {name=l77 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1560 -470 0 1 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1560 -500 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {nmos.sym} 300 -250 0 0 {name=MTP spiceprefix=X device="tcleval([gadsize::line tpair])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] tpair])"}
C {lab_pin.sym} 320 -280 0 1 {name=l80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -250 0 0 {name=l81 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 -220 0 1 {name=l82 sig_type=std_logic lab="tcleval([gadsize::variant_net [gadsize::current_cell] tpair m vbn])"}
C {lab_pin.sym} 320 -250 0 1 {name=l83 sig_type=std_logic lab=vss}
C {nmos.sym} 300 -100 0 0 {name=MTT spiceprefix=X device="tcleval([gadsize::line ttail])"}
C {lab_pin.sym} 320 -130 0 1 {name=l84 sig_type=std_logic lab="tcleval([gadsize::variant_net [gadsize::current_cell] tpair m vbn])"}
C {lab_pin.sym} 280 -100 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -70 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l87 sig_type=std_logic lab=vss}
C {pmos.sym} 600 -250 0 0 {name=MVL spiceprefix=X device="tcleval([gadsize::line vload])"}
C {lab_pin.sym} 620 -280 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l89 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 -220 0 1 {name=l90 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 -250 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {pmos.sym} 600 -130 0 0 {name=MVC spiceprefix=X device="tcleval([gadsize::line vcasc])"}
C {lab_pin.sym} 620 -160 0 1 {name=l92 sig_type=std_logic lab=top}
C {lab_pin.sym} 580 -130 0 0 {name=l93 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 -100 0 1 {name=l94 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 -130 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {nmos.sym} 600 0 0 0 {name=MVS spiceprefix=X device="tcleval([gadsize::line vsink])"}
C {lab_pin.sym} 620 -30 0 1 {name=l96 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 0 0 0 {name=l97 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l99 sig_type=std_logic lab=vss}
C {pmos.sym} 900 -250 0 0 {name=MLL spiceprefix=X device="tcleval([gadsize::line lload])"}
C {lab_pin.sym} 920 -280 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l101 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 920 -220 0 1 {name=l102 sig_type=std_logic lab="tcleval([gadsize::variant_net [gadsize::current_cell] lcasc q vcmc])"}
C {lab_pin.sym} 920 -250 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {pmos.sym} 900 -130 0 0 {name=MLC spiceprefix=X device="tcleval([gadsize::line lcasc])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] lcasc])"}
C {lab_pin.sym} 920 -160 0 1 {name=l104 sig_type=std_logic lab="tcleval([gadsize::variant_net [gadsize::current_cell] lcasc q vcmc])"}
C {lab_pin.sym} 880 -130 0 0 {name=l105 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 -100 0 1 {name=l106 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 920 -130 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {nmos.sym} 900 0 0 0 {name=MLS spiceprefix=X device="tcleval([gadsize::line lsink])"}
C {lab_pin.sym} 920 -30 0 1 {name=l108 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 880 0 0 0 {name=l109 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l111 sig_type=std_logic lab=vss}
