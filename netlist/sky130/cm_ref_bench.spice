* cm_ref bench entries for sky130: written by bin/gadsize netlist sky130 cm_ref from params/sky130/cm_ref.tcl, do not edit
.param cm_ref_legs=5 cm_ref_vcn_legs=1 cm_ref_vcm_legs=4 cm_ref_allowance=0.278 cm_ref_vcn_offset=0.512
.control
set cm_ref_legs = 5
set cm_ref_vcn_legs = 1
set cm_ref_vcm_legs = 4
set cm_ref_allowance = 0.278
set cm_ref_vcn_offset = 0.512
set cm_ref_nmos_saturation_head = "@m.x"
set cm_ref_nmos_saturation_tail = ".xm1.msky130_fd_pr__nfet_01v8[vdsat]"
set cm_ref_pmos_saturation_head = "@m.x"
set cm_ref_pmos_saturation_tail = ".xm1.msky130_fd_pr__pfet_01v8[vdsat]"
.endc
