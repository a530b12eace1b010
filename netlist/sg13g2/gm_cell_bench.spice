* gm_cell bench bias for sg13g2: written by bin/gadsize netlist sg13g2 gm_cell from params/sg13g2/gm_cell.tcl, do not edit
.param gm_cell_vcm=0.58 gm_cell_vcn_offset=0.05 gm_cell_vcp_offset=0.25 gm_cell_iside=8.8e-05
