v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -560 -460 0 0 {name=p1 lab=outp}
C {opin.sym} -560 -430 0 0 {name=p2 lab=outn}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=sensep}
C {ipin.sym} -560 -370 0 0 {name=p4 lab=sensen}
C {ipin.sym} -560 -340 0 0 {name=p5 lab=vcm}
C {ipin.sym} -560 -310 0 0 {name=p6 lab=vbn}
C {ipin.sym} -560 -280 0 0 {name=p7 lab=vcp}
C {iopin.sym} -560 -250 0 0 {name=p8 lab=vdd}
C {iopin.sym} -560 -220 0 0 {name=p9 lab=vss}
C {nmos.sym} -300 -400 0 0 {name=MA1 spiceprefix=X device="tcleval([gadsize::line dda])"}
C {lab_pin.sym} -320 -400 0 0 {name=l1 sig_type=std_logic lab=sensep}
C {lab_pin.sym} -280 -430 0 1 {name=l2 sig_type=std_logic lab=nh}
C {lab_pin.sym} -280 -370 0 1 {name=l3 sig_type=std_logic lab=sa}
C {lab_pin.sym} -280 -400 0 1 {name=l4 sig_type=std_logic lab=vss}
C {nmos.sym} -100 -400 0 0 {name=MA2 spiceprefix=X device="tcleval([gadsize::line dda])"}
C {lab_pin.sym} -120 -400 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 -430 0 1 {name=l6 sig_type=std_logic lab=ng}
C {lab_pin.sym} -80 -370 0 1 {name=l7 sig_type=std_logic lab=sa}
C {lab_pin.sym} -80 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {nmos.sym} 100 -400 0 0 {name=MTA spiceprefix=X device="tcleval([gadsize::line dtail])"}
C {lab_pin.sym} 80 -400 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -430 0 1 {name=l10 sig_type=std_logic lab=sa}
C {lab_pin.sym} 120 -370 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {nmos.sym} 300 -400 0 0 {name=MB1 spiceprefix=X device="tcleval([gadsize::line dda])"}
C {lab_pin.sym} 280 -400 0 0 {name=l13 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 320 -430 0 1 {name=l14 sig_type=std_logic lab=nh}
C {lab_pin.sym} 320 -370 0 1 {name=l15 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {nmos.sym} -300 -240 0 0 {name=MB2 spiceprefix=X device="tcleval([gadsize::line dda])"}
C {lab_pin.sym} -320 -240 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -280 -270 0 1 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 -210 0 1 {name=l19 sig_type=std_logic lab=sb}
C {lab_pin.sym} -280 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {nmos.sym} -100 -240 0 0 {name=MTB spiceprefix=X device="tcleval([gadsize::line dtail])"}
C {lab_pin.sym} -120 -240 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 -270 0 1 {name=l22 sig_type=std_logic lab=sb}
C {lab_pin.sym} -80 -210 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {pmos.sym} 100 -240 0 0 {name=MHD spiceprefix=X device="tcleval([gadsize::line hdiode])"}
C {lab_pin.sym} 80 -240 0 0 {name=l25 sig_type=std_logic lab=nh}
C {lab_pin.sym} 120 -210 0 1 {name=l26 sig_type=std_logic lab=nh}
C {lab_pin.sym} 120 -270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {pmos.sym} 300 -240 0 0 {name=MHM spiceprefix=X device="tcleval([gadsize::line hmirror])"}
C {lab_pin.sym} 280 -240 0 0 {name=l29 sig_type=std_logic lab=nh}
C {lab_pin.sym} 320 -210 0 1 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 -270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {pmos.sym} -300 -80 0 0 {name=MGD spiceprefix=X device="tcleval([gadsize::line gdiode])"}
C {lab_pin.sym} -320 -80 0 0 {name=l33 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 -50 0 1 {name=l34 sig_type=std_logic lab=qg}
C {lab_pin.sym} -280 -110 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -80 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {pmos.sym} -100 -80 0 0 {name=MGC spiceprefix=X device="tcleval([gadsize::line gcascode])"}
C {lab_pin.sym} -120 -80 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -80 -50 0 1 {name=l38 sig_type=std_logic lab=ng}
C {lab_pin.sym} -80 -110 0 1 {name=l39 sig_type=std_logic lab=qg}
C {lab_pin.sym} -80 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {pmos.sym} 100 -80 0 0 {name=MSP spiceprefix=X device="tcleval([gadsize::line source])"}
C {lab_pin.sym} 80 -80 0 0 {name=l41 sig_type=std_logic lab=ng}
C {lab_pin.sym} 120 -50 0 1 {name=l42 sig_type=std_logic lab=pp}
C {lab_pin.sym} 120 -110 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -80 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {pmos.sym} 300 -80 0 0 {name=MCP spiceprefix=X device="tcleval([gadsize::line scascode])"}
C {lab_pin.sym} 280 -80 0 0 {name=l45 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 320 -50 0 1 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -110 0 1 {name=l47 sig_type=std_logic lab=pp}
C {lab_pin.sym} 320 -80 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {pmos.sym} -300 80 0 0 {name=MSN spiceprefix=X device="tcleval([gadsize::line source])"}
C {lab_pin.sym} -320 80 0 0 {name=l49 sig_type=std_logic lab=ng}
C {lab_pin.sym} -280 110 0 1 {name=l50 sig_type=std_logic lab=pn}
C {lab_pin.sym} -280 50 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 80 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {pmos.sym} -100 80 0 0 {name=MCN spiceprefix=X device="tcleval([gadsize::line scascode])"}
C {lab_pin.sym} -120 80 0 0 {name=l53 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -80 110 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} -80 50 0 1 {name=l55 sig_type=std_logic lab=pn}
C {lab_pin.sym} -80 80 0 1 {name=l56 sig_type=std_logic lab=vdd}
