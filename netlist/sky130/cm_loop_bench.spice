* cm_loop bench parameters for sky130: written by bin/gadsize netlist sky130 cm_loop from params/sky130/cm_loop.tcl, do not edit
.param cm_loop_deficit=3.50712e-05 cm_loop_load_fraction=0.8 cm_loop_ie=2.04582e-05 cm_loop_k=3 cm_loop_r=0.714286 cm_loop_c_low=2.65386e-12 cm_loop_c_high=6.22282e-12
.subckt cm_loop_dda_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source 0 sky130_fd_pr__nfet_01v8 L=0.35 W=6.54 nf=2
.ends
.control
set cm_loop_saturation_head = "@m.x"
set cm_loop_saturation_tail = ".xm1.msky130_fd_pr__nfet_01v8[vdsat]"
.endc
