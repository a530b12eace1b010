v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -460 0 0 {name=p1 lab=node}
C {ipin.sym} -560 -430 0 0 {name=p2 lab=fcal0}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=fcal1}
C {ipin.sym} -560 -370 0 0 {name=p4 lab=fcal2}
C {ipin.sym} -560 -340 0 0 {name=p5 lab=fcal3}
C {ipin.sym} -560 -310 0 0 {name=p6 lab=fcal4}
C {iopin.sym} -560 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -560 -250 0 0 {name=p8 lab=vss}
C {mim.sym} -400 -300 0 0 {name=CF0 spiceprefix=X device="tcleval([gadsize::line fixed])"}
C {lab_pin.sym} -400 -330 0 0 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} -400 -270 0 0 {name=l2 sig_type=std_logic lab=vss}
C {mim.sym} -320 -300 0 0 {name=CF1 spiceprefix=X device="tcleval([gadsize::line fixed])"}
C {lab_pin.sym} -320 -330 0 0 {name=l3 sig_type=std_logic lab=node}
C {lab_pin.sym} -320 -270 0 0 {name=l4 sig_type=std_logic lab=vss}
C {mim.sym} -240 -300 0 0 {name=CF2 spiceprefix=X device="tcleval([gadsize::line fixed])"}
C {lab_pin.sym} -240 -330 0 0 {name=l5 sig_type=std_logic lab=node}
C {lab_pin.sym} -240 -270 0 0 {name=l6 sig_type=std_logic lab=vss}
C {mim.sym} -160 -300 0 0 {name=CF3 spiceprefix=X device="tcleval([gadsize::line fixed])"}
C {lab_pin.sym} -160 -330 0 0 {name=l7 sig_type=std_logic lab=node}
C {lab_pin.sym} -160 -270 0 0 {name=l8 sig_type=std_logic lab=vss}
C {mim.sym} -400 -160 0 0 {name=C0 spiceprefix=X device="tcleval([gadsize::line c0])"}
C {lab_pin.sym} -400 -190 0 0 {name=l9 sig_type=std_logic lab=node}
C {lab_pin.sym} -400 -130 0 0 {name=l10 sig_type=std_logic lab=b0}
C {nmos.sym} -420 -40 0 0 {name=MA0 spiceprefix=X device="tcleval([gadsize::line sw0])"}
C {lab_pin.sym} -400 -70 0 1 {name=l11 sig_type=std_logic lab=b0}
C {lab_pin.sym} -440 -40 0 0 {name=l12 sig_type=std_logic lab=fcal0}
C {lab_pin.sym} -400 -40 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -10 0 1 {name=l14 sig_type=std_logic lab=m0}
C {nmos.sym} -420 80 0 0 {name=MB0 spiceprefix=X device="tcleval([gadsize::line sw0])"}
C {lab_pin.sym} -400 50 0 1 {name=l15 sig_type=std_logic lab=m0}
C {lab_pin.sym} -440 80 0 0 {name=l16 sig_type=std_logic lab=fcal0}
C {lab_pin.sym} -400 80 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 110 0 1 {name=l18 sig_type=std_logic lab=vss}
C {pmos.sym} -320 80 0 0 {name=MP0 spiceprefix=X device="tcleval([gadsize::line pull0])"}
C {lab_pin.sym} -300 50 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 80 0 0 {name=l20 sig_type=std_logic lab=fcal0}
C {lab_pin.sym} -300 80 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 110 0 1 {name=l22 sig_type=std_logic lab=m0}
C {mim.sym} -160 -160 0 0 {name=C1 spiceprefix=X device="tcleval([gadsize::line c1])"}
C {lab_pin.sym} -160 -190 0 0 {name=l23 sig_type=std_logic lab=node}
C {lab_pin.sym} -160 -130 0 0 {name=l24 sig_type=std_logic lab=b1}
C {nmos.sym} -180 -40 0 0 {name=MA1 spiceprefix=X device="tcleval([gadsize::line sw1])"}
C {lab_pin.sym} -160 -70 0 1 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} -200 -40 0 0 {name=l26 sig_type=std_logic lab=fcal1}
C {lab_pin.sym} -160 -40 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -10 0 1 {name=l28 sig_type=std_logic lab=m1}
C {nmos.sym} -180 80 0 0 {name=MB1 spiceprefix=X device="tcleval([gadsize::line sw1])"}
C {lab_pin.sym} -160 50 0 1 {name=l29 sig_type=std_logic lab=m1}
C {lab_pin.sym} -200 80 0 0 {name=l30 sig_type=std_logic lab=fcal1}
C {lab_pin.sym} -160 80 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 110 0 1 {name=l32 sig_type=std_logic lab=vss}
C {pmos.sym} -80 80 0 0 {name=MP1 spiceprefix=X device="tcleval([gadsize::line pull1])"}
C {lab_pin.sym} -60 50 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 80 0 0 {name=l34 sig_type=std_logic lab=fcal1}
C {lab_pin.sym} -60 80 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 110 0 1 {name=l36 sig_type=std_logic lab=m1}
C {mim.sym} 80 -160 0 0 {name=C2 spiceprefix=X device="tcleval([gadsize::line c2])"}
C {lab_pin.sym} 80 -190 0 0 {name=l37 sig_type=std_logic lab=node}
C {lab_pin.sym} 80 -130 0 0 {name=l38 sig_type=std_logic lab=b2}
C {nmos.sym} 60 -40 0 0 {name=MA2 spiceprefix=X device="tcleval([gadsize::line sw2])"}
C {lab_pin.sym} 80 -70 0 1 {name=l39 sig_type=std_logic lab=b2}
C {lab_pin.sym} 40 -40 0 0 {name=l40 sig_type=std_logic lab=fcal2}
C {lab_pin.sym} 80 -40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -10 0 1 {name=l42 sig_type=std_logic lab=m2}
C {nmos.sym} 60 80 0 0 {name=MB2 spiceprefix=X device="tcleval([gadsize::line sw2])"}
C {lab_pin.sym} 80 50 0 1 {name=l43 sig_type=std_logic lab=m2}
C {lab_pin.sym} 40 80 0 0 {name=l44 sig_type=std_logic lab=fcal2}
C {lab_pin.sym} 80 80 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 110 0 1 {name=l46 sig_type=std_logic lab=vss}
C {pmos.sym} 160 80 0 0 {name=MP2 spiceprefix=X device="tcleval([gadsize::line pull2])"}
C {lab_pin.sym} 180 50 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 80 0 0 {name=l48 sig_type=std_logic lab=fcal2}
C {lab_pin.sym} 180 80 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 110 0 1 {name=l50 sig_type=std_logic lab=m2}
C {mim.sym} 320 -160 0 0 {name=C3 spiceprefix=X device="tcleval([gadsize::line c3])"}
C {lab_pin.sym} 320 -190 0 0 {name=l51 sig_type=std_logic lab=node}
C {lab_pin.sym} 320 -130 0 0 {name=l52 sig_type=std_logic lab=b3}
C {nmos.sym} 300 -40 0 0 {name=MA3 spiceprefix=X device="tcleval([gadsize::line sw3])"}
C {lab_pin.sym} 320 -70 0 1 {name=l53 sig_type=std_logic lab=b3}
C {lab_pin.sym} 280 -40 0 0 {name=l54 sig_type=std_logic lab=fcal3}
C {lab_pin.sym} 320 -40 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -10 0 1 {name=l56 sig_type=std_logic lab=m3}
C {nmos.sym} 300 80 0 0 {name=MB3 spiceprefix=X device="tcleval([gadsize::line sw3])"}
C {lab_pin.sym} 320 50 0 1 {name=l57 sig_type=std_logic lab=m3}
C {lab_pin.sym} 280 80 0 0 {name=l58 sig_type=std_logic lab=fcal3}
C {lab_pin.sym} 320 80 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 110 0 1 {name=l60 sig_type=std_logic lab=vss}
C {pmos.sym} 400 80 0 0 {name=MP3 spiceprefix=X device="tcleval([gadsize::line pull3])"}
C {lab_pin.sym} 420 50 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 80 0 0 {name=l62 sig_type=std_logic lab=fcal3}
C {lab_pin.sym} 420 80 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 110 0 1 {name=l64 sig_type=std_logic lab=m3}
C {mim.sym} 560 -160 0 0 {name=C4A spiceprefix=X device="tcleval([gadsize::line c4])"}
C {lab_pin.sym} 560 -190 0 0 {name=l65 sig_type=std_logic lab=node}
C {lab_pin.sym} 560 -130 0 0 {name=l66 sig_type=std_logic lab=b4}
C {mim.sym} 480 -160 0 0 {name=C4B spiceprefix=X device="tcleval([gadsize::line c4])"}
C {lab_pin.sym} 480 -190 0 0 {name=l79 sig_type=std_logic lab=node}
C {lab_pin.sym} 480 -130 0 0 {name=l80 sig_type=std_logic lab=b4}
C {nmos.sym} 540 -40 0 0 {name=MA4 spiceprefix=X device="tcleval([gadsize::line sw4])"}
C {lab_pin.sym} 560 -70 0 1 {name=l67 sig_type=std_logic lab=b4}
C {lab_pin.sym} 520 -40 0 0 {name=l68 sig_type=std_logic lab=fcal4}
C {lab_pin.sym} 560 -40 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -10 0 1 {name=l70 sig_type=std_logic lab=m4}
C {nmos.sym} 540 80 0 0 {name=MB4 spiceprefix=X device="tcleval([gadsize::line sw4])"}
C {lab_pin.sym} 560 50 0 1 {name=l71 sig_type=std_logic lab=m4}
C {lab_pin.sym} 520 80 0 0 {name=l72 sig_type=std_logic lab=fcal4}
C {lab_pin.sym} 560 80 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 110 0 1 {name=l74 sig_type=std_logic lab=vss}
C {pmos.sym} 640 80 0 0 {name=MP4 spiceprefix=X device="tcleval([gadsize::line pull4])"}
C {lab_pin.sym} 660 50 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 80 0 0 {name=l76 sig_type=std_logic lab=fcal4}
C {lab_pin.sym} 660 80 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 110 0 1 {name=l78 sig_type=std_logic lab=m4}
