v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=vcm}
C {opin.sym} -600 -370 0 0 {name=p2 lab=vcn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=pb}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {pmos.sym} -300 -250 0 0 {name=MV1 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcn_legs 1])"}
C {lab_pin.sym} -280 -280 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -250 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} -280 -220 0 1 {name=l3 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -280 -250 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {pmos.sym} -180 -250 0 0 {name=MC1 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 1])"}
C {lab_pin.sym} -160 -280 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -250 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} -160 -220 0 1 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -160 -250 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {pmos.sym} -60 -250 0 0 {name=MC2 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 2])"}
C {lab_pin.sym} -40 -280 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -250 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} -40 -220 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -40 -250 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {pmos.sym} 60 -250 0 0 {name=MC3 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 3])"}
C {lab_pin.sym} 80 -280 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -250 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 -220 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80 -250 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {pmos.sym} 180 -250 0 0 {name=MC4 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 4])"}
C {lab_pin.sym} 200 -280 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -250 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 200 -220 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 -250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {pmos.sym} 300 -250 0 0 {name=MC5 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 5])"}
C {lab_pin.sym} 320 -280 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -220 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 -250 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {pmos.sym} 420 -250 0 0 {name=MC6 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 6])"}
C {lab_pin.sym} 440 -280 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -250 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 -220 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 -250 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {pmos.sym} 540 -250 0 0 {name=MC7 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 7])"}
C {lab_pin.sym} 560 -280 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -250 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 -220 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 560 -250 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {pmos.sym} 660 -250 0 0 {name=MC8 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 8])"}
C {lab_pin.sym} 680 -280 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -250 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 680 -220 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 680 -250 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {pmos.sym} 780 -250 0 0 {name=MC9 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 9])"}
C {lab_pin.sym} 800 -280 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -250 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 -220 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 -250 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {pmos.sym} 900 -250 0 0 {name=MC10 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 10])"}
C {lab_pin.sym} 920 -280 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -220 0 1 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 -250 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {pmos.sym} 1020 -250 0 0 {name=MC11 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 11])"}
C {lab_pin.sym} 1040 -280 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -250 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 -220 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 -250 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {pmos.sym} 1140 -250 0 0 {name=MC12 spiceprefix=X device="tcleval([gadsize::line leg])" spice_ignore="tcleval([gadsize::beyond [gadsize::current_cell] vcm_legs 12])"}
C {lab_pin.sym} 1160 -280 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -250 0 0 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1160 -220 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1160 -250 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {rpoly.sym} -100 -100 0 0 {name=RCA spiceprefix=X device="tcleval([gadsize::line rcn_above])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] rcn_above])"}
C {lab_pin.sym} -100 -130 0 1 {name=l53 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -100 -70 0 1 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 -100 0 0 {name=l55 sig_type=std_logic lab=vss}
C {rpoly.sym} 100 -100 0 0 {name=RCB spiceprefix=X device="tcleval([gadsize::line rcn_below])" spice_ignore="tcleval([gadsize::absent [gadsize::current_cell] rcn_below])"}
C {lab_pin.sym} 100 -130 0 1 {name=l56 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 -70 0 1 {name=l57 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 80 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
C {nmos.sym} 300 -100 0 0 {name=MR spiceprefix=X device="tcleval([gadsize::line pair])"}
C {lab_pin.sym} 320 -130 0 1 {name=l59 sig_type=std_logic lab="tcleval([gadsize::variant_net [gadsize::current_cell] rcn_below vcn vcm])"}
C {lab_pin.sym} 280 -100 0 0 {name=l60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 -70 0 1 {name=l61 sig_type=std_logic lab=sa}
C {lab_pin.sym} 320 -100 0 1 {name=l62 sig_type=std_logic lab=vss}
C {rpoly.sym} 320 100 0 0 {name=RA spiceprefix=X device="tcleval([gadsize::line rallow])"}
C {lab_pin.sym} 320 70 0 1 {name=l63 sig_type=std_logic lab=sa}
C {lab_pin.sym} 320 130 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 100 0 0 {name=l65 sig_type=std_logic lab=vss}
