v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -560 -460 0 0 {name=p1 lab=outp}
C {opin.sym} -560 -430 0 0 {name=p2 lab=outn}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 -370 0 0 {name=p4 lab=inn}
C {ipin.sym} -560 -340 0 0 {name=p5 lab=vbn}
C {ipin.sym} -560 -310 0 0 {name=p6 lab=vcn}
C {ipin.sym} -560 -280 0 0 {name=p7 lab=vcp}
C {ipin.sym} -560 -250 0 0 {name=p8 lab=vcmc}
C {iopin.sym} -560 -220 0 0 {name=p9 lab=vdd}
C {iopin.sym} -560 -190 0 0 {name=p10 lab=vss}
C {pmos.sym} -200 -400 0 0 {name=MPL1 spiceprefix=X device="tcleval([gadsize::line load])"}
C {lab_pin.sym} -220 -400 0 0 {name=l1 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} -180 -400 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {pmos.sym} -200 -300 0 0 {name=MPC1 spiceprefix=X device="tcleval([gadsize::line pcascode])"}
C {lab_pin.sym} -220 -300 0 0 {name=l3 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {nmos.sym} -200 -180 0 0 {name=MC1 spiceprefix=X device="tcleval([gadsize::line ncascode])"}
C {lab_pin.sym} -220 -180 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -180 -180 0 1 {name=l6 sig_type=std_logic lab=vss}
C {nmos.sym} -200 -60 0 0 {name=M1 spiceprefix=X device="tcleval([gadsize::line pair])"}
C {lab_pin.sym} -220 -60 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {nmos.sym} -200 100 0 0 {name=MT1 spiceprefix=X device="tcleval([gadsize::line tail])"}
C {lab_pin.sym} -220 100 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -430 0 1 {name=l11 sig_type=std_logic lab=vdd}
N -180 -370 -180 -330 {lab=p1}
N -180 -270 -180 -210 {lab=outn}
N -180 -30 -180 70 {lab=s1}
C {lab_pin.sym} -180 -370 0 1 {name=l12 sig_type=std_logic lab=p1}
C {lab_pin.sym} -180 -240 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} -180 -150 0 1 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} -180 -90 0 1 {name=l36 sig_type=std_logic lab="tcleval([gadsize::pair_drain [gadsize::current_cell] 1])"}
C {nmos.sym} -400 -120 0 0 {name=MS1 spiceprefix=X device="tcleval([gadsize::line sink])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] sink])"}
C {lab_pin.sym} -380 -150 0 1 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} -420 -120 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -380 -120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -90 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 20 0 1 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} -180 130 0 1 {name=l16 sig_type=std_logic lab=vss}
C {pmos.sym} 200 -400 0 1 {name=MPL2 spiceprefix=X device="tcleval([gadsize::line load])"}
C {lab_pin.sym} 220 -400 0 1 {name=l17 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {pmos.sym} 200 -300 0 1 {name=MPC2 spiceprefix=X device="tcleval([gadsize::line pcascode])"}
C {lab_pin.sym} 220 -300 0 1 {name=l19 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 180 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {nmos.sym} 200 -180 0 1 {name=MC2 spiceprefix=X device="tcleval([gadsize::line ncascode])"}
C {lab_pin.sym} 220 -180 0 1 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 180 -180 0 0 {name=l22 sig_type=std_logic lab=vss}
C {nmos.sym} 200 -60 0 1 {name=M2 spiceprefix=X device="tcleval([gadsize::line pair])"}
C {lab_pin.sym} 220 -60 0 1 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 180 -60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {nmos.sym} 200 100 0 1 {name=MT2 spiceprefix=X device="tcleval([gadsize::line tail])"}
C {lab_pin.sym} 220 100 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -430 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 180 -370 180 -330 {lab=p2}
N 180 -270 180 -210 {lab=outp}
N 180 -30 180 70 {lab=s2}
C {lab_pin.sym} 180 -370 0 0 {name=l28 sig_type=std_logic lab=p2}
C {lab_pin.sym} 180 -240 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -150 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 180 -90 0 0 {name=l41 sig_type=std_logic lab="tcleval([gadsize::pair_drain [gadsize::current_cell] 2])"}
C {nmos.sym} 400 -120 0 1 {name=MS2 spiceprefix=X device="tcleval([gadsize::line sink])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] sink])"}
C {lab_pin.sym} 380 -150 0 0 {name=l42 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 -120 0 1 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 -120 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -90 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 20 0 0 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 130 0 0 {name=l32 sig_type=std_logic lab=vss}
C {rpoly.sym} 0 20 0 0 {name=RS spiceprefix=X device="tcleval([gadsize::line rs])"}
C {lab_pin.sym} 0 -10 0 0 {name=l33 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 50 0 0 {name=l34 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 20 0 0 {name=l35 sig_type=std_logic lab=vss}
C {mim.sym} 80 20 0 0 {name=CS spiceprefix=X device="tcleval([gadsize::line cs])"}
C {lab_pin.sym} 80 -10 0 0 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 50 0 0 {name=l47 sig_type=std_logic lab=s2}
