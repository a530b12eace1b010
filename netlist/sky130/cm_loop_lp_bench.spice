* cm_loop_lp bench parameters for sky130: written by bin/gadsize netlist sky130 cm_loop_lp from params/sky130/cm_loop_lp.tcl, do not edit
.param cm_loop_lp_deficit=1e-05 cm_loop_lp_load_fraction=0.8 cm_loop_lp_ie=1.7e-05 cm_loop_lp_k=5 cm_loop_lp_r=0.941176 cm_loop_lp_c_low=2.63842e-12 cm_loop_lp_c_high=6.00738e-12
.subckt cm_loop_lp_dda_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source 0 sky130_fd_pr__nfet_01v8 L=0.35 W=5.44 nf=1
.ends
.control
set cm_loop_lp_saturation_head = "@m.x"
set cm_loop_lp_saturation_tail = ".xm1.msky130_fd_pr__nfet_01v8[vdsat]"
.endc
