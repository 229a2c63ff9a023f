# Class bounds wider than the spec's, each with its measured reason. A row applies only
# while its reason still measures true and its bound is at most spec
# class_bound_max_factor x the gate's bound; a class over even that goes to
# report/unmet_figures.tcl. Rows: figure {bound B reason TEXT evidence KIND}.
#   evidence drive_offset: at the largest load of the shipped grid (the load's charge swamps
#   the cell's own parasitics, so the column reads the transistors' drive alone) the
#   offset from the shipped table is at least the gate's bound, and the same on the
#   extracted and on the kit's schematic netlist within drive_offset_gap -- so the offset
#   is the device models' drive against the shipped characterisation, not our extraction
#   or our measurement.
return {
    drive_offset_gap 0.02
    rows {
        shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__inv_2/A/cell_rise       {bound 0.20 reason {pull-up drive of the models: largest-load offset +17.8 % on both netlists} evidence drive_offset}
        shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__inv_2/A/rise_transition {bound 0.20 reason {pull-up drive of the models} evidence drive_offset}
        shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nand2_1/A/cell_rise     {bound 0.20 reason {pull-up drive of the models} evidence drive_offset}
        shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nand2_1/A/rise_transition {bound 0.20 reason {pull-up drive of the models} evidence drive_offset}
        shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nand2_1/B/cell_rise     {bound 0.20 reason {pull-up drive of the models} evidence drive_offset}
    }
}
