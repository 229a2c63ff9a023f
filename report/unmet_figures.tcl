# The figures measured and not met: {figure measured bound reason} per row, the first
# kind of row of the unmet list (uscurve::unmet, which adds the deliverables not built).
# A row carries the figure's current measured value (the gates check it against each new
# measurement), and a figure that meets its bound must not be listed. No release is cut
# while the unmet list holds a row.
return {
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition 0.2074 0.10
     "median +20.7 % against the shipped table, over even 2 x the gate: at the largest load, where only the pull-up's drive counts, the offset is +20.7 % on the extracted and +20.0 % on the kit's schematic netlist, so it is the models' PMOS drive against the shipped characterisation"}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise 0.2015 0.10
     "median +20.2 %: the two-PMOS stack's drive, +23.9 % at the largest load on the extracted and +22.4 % on the kit's schematic netlist"}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition 0.2448 0.10
     "median +24.5 %: the two-PMOS stack's drive, +24.7 % at the largest load on the extracted and +23.4 % on the kit's schematic netlist"}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise 0.2297 0.10
     "median +23.0 %: the two-PMOS stack's drive, +23.7 % at the largest load on the extracted and +22.3 % on the kit's schematic netlist"}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition 0.2438 0.10
     "median +24.4 %: the two-PMOS stack's drive, +24.2 % at the largest load on the extracted and +22.9 % on the kit's schematic netlist"}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/rise_transition 0.1507 0.10
     "median +15.1 % against the kit's table for this state (the kit's); +4.9 % on the kit's schematic netlist, and at the largest load +8.8 % extracted, +7.2 % schematic: the extracted parasitics slow the rise at small loads; not the models' drive (the largest-load offset is under the gate, so the drive-offset reason does not hold)"}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__mux2i_1/A1|A0&S/cell_fall -0.1989 0.10
     "median -19.9 % (schematic netlist -25.7 %, largest load -8.5 % / -9.4 %): no state of A1 is the kit's table -- the other state A1|!A0&S gives cell_fall -4.8 % but rise_transition +22.7 % -- so the kit's A1 tables are no single state of these models"}
    {direct_worst/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8/A/cell_fall -0.0618 0.05
     "5 of 103 off-grid points, all in index_2[7..8] = 0.098..0.369 pF, the shipped index's widest step (3.7x), which the grid rule does not refine: bilinear interpolation of the delay's curvature in load"}
    {direct_worst/tt_025C_0v40/sky130_fd_sc_hd__buf_2/A/fall_transition 0.0520 0.05
     "2 of 148 off-grid points, in index_1[8..9] = 62150..94370 ns, where the output transition turns from the cell's own (3160 ns) to following the input (4270 ns): bilinear interpolation across that knee"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__a22oi_1/slew_far 0.2220 0.05
     "40 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__buf_2/slew_far 0.1124 0.05
     "4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__clkinv_8/slew_drv 0.0616 0.05
     "1 of 10 points (A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.3 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__clkinv_8/slew_far 0.1255 0.05
     "1 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.3 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/slew_far 0.1895 0.05
     "5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__mux2i_1/slew_far 0.2840 0.05
     "24 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.8 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/slew_far 0.1986 0.05
     "8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/slew_drv -0.0519 0.05
     "2 of 20 points (B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.9 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/slew_far 0.3133 0.05
     "8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__o21ai_2/slew_far 0.2759 0.05
     "18 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.3 %"}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__xnor2_1/slew_far 0.2598 0.05
     "14 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.6 %"}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__a22oi_1/slew_far 0.1357 0.05
     "68 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.2 %"}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__buf_2/slew_far 0.1115 0.05
     "5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 %"}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/slew_far 0.0721 0.05
     "2 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.8 %"}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__mux2i_1/slew_far 0.2659 0.05
     "36 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.6 %"}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/slew_far 0.1086 0.05
     "13 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.5 %"}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/slew_far 0.1397 0.05
     "12 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.1 %"}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__o21ai_2/slew_far 0.1177 0.05
     "15 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.8 %"}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__xnor2_1/slew_far 0.1567 0.05
     "24 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 %"}
    {direct_worst/tt_025C_0v60/sky130_fd_sc_hd__buf_2/A/fall_transition 0.0589 0.05
     "4 of 148 off-grid points, in index_1[9..10] = 1078..1637 ns at the two smallest loads, where the output transition turns from the cell's own (42 ns) to following the input (54 ns, then 80 ns at 2485 ns): bilinear interpolation across that knee"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__a22oi_1/slew_far 0.1797 0.05
     "40 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__buf_2/slew_far 0.0733 0.05
     "3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__clkinv_8/slew_far 0.1021 0.05
     "2 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__inv_2/slew_far 0.1444 0.05
     "4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__mux2i_1/slew_far 0.2204 0.05
     "25 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.2 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nand2_1/slew_far 0.1639 0.05
     "6 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nor2_1/slew_drv -0.0567 0.05
     "1 of 20 points (worst B->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.1 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nor2_1/slew_far 0.3020 0.05
     "10 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__o21ai_2/slew_far 0.2220 0.05
     "18 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__xnor2_1/slew_drv -0.0512 0.05
     "1 of 40 points (worst B|!A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.7 %"}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__xnor2_1/slew_far 0.2339 0.05
     "13 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.1 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__a22oi_1/slew_far 0.3094 0.05
     "48 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.9 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__buf_2/slew_far 0.0821 0.05
     "3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__clkinv_8/slew_far 0.0948 0.05
     "4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__inv_2/slew_far 0.2409 0.05
     "5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__mux2i_1/slew_drv -0.0590 0.05
     "7 of 60 points (worst S|!A0&A1->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.4 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__mux2i_1/slew_far 0.3360 0.05
     "26 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.3 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nand2_1/slew_drv -0.0603 0.05
     "1 of 20 points (worst B->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.7 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nand2_1/slew_far 0.3121 0.05
     "8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.2 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nor2_1/slew_drv -0.0500 0.05
     "1 of 20 points (worst B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.8 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nor2_1/slew_far 0.3299 0.05
     "8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.6 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__o21ai_2/slew_drv -0.0592 0.05
     "3 of 50 points (worst A2->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.0 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__o21ai_2/slew_far 0.3596 0.05
     "22 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__xnor2_1/slew_drv -0.0686 0.05
     "3 of 40 points (worst B|!A->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.0 %"}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__xnor2_1/slew_far 0.3111 0.05
     "16 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__a22oi_1/slew_far 0.2666 0.05
     "44 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.0 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__buf_2/slew_far 0.0824 0.05
     "3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__clkinv_8/slew_drv 0.0616 0.05
     "1 of 10 points (worst A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.9 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__clkinv_8/slew_far 0.1447 0.05
     "3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__inv_2/slew_far 0.2373 0.05
     "5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__mux2i_1/slew_drv -0.0546 0.05
     "4 of 60 points (worst A1|A0&S->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.1 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__mux2i_1/slew_far 0.3015 0.05
     "26 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.5 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nand2_1/slew_far 0.2547 0.05
     "8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nor2_1/slew_drv -0.0688 0.05
     "4 of 20 points (worst B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.8 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nor2_1/slew_far 0.3259 0.05
     "8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.7 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__o21ai_2/slew_drv -0.0504 0.05
     "1 of 50 points (worst A2->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.8 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__o21ai_2/slew_far 0.3220 0.05
     "20 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__xnor2_1/slew_drv -0.0578 0.05
     "4 of 40 points (worst B|!A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.9 %"}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__xnor2_1/slew_far 0.2824 0.05
     "14 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 %"}
}
