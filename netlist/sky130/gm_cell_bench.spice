* gm_cell bench bias for sky130: written by bin/gadsize netlist sky130 gm_cell from params/sky130/gm_cell.tcl, do not edit
.param gm_cell_vcm=1.05 gm_cell_vcn_offset=0.3 gm_cell_vcp_offset=0.3 gm_cell_iside=5e-05
