# The one list of unmet figures: {figure measured bound reason} per row.
# Only figures that were measured and missed their bound go here; CI prints this list.
# A row must carry the figure's current measured value (the gates check it), and a figure
# that meets its bound must not be listed. No release is cut while this list holds a row.
return {
    {shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition 0.2074 0.10
     "median +20.7 % against the shipped table, over even 2 x the gate: at the largest load, where only the pull-up's drive counts, the offset is +20.7 % on the extracted and +20.0 % on the kit's schematic netlist, so it is the models' PMOS drive against the shipped characterisation"}
    {shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise 0.2015 0.10
     "median +20.2 %: the two-PMOS stack's drive, +23.9 % at the largest load on the extracted and +22.4 % on the kit's schematic netlist"}
    {shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition 0.2448 0.10
     "median +24.5 %: the two-PMOS stack's drive, +24.7 % at the largest load on the extracted and +23.4 % on the kit's schematic netlist"}
    {shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise 0.2297 0.10
     "median +23.0 %: the two-PMOS stack's drive, +23.7 % at the largest load on the extracted and +22.3 % on the kit's schematic netlist"}
    {shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition 0.2438 0.10
     "median +24.4 %: the two-PMOS stack's drive, +24.2 % at the largest load on the extracted and +22.9 % on the kit's schematic netlist"}
    {ccs_ceff/tt_025C_1v80/slew_drv 0.0631 0.05
     "one of 50 points (nor2_1 B fall, 23 ps input, R = 0.1 Rd): 2.24 ps over a 35.4 ps slew; OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew within 0.1 %"}
    {ccs_ceff/tt_025C_1v80/slew_far 0.1397 0.05
     "28 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays are within 4.9 %"}
    {ccs_ceff/tt_025C_0v40/slew_drv 0.0985 0.05
     "3 of 50 points (nand2_1 A rise at the largest transitions, nor2_1 A fall): OpenSTA's region-wise Ceff driver waveform under a pi load; driver delays within 1.9 %"}
    {ccs_ceff/tt_025C_0v40/slew_far 0.3133 0.05
     "22 of 50 points: OpenSTA's one-pole far-end response, as at 1.80 V; far-end delays within 2.5 %"}
}