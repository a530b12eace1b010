* gm_cell bench bias for sky130: written by bin/gadsize netlist sky130 gm_cell from params/sky130/gm_cell.tcl, do not edit
.param gm_cell_allowance=0.297 gm_cell_vcn_offset=0.514 gm_cell_vcp_offset=0.207 gm_cell_iside=5e-05 gm_cell_itail=5e-05
.subckt gm_cell_replica d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.35 W=16 nf=4
.ends
