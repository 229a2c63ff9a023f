# The figures measured and not met: {figure measured bound reason} per row, the first
# kind of row of the unmet list (uscurve::unmet, which adds the deliverables not built).
# A row carries the figure's current measured value (the gates check it against each new
# measurement), and a figure that meets its bound must not be listed. No release is cut
# while the unmet list holds a row.
return {
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition 0.2074 0.10
        {median +20.7 % against the shipped table, over even 2 x the gate: at the largest load, where only the pull-up's drive counts, the offset is +20.7 % on the extracted and +20.0 % on the kit's schematic netlist, so it is the models' PMOS drive against the shipped characterisation}}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise 0.2053 0.10
        {median +20.2 %: the two-PMOS stack's drive, +23.9 % at the largest load on the extracted and +22.4 % on the kit's schematic netlist}}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition 0.2448 0.10
        {median +24.5 %: the two-PMOS stack's drive, +24.7 % at the largest load on the extracted and +23.4 % on the kit's schematic netlist}}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise 0.2297 0.10
        {median +23.0 %: the two-PMOS stack's drive, +23.7 % at the largest load on the extracted and +22.3 % on the kit's schematic netlist}}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition 0.2438 0.10
        {median +24.4 %: the two-PMOS stack's drive, +24.2 % at the largest load on the extracted and +22.9 % on the kit's schematic netlist}}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/rise_transition 0.1600 0.10
        {median +15.1 % against the kit's table for this state (the kit's); +4.9 % on the kit's schematic netlist, and at the largest load +8.8 % extracted, +7.2 % schematic: the extracted parasitics slow the rise at small loads; not the models' drive (the largest-load offset is under the gate, so the drive-offset reason does not hold)}}
    {shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__mux2i_1/A1|A0&S/cell_fall -0.1984 0.10
        {median -19.9 % (schematic netlist -25.7 %, largest load -8.5 % / -9.4 %): no state of A1 is the kit's table -- the other state A1|!A0&S gives cell_fall -4.8 % but rise_transition +22.7 % -- so the kit's A1 tables are no single state of these models}}
    {direct_worst/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8/A/cell_fall -0.0618 0.05
        {5 of 103 off-grid points, all in index_2[7..8] = 0.098..0.369 pF, the shipped index's widest step (3.7x), which the grid rule does not refine: bilinear interpolation of the delay's curvature in load}}
    {direct_worst/tt_025C_0v40/sky130_fd_sc_hd__buf_2/A/fall_transition 0.0521 0.05
        {2 of 148 off-grid points, in index_1[8..9] = 62150..94370 ns, where the output transition turns from the cell's own (3160 ns) to following the input (4270 ns): bilinear interpolation across that knee}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__a22oi_1/slew_far 0.2285 0.05
        {40 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__buf_2/slew_far 0.1132 0.05
        {4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__clkinv_8/slew_drv 0.0599 0.05
        {1 of 10 points (A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.3 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__clkinv_8/slew_far 0.1240 0.05
        {1 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.3 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/slew_far 0.1907 0.05
        {5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__mux2i_1/slew_far 0.2895 0.05
        {24 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.8 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/slew_far 0.2025 0.05
        {8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/slew_drv -0.0556 0.05
        {2 of 20 points (B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.9 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/slew_far 0.3160 0.05
        {8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__o21ai_2/slew_far 0.2856 0.05
        {18 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.3 %}}
    {ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__xnor2_1/slew_far 0.2666 0.05
        {14 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.6 %}}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__a22oi_1/slew_far 0.1353 0.05
        {68 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.2 %}}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__buf_2/slew_far 0.1115 0.05
        {5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 %}}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/slew_far 0.0721 0.05
        {2 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.8 %}}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__mux2i_1/slew_far 0.2663 0.05
        {36 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.6 %}}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/slew_far 0.1095 0.05
        {13 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.5 %}}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/slew_far 0.1397 0.05
        {12 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.1 %}}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__o21ai_2/slew_far 0.1204 0.05
        {15 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.8 %}}
    {ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__xnor2_1/slew_far 0.1568 0.05
        {24 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 %}}
    {direct_worst/tt_025C_0v60/sky130_fd_sc_hd__buf_2/A/fall_transition 0.0589 0.05
        {4 of 148 off-grid points, in index_1[9..10] = 1078..1637 ns at the two smallest loads, where the output transition turns from the cell's own (42 ns) to following the input (54 ns, then 80 ns at 2485 ns): bilinear interpolation across that knee}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__a22oi_1/slew_far 0.1802 0.05
        {40 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__buf_2/slew_far 0.0733 0.05
        {3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__clkinv_8/slew_far 0.1021 0.05
        {2 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__inv_2/slew_far 0.1444 0.05
        {4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__mux2i_1/slew_far 0.2210 0.05
        {25 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.2 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nand2_1/slew_far 0.1600 0.05
        {6 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nor2_1/slew_drv -0.0567 0.05
        {1 of 20 points (worst B->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.1 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nor2_1/slew_far 0.3021 0.05
        {10 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__o21ai_2/slew_far 0.2219 0.05
        {18 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__xnor2_1/slew_drv -0.0520 0.05
        {1 of 40 points (worst B|!A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.7 %}}
    {ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__xnor2_1/slew_far 0.2371 0.05
        {13 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.1 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__a22oi_1/slew_far 0.3047 0.05
        {48 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.9 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__buf_2/slew_far 0.0821 0.05
        {3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__clkinv_8/slew_far 0.0948 0.05
        {4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__inv_2/slew_far 0.2409 0.05
        {5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__mux2i_1/slew_drv -0.0592 0.05
        {7 of 60 points (worst S|!A0&A1->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.4 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__mux2i_1/slew_far 0.3359 0.05
        {26 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.3 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nand2_1/slew_drv -0.0606 0.05
        {1 of 20 points (worst B->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.7 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nand2_1/slew_far 0.3124 0.05
        {8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.2 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nor2_1/slew_drv -0.0501 0.05
        {1 of 20 points (worst B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.8 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nor2_1/slew_far 0.3299 0.05
        {8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.6 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__o21ai_2/slew_drv -0.0600 0.05
        {3 of 50 points (worst A2->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.0 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__o21ai_2/slew_far 0.3624 0.05
        {22 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__xnor2_1/slew_drv -0.0682 0.05
        {3 of 40 points (worst B|!A->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.0 %}}
    {ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__xnor2_1/slew_far 0.3106 0.05
        {16 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__a22oi_1/slew_far 0.2666 0.05
        {44 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.0 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__buf_2/slew_far 0.0824 0.05
        {3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__clkinv_8/slew_drv 0.0616 0.05
        {1 of 10 points (worst A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.9 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__clkinv_8/slew_far 0.1446 0.05
        {3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__inv_2/slew_far 0.2373 0.05
        {5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__mux2i_1/slew_drv -0.0549 0.05
        {4 of 60 points (worst A1|A0&S->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.1 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__mux2i_1/slew_far 0.3030 0.05
        {26 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.5 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nand2_1/slew_far 0.2571 0.05
        {8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nor2_1/slew_drv -0.0688 0.05
        {4 of 20 points (worst B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.8 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nor2_1/slew_far 0.3259 0.05
        {8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.7 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__o21ai_2/slew_drv -0.0504 0.05
        {1 of 50 points (worst A2->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.8 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__o21ai_2/slew_far 0.3208 0.05
        {20 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__xnor2_1/slew_drv -0.0588 0.05
        {4 of 40 points (worst B|!A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.9 %}}
    {ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__xnor2_1/slew_far 0.2829 0.05
        {14 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 %}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/A|!B/cell_fall -0.0525 0.05
        {1 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/A|B/fall_transition 0.0614 0.05
        {5 of 148 off-grid points over the gate, the worst at index_1[9..10]=73390000..111400000 index_2[0..1]=0.0005000000..0.0007544000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/A|default|negative_unate/cell_fall -0.0525 0.05
        {1 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B|!A/cell_fall -0.0702 0.05
        {2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B|A/fall_transition 0.1476 0.05
        {71 of 148 off-grid points over the gate, the worst at index_1[9..10]=73390000..111400000 index_2[0..1]=0.0005000000..0.0007544000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B|default|negative_unate/cell_fall -0.0702 0.05
        {2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B|default|negative_unate/fall_transition 0.1317 0.05
        {36 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B|default|positive_unate/fall_transition 0.1317 0.05
        {36 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[0..1]=0.0005000000..0.0007544000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {gmin/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1 -0.0126 0.005
        {delay of pin A, input fall, at the grid's fast-input, small-load point changes by -1.3% between gmin 1.0000000000000001e-19 and the corner's 1e-18 S (the largest of the two points and every arc): the cell's inner stack nodes there are held by conductances near gmin, so no gmin of the kit's deck is converged for it}}
    {gmin/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1 -0.0070 0.005
        {delay of pin A, input fall, at the grid's fast-input, small-load point changes by -0.7% between gmin 1e-17 and the corner's 1e-18 S (the largest of the two points and every arc): the cell's inner stack nodes there are held by conductances near gmin, so no gmin of the kit's deck is converged for it}}
    {leakage_ff_n40C_1v95_sky130_fd_sc_hd__a22oi_1 0.0658 0.02
        {worst state !A1&!A2&!B1&!B2: 6.85e-16 W against the reference deck's 6.43e-16 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_ff_n40C_1v95_sky130_fd_sc_hd__nand2_1 0.0350 0.02
        {worst state !A&!B: 2.5e-16 W against the reference deck's 2.42e-16 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_gmin/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1 0.1549 0.02
        {state A0&A1&!S converges at no gmin of the ladder below 1e-17 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +15.5%: gmin's own current is that share of it}}
    {leakage_gmin/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1 1.0741 0.02
        {state A&B converges at no gmin of the ladder below 1e-17 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +107.4%: gmin's own current is that share of it}}
    {leakage_gmin/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1 0.1427 0.02
        {state A&B converges at no gmin of the ladder below 1e-17 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +14.3%: gmin's own current is that share of it}}
    {leakage_gmin/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1 0.1699 0.02
        {state A&B converges at no gmin of the ladder below 1e-18 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +17.0%: gmin's own current is that share of it}}
    {leakage_gmin/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1 -0.0516 0.02
        {state A&B converges at no gmin of the ladder below 1e-18 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by -5.2%: gmin's own current is that share of it}}
    {leakage_gmin/tt_n40C_1v80/sky130_fd_sc_hd__clkinv_8 0.0273 0.02
        {state !A converges at no gmin of the ladder below 1e-18 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +2.7%: gmin's own current is that share of it}}
    {leakage_gmin/tt_n40C_1v80/sky130_fd_sc_hd__nand2_1 0.0741 0.02
        {state !A&!B converges at no gmin of the ladder below 1e-21 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +7.4%: gmin's own current is that share of it}}
    {leakage_gmin/tt_n40C_1v80/sky130_fd_sc_hd__o21ai_2 0.0407 0.02
        {state !A1&!A2&!B1 converges at no gmin of the ladder below 1e-19 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +4.1%: gmin's own current is that share of it}}
    {leakage_tt_n40C_0v40_sky130_fd_sc_hd__a22oi_1 0.1094 0.02
        {worst state !A1&!A2&B1&B2: 1.23e-17 W against the reference deck's 1.11e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v40_sky130_fd_sc_hd__clkinv_8 0.1389 0.02
        {worst state !A: 6.4e-17 W against the reference deck's 5.62e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v40_sky130_fd_sc_hd__inv_2 -0.2105 0.02
        {worst state A: 2.6e-18 W against the reference deck's 3.3e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v40_sky130_fd_sc_hd__mux2i_1 -0.4982 0.02
        {worst state !A0&A1&S: 2.42e-17 W against the reference deck's 4.82e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v40_sky130_fd_sc_hd__nand2_1 -0.0476 0.02
        {worst state !A&!B: 6.94e-18 W against the reference deck's 7.29e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v40_sky130_fd_sc_hd__nor2_1 -0.2500 0.02
        {worst state A&B: 2.08e-18 W against the reference deck's 2.78e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v40_sky130_fd_sc_hd__o21ai_2 0.6412 0.02
        {worst state A1&A2&B1: 5.59e-17 W against the reference deck's 3.41e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v60_sky130_fd_sc_hd__inv_2 -0.2857 0.02
        {worst state A: 2.6e-18 W against the reference deck's 3.64e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v60_sky130_fd_sc_hd__nor2_1 0.4167 0.02
        {worst state !A&B: 4.42e-18 W against the reference deck's 3.12e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v80_sky130_fd_sc_hd__inv_2 -0.4444 0.02
        {worst state A: 1.04e-17 W against the reference deck's 1.87e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v80_sky130_fd_sc_hd__nand2_1 0.0484 0.02
        {worst state !A&!B: 2.26e-17 W against the reference deck's 2.15e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_0v80_sky130_fd_sc_hd__nor2_1 0.2051 0.02
        {worst state A&!B: 1.63e-17 W against the reference deck's 1.35e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_1v20_sky130_fd_sc_hd__nand2_1 -0.0370 0.02
        {worst state !A&!B: 2.71e-17 W against the reference deck's 2.81e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_1v20_sky130_fd_sc_hd__nor2_1 0.8750 0.02
        {worst state A&!B: 6.24e-17 W against the reference deck's 3.33e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_1v80_sky130_fd_sc_hd__a22oi_1 0.1622 0.02
        {worst state !A1&!A2&!B1&!B2: 2.01e-16 W against the reference deck's 1.73e-16 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_1v80_sky130_fd_sc_hd__clkinv_8 -0.0372 0.02
        {worst state !A: 1.05e-15 W against the reference deck's 1.09e-15 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_1v80_sky130_fd_sc_hd__mux2i_1 -0.0897 0.02
        {worst state !A0&A1&!S: 1.62e-15 W against the reference deck's 1.78e-15 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_1v80_sky130_fd_sc_hd__nand2_1 -0.1429 0.02
        {worst state !A&!B: 9.37e-18 W against the reference deck's 1.09e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_1v80_sky130_fd_sc_hd__nor2_1 -0.0352 0.02
        {worst state !A&!B: 9.85e-16 W against the reference deck's 1.02e-15 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {leakage_tt_n40C_1v80_sky130_fd_sc_hd__o21ai_2 -0.1087 0.02
        {worst state !A1&!A2&!B1: 6.4e-17 W against the reference deck's 7.18e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24)}}
    {ring.tt_125C_0v80.sky130_fd_sc_hd__inv_2.s3.sta_period 0.1046 0.1
        {OpenSTA's period on our Liberty is 2.505 ns against the closed ring's 2.797 ns; the same opened path simulated by ngspice (write_path_spice) gives 2.698 ns: 3.5 % is the closed ring against its opened path, 7.7 % OpenSTA on our Liberty against that path in ngspice, where each arc alone is within the direct gate; not resolved further}}
    {ring.tt_125C_0v80.sky130_fd_sc_hd__nand2_1.s3.sta_period 0.1025 0.1
        {OpenSTA's period on our Liberty is 4.331 ns against the closed ring's 4.826 ns; the same opened path simulated by ngspice (write_path_spice) gives 4.664 ns: 3.4 % is the closed ring against its opened path, 7.7 % OpenSTA on our Liberty against that path in ngspice, where each arc alone is within the direct gate; not resolved further}}
    {ring.tt_n40C_0v40.sky130_fd_sc_hd__nor2_1.s3.vtc_nmh 0.2296 0.005
        {NMH of the VTC: the DC sweep and the direct DC run differ by 0.23 V at tt_n40C_0v40: below 0 C and 1 V nor2_1's operating points converge only through ngspice's transient fallback (its leakage states need gmin up to 1e-17 S there), so the two sweeps follow different solutions}}
    {ring.tt_n40C_0v40.sky130_fd_sc_hd__nor2_1.s3.vtc_nml 0.0115 0.005
        {NML of the VTC: the DC sweep and the direct DC run differ by 0.0115 V at tt_n40C_0v40: below 0 C and 1 V nor2_1's operating points converge only through ngspice's transient fallback (its leakage states need gmin up to 1e-17 S there), so the two sweeps follow different solutions}}
    {ring.tt_n40C_0v40.sky130_fd_sc_hd__nor2_1.s3.vtc_vih 0.2299 0.005
        {VIH of the VTC: the DC sweep and the direct DC run differ by 0.23 V at tt_n40C_0v40: below 0 C and 1 V nor2_1's operating points converge only through ngspice's transient fallback (its leakage states need gmin up to 1e-17 S there), so the two sweeps follow different solutions}}
    {ring.tt_n40C_0v40.sky130_fd_sc_hd__nor2_1.s3.vtc_vol 0.0118 0.005
        {VOL of the VTC: the DC sweep and the direct DC run differ by 0.0118 V at tt_n40C_0v40: below 0 C and 1 V nor2_1's operating points converge only through ngspice's transient fallback (its leakage states need gmin up to 1e-17 S there), so the two sweeps follow different solutions}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&!B2/cell_fall 0.2219 0.1
        {median +22.2% against the shipped table; the same class is +0.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.21 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&!B2/cell_rise 0.1438 0.1
        {median +14.4% against the shipped table; the same class is -16.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.37 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&!B2/rise_transition 0.1069 0.1
        {median +10.7% against the shipped table; the same class is -20.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.40 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/cell_fall 0.1824 0.1
        {median +18.2% against the shipped table; the same class is -0.9% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.19 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/cell_rise 0.1716 0.1
        {median +17.2% against the shipped table; the same class is -14.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.37 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/rise_transition 0.1573 0.1
        {median +15.7% against the shipped table; the same class is -18.1% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.41 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B1|!A1&!A2&B2/cell_fall 0.1264 0.1
        {median +12.6% against the shipped table; the same class is +0.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.12 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B1|!A1&!A2&B2/cell_rise 0.1056 0.1
        {median +10.6% against the shipped table; the same class is -20.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.38 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B1|!A1&!A2&B2/rise_transition 0.1152 0.1
        {median +11.5% against the shipped table; the same class is -22.8% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.45 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B2|!A1&!A2&B1/cell_rise 0.1238 0.1
        {median +12.4% against the shipped table; the same class is -19.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.40 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B2|!A1&!A2&B1/rise_transition 0.1359 0.1
        {median +13.6% against the shipped table; the same class is -21.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.45 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__buf_2/A/cell_fall 0.1633 0.1
        {median +16.3% against the shipped table; the same class is +8.8% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.07 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__buf_2/A/cell_rise 0.2314 0.1
        {median +23.1% against the shipped table; the same class is +0.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.22 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__buf_2/A/rise_transition 0.3152 0.1
        {median +31.5% against the shipped table; the same class is +9.9% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.20 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__clkinv_8/A/fall_transition -0.1279 0.1
        {median -12.8% against the shipped table; the same class is -8.3% at tt_025C_1v80, so the models' ff/tt ratio of fall_transition is 0.95 of the shipped file's: the models speed up more from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__inv_2/A/cell_rise 0.1924 0.1
        {median +19.2% against the shipped table; the same class is +15.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.04 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__inv_2/A/rise_transition 0.3625 0.1
        {median +36.3% against the shipped table; the same class is +17.0% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.16 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/cell_fall 0.2315 0.1
        {median +23.2% against the shipped table; the same class is -4.2% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.29 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/cell_rise 0.1796 0.1
        {median +18.0% against the shipped table; the same class is -4.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.24 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/rise_transition 0.2524 0.1
        {median +25.2% against the shipped table; the same class is +16.0% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/cell_fall 0.2471 0.1
        {median +24.7% against the shipped table; the same class is -4.8% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.31 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/cell_rise 0.1671 0.1
        {median +16.7% against the shipped table; the same class is -10.1% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.30 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/rise_transition 0.2325 0.1
        {median +23.2% against the shipped table; the same class is +24.9% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 0.99 of the shipped file's: the models speed up more from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S|!A0&A1/cell_rise 0.2036 0.1
        {median +20.4% against the shipped table; the same class is +8.1% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.11 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S|!A0&A1/rise_transition 0.2490 0.1
        {median +24.9% against the shipped table; the same class is +8.5% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.15 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/cell_fall 0.1603 0.1
        {median +16.0% against the shipped table; the same class is +7.8% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/cell_rise 0.2004 0.1
        {median +20.0% against the shipped table; the same class is +0.2% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.20 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/rise_transition 0.2323 0.1
        {median +23.2% against the shipped table; the same class is +5.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.17 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/A/cell_fall 0.1718 0.1
        {median +17.2% against the shipped table; the same class is +5.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.11 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/A/cell_rise 0.2608 0.1
        {median +26.1% against the shipped table; the same class is +18.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.07 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/A/fall_transition 0.1123 0.1
        {median +11.2% against the shipped table; the same class is +7.0% at tt_025C_1v80, so the models' ff/tt ratio of fall_transition is 1.04 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/A/rise_transition 0.4430 0.1
        {median +44.3% against the shipped table; the same class is +19.4% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.21 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/B/cell_fall 0.1371 0.1
        {median +13.7% against the shipped table; the same class is +3.8% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.10 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/B/cell_rise 0.2822 0.1
        {median +28.2% against the shipped table; the same class is +17.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.09 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/B/fall_transition 0.1011 0.1
        {median +10.1% against the shipped table; the same class is +6.6% at tt_025C_1v80, so the models' ff/tt ratio of fall_transition is 1.03 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition 0.4561 0.1
        {median +45.6% against the shipped table; the same class is +20.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.21 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise 0.3202 0.1
        {median +32.0% against the shipped table; the same class is +20.5% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.10 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition 0.4624 0.1
        {median +46.2% against the shipped table; the same class is +24.5% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.17 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/B/cell_fall 0.1157 0.1
        {median +11.6% against the shipped table; the same class is -0.4% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.12 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise 0.3259 0.1
        {median +32.6% against the shipped table; the same class is +23.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition 0.4642 0.1
        {median +46.4% against the shipped table; the same class is +24.4% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.18 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A1/cell_fall 0.1117 0.1
        {median +11.2% against the shipped table; the same class is +3.2% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A1/cell_rise 0.1540 0.1
        {median +15.4% against the shipped table; the same class is +2.9% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.12 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A1/rise_transition 0.1791 0.1
        {median +17.9% against the shipped table; the same class is +2.3% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.15 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A2/cell_fall 0.1502 0.1
        {median +15.0% against the shipped table; the same class is +3.2% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.11 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A2/cell_rise 0.1531 0.1
        {median +15.3% against the shipped table; the same class is +3.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.12 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A2/rise_transition 0.1802 0.1
        {median +18.0% against the shipped table; the same class is +2.5% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.15 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/B1|A1&A2/cell_fall 0.1154 0.1
        {median +11.5% against the shipped table; the same class is -25.4% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.50 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/B1|A1&A2/rise_transition 0.1747 0.1
        {median +17.5% against the shipped table; the same class is -14.4% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.37 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A|!B/cell_rise 0.1409 0.1
        {median +14.1% against the shipped table; the same class is +0.5% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.14 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A|!B/rise_transition 0.2149 0.1
        {median +21.5% against the shipped table; the same class is +3.3% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.18 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A|B/cell_rise 0.1988 0.1
        {median +19.9% against the shipped table; the same class is +1.9% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.18 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A|B/fall_transition 0.1089 0.1
        {median +10.9% against the shipped table; the same class is +3.1% at tt_025C_1v80, so the models' ff/tt ratio of fall_transition is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A|B/rise_transition 0.1797 0.1
        {median +18.0% against the shipped table; the same class is -0.6% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.19 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B|!A/cell_fall 0.1038 0.1
        {median +10.4% against the shipped table; the same class is +0.4% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.10 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B|!A/cell_rise 0.1571 0.1
        {median +15.7% against the shipped table; the same class is +2.3% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.13 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B|!A/rise_transition 0.2149 0.1
        {median +21.5% against the shipped table; the same class is +3.1% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.18 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B|A/cell_rise 0.2112 0.1
        {median +21.1% against the shipped table; the same class is +1.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.19 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B|A/rise_transition 0.1811 0.1
        {median +18.1% against the shipped table; the same class is -0.4% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.19 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/schematic/sky130_fd_sc_hd__buf_2/A/rise_transition 0.2696 0.25
        {median +27.0% against the shipped table; the same class is +3.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.22 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ff_n40C_1v95/schematic/sky130_fd_sc_hd__nand2_1/B/rise_transition 0.2561 0.25
        {median +25.6% against the shipped table; the same class is +3.9% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.21 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A1|A2&B1&!B2/cell_fall -0.2644 0.1
        {median -26.4% against the shipped table; the same class is -5.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A1|A2&B1&!B2/fall_transition -0.1573 0.1
        {median -15.7% against the shipped table; the same class is +7.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/cell_fall -0.2372 0.1
        {median -23.7% against the shipped table; the same class is -0.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/cell_rise -0.2282 0.1
        {median -22.8% against the shipped table; the same class is -14.6% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.90 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/fall_transition -0.2336 0.1
        {median -23.4% against the shipped table; the same class is +0.4% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.76 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/rise_transition -0.2635 0.1
        {median -26.3% against the shipped table; the same class is -18.1% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.90 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/B1|A1&!A2&B2/cell_fall -0.2265 0.1
        {median -22.6% against the shipped table; the same class is +1.6% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.76 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/B1|A1&!A2&B2/fall_transition -0.1801 0.1
        {median -18.0% against the shipped table; the same class is +3.6% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/B2|A1&!A2&B1/cell_fall -0.2341 0.1
        {median -23.4% against the shipped table; the same class is -0.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/B2|A1&!A2&B1/fall_transition -0.1967 0.1
        {median -19.7% against the shipped table; the same class is +2.5% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__buf_2/A/fall_transition -0.1259 0.1
        {median -12.6% against the shipped table; the same class is +4.3% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.84 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__clkinv_8/A/cell_fall -0.1509 0.1
        {median -15.1% against the shipped table; the same class is -8.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.92 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__clkinv_8/A/cell_rise -0.1308 0.1
        {median -13.1% against the shipped table; the same class is -9.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.96 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__clkinv_8/A/rise_transition -0.1561 0.1
        {median -15.6% against the shipped table; the same class is -9.5% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.93 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__inv_2/A/cell_fall -0.1874 0.1
        {median -18.7% against the shipped table; the same class is -2.0% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.83 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/cell_fall -0.2700 0.1
        {median -27.0% against the shipped table; the same class is -4.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.76 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/fall_transition -0.2487 0.1
        {median -24.9% against the shipped table; the same class is -3.7% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/cell_fall -0.2629 0.1
        {median -26.3% against the shipped table; the same class is -4.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/cell_rise -0.1501 0.1
        {median -15.0% against the shipped table; the same class is -10.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.95 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/fall_transition -0.2560 0.1
        {median -25.6% against the shipped table; the same class is -6.2% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S|!A0&A1/cell_fall -0.2734 0.1
        {median -27.3% against the shipped table; the same class is -6.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S|!A0&A1/fall_transition -0.2608 0.1
        {median -26.1% against the shipped table; the same class is -6.3% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/cell_fall -0.1140 0.1
        {median -11.4% against the shipped table; the same class is +7.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/cell_rise -0.1401 0.1
        {median -14.0% against the shipped table; the same class is +0.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.86 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/fall_transition -0.2629 0.1
        {median -26.3% against the shipped table; the same class is -3.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nand2_1/A/cell_fall -0.2177 0.1
        {median -21.8% against the shipped table; the same class is +5.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.74 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nand2_1/A/fall_transition -0.1802 0.1
        {median -18.0% against the shipped table; the same class is +7.0% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nand2_1/B/cell_fall -0.2194 0.1
        {median -21.9% against the shipped table; the same class is +3.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.75 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nand2_1/B/fall_transition -0.1802 0.1
        {median -18.0% against the shipped table; the same class is +6.6% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nor2_1/A/cell_fall -0.1874 0.1
        {median -18.7% against the shipped table; the same class is -1.6% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.83 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nor2_1/A/fall_transition -0.1506 0.1
        {median -15.1% against the shipped table; the same class is -0.1% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.85 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nor2_1/B/cell_fall -0.1812 0.1
        {median -18.1% against the shipped table; the same class is -0.4% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nor2_1/B/fall_transition -0.1018 0.1
        {median -10.2% against the shipped table; the same class is +0.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.89 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/A1/cell_fall -0.1976 0.1
        {median -19.8% against the shipped table; the same class is +3.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/A1/fall_transition -0.2060 0.1
        {median -20.6% against the shipped table; the same class is -0.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/A2/cell_fall -0.1993 0.1
        {median -19.9% against the shipped table; the same class is +3.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/A2/fall_transition -0.1646 0.1
        {median -16.5% against the shipped table; the same class is -2.1% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.85 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/B1|A1&!A2/cell_fall -0.2077 0.1
        {median -20.8% against the shipped table; the same class is +2.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/B1|A1&!A2/fall_transition -0.2021 0.1
        {median -20.2% against the shipped table; the same class is +0.4% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A|!B/cell_fall -0.2207 0.1
        {median -22.1% against the shipped table; the same class is -0.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A|!B/fall_transition -0.2167 0.1
        {median -21.7% against the shipped table; the same class is -1.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A|B/cell_fall -0.1151 0.1
        {median -11.5% against the shipped table; the same class is -0.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.89 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A|B/cell_rise -0.1041 0.1
        {median -10.4% against the shipped table; the same class is +1.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.88 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A|B/fall_transition -0.1767 0.1
        {median -17.7% against the shipped table; the same class is +3.1% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/B|!A/cell_fall -0.2000 0.1
        {median -20.0% against the shipped table; the same class is +0.4% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/B|!A/fall_transition -0.1661 0.1
        {median -16.6% against the shipped table; the same class is +2.5% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/B|A/fall_transition -0.2044 0.1
        {median -20.4% against the shipped table; the same class is -1.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&!B2/cell_fall -0.3315 0.25
        {median -33.1% against the shipped table; the same class is -13.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&!B2/cell_rise -0.2848 0.25
        {median -28.5% against the shipped table; the same class is -24.0% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.94 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&!B2/fall_transition -0.2646 0.25
        {median -26.5% against the shipped table; the same class is -13.2% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.85 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&!B2/rise_transition -0.3408 0.25
        {median -34.1% against the shipped table; the same class is -29.2% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.93 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/cell_fall -0.3383 0.25
        {median -33.8% against the shipped table; the same class is -14.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/cell_rise -0.2693 0.25
        {median -26.9% against the shipped table; the same class is -21.4% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.93 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/fall_transition -0.2640 0.25
        {median -26.4% against the shipped table; the same class is -13.5% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.85 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/rise_transition -0.3257 0.25
        {median -32.6% against the shipped table; the same class is -26.8% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.92 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/B1|A1&!A2&B2/cell_fall -0.3327 0.25
        {median -33.3% against the shipped table; the same class is -14.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/B1|A1&!A2&B2/fall_transition -0.2681 0.25
        {median -26.8% against the shipped table; the same class is -9.1% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/B2|A1&!A2&B1/cell_fall -0.3497 0.25
        {median -35.0% against the shipped table; the same class is -16.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/B2|A1&!A2&B1/fall_transition -0.2675 0.25
        {median -26.7% against the shipped table; the same class is -10.6% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__clkinv_8/A/cell_rise -0.2584 0.25
        {median -25.8% against the shipped table; the same class is -17.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.89 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__clkinv_8/A/rise_transition -0.2647 0.25
        {median -26.5% against the shipped table; the same class is -18.8% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.91 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/cell_fall -0.3086 0.25
        {median -30.9% against the shipped table; the same class is -10.5% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/fall_transition -0.2817 0.25
        {median -28.2% against the shipped table; the same class is -9.4% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/cell_fall -0.3328 0.25
        {median -33.3% against the shipped table; the same class is -14.6% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/fall_transition -0.2906 0.25
        {median -29.1% against the shipped table; the same class is -13.6% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S|!A0&A1/cell_fall -0.3455 0.25
        {median -34.5% against the shipped table; the same class is -16.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S|!A0&A1/fall_transition -0.2962 0.25
        {median -29.6% against the shipped table; the same class is -10.8% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/cell_fall -0.2598 0.25
        {median -26.0% against the shipped table; the same class is -8.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/cell_rise -0.3456 0.25
        {median -34.6% against the shipped table; the same class is -20.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.83 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/fall_transition -0.3070 0.25
        {median -30.7% against the shipped table; the same class is -14.5% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__nand2_1/A/cell_fall -0.2665 0.25
        {median -26.7% against the shipped table; the same class is -2.5% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.75 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__nand2_1/B/cell_fall -0.2803 0.25
        {median -28.0% against the shipped table; the same class is -4.4% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.75 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__nor2_1/A/cell_fall -0.2587 0.25
        {median -25.9% against the shipped table; the same class is -9.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__nor2_1/B/cell_fall -0.2582 0.25
        {median -25.8% against the shipped table; the same class is -9.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__o21ai_2/A1/cell_fall -0.3075 0.25
        {median -30.7% against the shipped table; the same class is -9.3% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.76 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__o21ai_2/A2/cell_fall -0.2919 0.25
        {median -29.2% against the shipped table; the same class is -8.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__o21ai_2/B1|A1&!A2/cell_fall -0.2522 0.25
        {median -25.2% against the shipped table; the same class is -5.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/A|!B/cell_fall -0.3077 0.25
        {median -30.8% against the shipped table; the same class is -13.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/A|B/cell_rise -0.3275 0.25
        {median -32.8% against the shipped table; the same class is -19.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.83 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/A|B/fall_transition -0.2742 0.25
        {median -27.4% against the shipped table; the same class is -11.8% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/B|!A/cell_fall -0.2906 0.25
        {median -29.1% against the shipped table; the same class is -11.5% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/B|A/cell_rise -0.3345 0.25
        {median -33.4% against the shipped table; the same class is -21.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.84 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/B|A/fall_transition -0.2908 0.25
        {median -29.1% against the shipped table; the same class is -16.0% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.84 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured)}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__a22oi_1/slew_far 0.1417 0.05
        {71 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.2 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__buf_2/slew_far 0.1020 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__inv_2/slew_far 0.0691 0.05
        {1 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 7.8 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__mux2i_1/slew_far 0.2976 0.05
        {32 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.6 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nand2_1/slew_drv -0.0513 0.05
        {1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 4.2 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nand2_1/slew_far 0.1110 0.05
        {9 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.8 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nor2_1/delay_far -0.0545 0.05
        {OpenSTA's ccs_ceff delay with a pi load -5.5 % from ngspice with the same load, at ff_n40C_1v95 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within -0.1% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nor2_1/slew_drv -0.0532 0.05
        {1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 3.4 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nor2_1/slew_far 0.1367 0.05
        {11 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 5.5 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__o21ai_2/slew_far 0.0985 0.05
        {13 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.5 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__xnor2_1/slew_drv -0.0574 0.05
        {1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.8 %}}
    {ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__xnor2_1/slew_far 0.1452 0.05
        {26 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.6 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__a22oi_1/slew_far 0.1237 0.05
        {62 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.1 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__buf_2/slew_far 0.1423 0.05
        {6 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.8 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/slew_far 0.0671 0.05
        {2 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.2 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__inv_2/delay_drv -0.0573 0.05
        {OpenSTA's ccs_ceff delay with a pi load -5.7 % from ngspice with the same load, at ss_100C_1v60 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +0.0% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__inv_2/delay_far -0.0605 0.05
        {OpenSTA's ccs_ceff delay with a pi load -6.0 % from ngspice with the same load, at ss_100C_1v60 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +0.0% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__inv_2/slew_drv -0.0512 0.05
        {1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 5.7 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__inv_2/slew_far 0.0887 0.05
        {2 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 6.0 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__mux2i_1/slew_far 0.2572 0.05
        {30 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.5 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__nand2_1/slew_far 0.0970 0.05
        {11 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.7 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__nor2_1/slew_drv -0.0519 0.05
        {1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 4.1 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__nor2_1/slew_far 0.1139 0.05
        {12 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.9 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__o21ai_2/slew_far 0.1071 0.05
        {14 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 5.0 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__xnor2_1/slew_drv -0.0502 0.05
        {1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.9 %}}
    {ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__xnor2_1/slew_far 0.1739 0.05
        {24 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__a22oi_1/slew_far 0.1370 0.05
        {23 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__buf_2/slew_far 0.0796 0.05
        {2 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__clkinv_8/slew_far 0.1299 0.05
        {4 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.8 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__inv_2/slew_far 0.1555 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__mux2i_1/slew_far 0.1773 0.05
        {19 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.0 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__nand2_1/slew_far 0.2164 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__nor2_1/slew_far 0.1027 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__o21ai_2/slew_far 0.1843 0.05
        {15 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 %}}
    {ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__xnor2_1/slew_far 0.1101 0.05
        {12 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.6 %}}
    {ccs_ceff/tt_125C_0v60/sky130_fd_sc_hd__inv_2/slew_far 0.1269 0.05
        {4 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.3 %}}
    {ccs_ceff/tt_125C_0v60/sky130_fd_sc_hd__nand2_1/slew_far 0.1351 0.05
        {6 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %}}
    {ccs_ceff/tt_125C_0v60/sky130_fd_sc_hd__nor2_1/slew_far 0.1562 0.05
        {7 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %}}
    {ccs_ceff/tt_125C_0v80/sky130_fd_sc_hd__inv_2/slew_far 0.1616 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 %}}
    {ccs_ceff/tt_125C_0v80/sky130_fd_sc_hd__nand2_1/slew_far 0.1211 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 %}}
    {ccs_ceff/tt_125C_0v80/sky130_fd_sc_hd__nor2_1/slew_far 0.2696 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.1 %}}
    {ccs_ceff/tt_125C_1v20/sky130_fd_sc_hd__inv_2/slew_far 0.1491 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.5 %}}
    {ccs_ceff/tt_125C_1v20/sky130_fd_sc_hd__nand2_1/slew_far 0.1182 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 %}}
    {ccs_ceff/tt_125C_1v20/sky130_fd_sc_hd__nor2_1/slew_far 0.2312 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.3 %}}
    {ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__a22oi_1/slew_far 0.1109 0.05
        {20 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 %}}
    {ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__inv_2/slew_far 0.0836 0.05
        {1 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.9 %}}
    {ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__mux2i_1/slew_far 0.1153 0.05
        {13 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 %}}
    {ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__nand2_1/slew_far 0.0973 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 %}}
    {ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__nor2_1/slew_far 0.1511 0.05
        {6 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.6 %}}
    {ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__o21ai_2/slew_far 0.1281 0.05
        {9 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.5 %}}
    {ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__xnor2_1/slew_far 0.1483 0.05
        {10 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/delay_far -0.0802 0.05
        {OpenSTA's ccs_ceff delay with a pi load -8.0 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within -1.1% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/slew_far 0.4123 0.05
        {48 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 8.0 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__buf_2/slew_far 0.1996 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__clkinv_8/slew_far 0.0751 0.05
        {3 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__inv_2/slew_far 0.1688 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.2 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/delay_far -0.0813 0.05
        {OpenSTA's ccs_ceff delay with a pi load -8.1 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +1.0% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/slew_drv -0.0546 0.05
        {3 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.9 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/slew_far 0.3283 0.05
        {24 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 8.1 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__nand2_1/slew_far 0.2865 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.4 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/delay_far -0.0833 0.05
        {OpenSTA's ccs_ceff delay with a pi load -8.3 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +1.6% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/slew_far 0.2943 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 8.3 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/delay_far -0.0579 0.05
        {OpenSTA's ccs_ceff delay with a pi load -5.8 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +5.2% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/slew_far 0.3882 0.05
        {20 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 5.8 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/delay_far -0.0828 0.05
        {OpenSTA's ccs_ceff delay with a pi load -8.3 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +1.0% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/slew_drv 0.1212 0.05
        {5 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.3 %}}
    {ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/slew_far 0.3166 0.05
        {16 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 8.3 %}}
    {ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__inv_2/slew_drv -0.0588 0.05
        {1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.2 %}}
    {ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__inv_2/slew_far 0.2453 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 %}}
    {ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__nand2_1/slew_far 0.3367 0.05
        {10 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 %}}
    {ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1/delay_far -0.0764 0.05
        {OpenSTA's ccs_ceff delay with a pi load -7.6 % from ngspice with the same load, at tt_n40C_0v60 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within -1.1% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1/slew_far 0.3210 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 7.6 %}}
    {ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__inv_2/slew_drv -0.0781 0.05
        {2 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.2 %}}
    {ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__inv_2/slew_far 0.2445 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.5 %}}
    {ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nand2_1/slew_drv -0.0538 0.05
        {2 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.6 %}}
    {ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nand2_1/slew_far 0.3368 0.05
        {11 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.3 %}}
    {ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/delay_far -0.0763 0.05
        {OpenSTA's ccs_ceff delay with a pi load -7.6 % from ngspice with the same load, at tt_n40C_0v80 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +0.9% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further}}
    {ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/slew_drv -0.0589 0.05
        {2 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.0 %}}
    {ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/slew_far 0.3183 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 7.6 %}}
    {ccs_ceff/tt_n40C_1v20/sky130_fd_sc_hd__inv_2/slew_far 0.1815 0.05
        {5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 %}}
    {ccs_ceff/tt_n40C_1v20/sky130_fd_sc_hd__nand2_1/slew_far 0.2345 0.05
        {8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 %}}
    {ccs_ceff/tt_n40C_1v20/sky130_fd_sc_hd__nor2_1/slew_drv -0.0562 0.05
        {1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.0 %}}
    {ccs_ceff/tt_n40C_1v20/sky130_fd_sc_hd__nor2_1/slew_far 0.3201 0.05
        {9 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.5 %}}
    {ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__a22oi_1/slew_far 0.1454 0.05
        {28 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.1 %}}
    {ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__mux2i_1/slew_far 0.1598 0.05
        {18 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 %}}
    {ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__nand2_1/slew_far 0.0921 0.05
        {7 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 %}}
    {ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__nor2_1/slew_far 0.2141 0.05
        {7 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.6 %}}
    {ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__o21ai_2/slew_far 0.1437 0.05
        {7 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.2 %}}
    {ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__xnor2_1/slew_far 0.1946 0.05
        {14 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.7 %}}
    {ccs_vector_delay_tt_125C_0v40_sky130_fd_sc_hd__clkinv_8 0.0573 0.05
        {the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load delay +5.7 % from the simulated one at tt_125C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it}}
    {ccs_vector_delay_tt_n40C_0v40_sky130_fd_sc_hd__o21ai_2 0.0523 0.05
        {the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load delay +5.2 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it}}
    {ccs_vector_slew_tt_n40C_0v40_sky130_fd_sc_hd__a22oi_1 -0.1028 0.05
        {the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -10.3 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it}}
    {ccs_vector_slew_tt_n40C_0v40_sky130_fd_sc_hd__mux2i_1 -0.0797 0.05
        {the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -8.0 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it}}
    {ccs_vector_slew_tt_n40C_0v40_sky130_fd_sc_hd__nor2_1 -0.1026 0.05
        {the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -10.3 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it}}
    {ccs_vector_slew_tt_n40C_0v40_sky130_fd_sc_hd__o21ai_2 -0.1615 0.05
        {the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -16.2 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it}}
    {ccs_vector_slew_tt_n40C_0v60_sky130_fd_sc_hd__nor2_1 -0.1173 0.05
        {the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -11.7 % from the simulated one at tt_n40C_0v60 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it}}
    {ccs_vector_slew_tt_n40C_0v80_sky130_fd_sc_hd__nor2_1 -0.1339 0.05
        {the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -13.4 % from the simulated one at tt_n40C_0v80 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it}}
    {direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__clkinv_8/A/cell_fall -0.0803 0.05
        {8 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.1162050000..0.4537230000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__inv_2/A/cell_fall -0.0659 0.05
        {8 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.0454949000..0.1405110000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__o21ai_2/A2/cell_fall -0.0501 0.05
        {1 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.0265241000..0.0715828000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__o21ai_2/B1|!A1&A2/cell_fall -0.0510 0.05
        {1 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.0265241000..0.0715828000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__o21ai_2/B1|A1&A2/cell_fall -0.0554 0.05
        {2 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.0265241000..0.0715828000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/A/cell_fall -0.0656 0.05
        {5 of 103 off-grid points over the gate, the worst at index_1[10..11]=3.8590000000..5.0000000000 index_2[7..8]=0.1586180000..0.6694210000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/A/cell_rise -0.0634 0.05
        {5 of 103 off-grid points over the gate, the worst at index_1[10..11]=3.8590000000..5.0000000000 index_2[7..8]=0.1586180000..0.6694210000 (input fall): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/A/fall_transition 0.0586 0.05
        {4 of 103 off-grid points over the gate, the worst at index_1[9..10]=2.9790000000..3.8590000000 index_2[8..9]=0.6694210000..2.8251700000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/A/rise_transition 0.0632 0.05
        {4 of 103 off-grid points over the gate, the worst at index_1[9..10]=2.9790000000..3.8590000000 index_2[8..9]=0.6694210000..2.8251700000 (input fall): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ss_100C_1v60/sky130_fd_sc_hd__inv_2/A/cell_fall -0.0813 0.05
        {7 of 103 off-grid points over the gate, the worst at index_1[10..11]=3.8590000000..5.0000000000 index_2[0..1]=0.0005000000..0.0016743100 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/ss_100C_1v60/sky130_fd_sc_hd__nand2_1/B/rise_transition 0.0522 0.05
        {1 of 103 off-grid points over the gate, the worst at index_1[2..3]=0.0793701000..0.2236070000 index_2[0..1]=0.0005000000..0.0014675600 (input fall): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/tt_125C_0v40/sky130_fd_sc_hd__clkinv_8/A/cell_rise -0.1002 0.05
        {3 of 148 off-grid points over the gate, the worst at index_1[11..12]=2052.0000..3115.0000 index_2[0..1]=0.0005000000..0.0009677000 (input fall): between the table's index points; interpolation against the decks is not separated from other causes yet}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&!B2/cell_fall -0.0684 0.05
        {2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&B2/cell_fall -0.0736 0.05
        {2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1|A2&!B1&B2/fall_transition 0.1368 0.05
        {23 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1|A2&B1&!B2/cell_fall -0.0692 0.05
        {2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1|A2&B1&!B2/fall_transition 0.1355 0.05
        {24 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1|default|negative_unate/cell_fall -0.0684 0.05
        {2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1|default|negative_unate/fall_transition 0.1355 0.05
        {24 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&!B2/fall_transition 0.1221 0.05
        {30 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[10..11]=0.0374603000..0.0576800000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A2|A1&!B1&B2/fall_transition 0.1219 0.05
        {30 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[10..11]=0.0374603000..0.0576800000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A2|A1&B1&!B2/fall_transition 0.1204 0.05
        {32 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A2|default|negative_unate/fall_transition 0.1204 0.05
        {32 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1|!A1&!A2&B2/cell_fall -0.1284 0.05
        {3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1|!A1&!A2&B2/fall_transition 0.1370 0.05
        {23 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1|!A1&A2&B2/cell_fall -0.1310 0.05
        {3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1|!A1&A2&B2/fall_transition 0.1370 0.05
        {23 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1|A1&!A2&B2/cell_fall -0.1172 0.05
        {3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1|A1&!A2&B2/fall_transition 0.1359 0.05
        {24 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1|default|negative_unate/cell_fall -0.1172 0.05
        {3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1|default|negative_unate/fall_transition 0.1359 0.05
        {24 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B2|!A1&!A2&B1/fall_transition 0.1216 0.05
        {30 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[10..11]=0.0374603000..0.0576800000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B2|!A1&A2&B1/fall_transition 0.1216 0.05
        {30 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[10..11]=0.0374603000..0.0576800000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B2|A1&!A2&B1/fall_transition 0.1201 0.05
        {31 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B2|default|negative_unate/fall_transition 0.1201 0.05
        {31 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__buf_2/A/fall_transition 0.0603 0.05
        {6 of 148 off-grid points over the gate, the worst at index_1[7..8]=31850000..48350000 index_2[2..3]=0.0014646200..0.0025070000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__inv_2/A/cell_fall -1.3146 0.05
        {14 of 148 off-grid points over the gate, the worst at index_1[9..10]=73390000..111400000 index_2[0..1]=0.0005000000..0.0008592000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0|!A1&!S/cell_fall -0.6751 0.05
        {7 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[1..2]=0.0007536000..0.0011357300 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0|A1&!S/cell_fall -2.9246 0.05
        {8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0011357300..0.0017120000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0|A1&!S/fall_transition 0.1074 0.05
        {11 of 148 off-grid points over the gate, the worst at index_1[3..4]=5994000.0..9100000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0|default|negative_unate/cell_fall -0.6751 0.05
        {7 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[1..2]=0.0007536000..0.0011357300 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0|default|negative_unate/fall_transition 0.1074 0.05
        {11 of 148 off-grid points over the gate, the worst at index_1[3..4]=5994000.0..9100000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/cell_fall -0.8036 0.05
        {6 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007536000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1|!A0&S/fall_transition 0.1072 0.05
        {11 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1|A0&S/cell_fall -49.7240 0.05
        {8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0011357300..0.0017120000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1|A0&S/fall_transition 0.1059 0.05
        {10 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1|default|negative_unate/cell_fall -0.8036 0.05
        {6 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007536000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1|default|negative_unate/fall_transition 0.1059 0.05
        {10 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S|!A0&A1/cell_fall -0.0544 0.05
        {1 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007536000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S|!A0&A1/fall_transition 0.1216 0.05
        {15 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[9..10]=0.0200600000..0.0302337000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S|A0&!A1/fall_transition 0.0737 0.05
        {21 of 148 off-grid points over the gate, the worst at index_1[8..9]=48350000..73390000 index_2[11..12]=0.0455700000..0.0686745000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S|default|negative_unate/cell_fall -0.0544 0.05
        {1 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007536000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S|default|negative_unate/fall_transition 0.0709 0.05
        {5 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S|default|positive_unate/fall_transition 0.0709 0.05
        {5 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nand2_1/A/cell_fall -0.5764 0.05
        {8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0013165500..0.0021360000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nand2_1/B/cell_fall -0.1070 0.05
        {3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0008113000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/A/cell_fall -0.4007 0.05
        {8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0011792800..0.0018110000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/A/fall_transition -0.1305 0.05
        {3 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[10..11]=0.0364924000..0.0560400000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/B/cell_fall -0.7581 0.05
        {8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0011792800..0.0018110000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/B/fall_transition 0.2628 0.05
        {16 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0560400000..0.0860695000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/A1/cell_fall -0.0756 0.05
        {3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007993000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/A2/cell_fall -0.1513 0.05
        {9 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007993000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/A2/fall_transition 0.3767 0.05
        {31 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1|!A1&A2/cell_fall -0.5308 0.05
        {19 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[4..5]=0.0032645900..0.0052180000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1|!A1&A2/fall_transition 0.3318 0.05
        {29 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1|A1&!A2/cell_fall -0.8709 0.05
        {17 of 148 off-grid points over the gate, the worst at index_1[10..11]=111400000..169200000 index_2[0..1]=0.0005000000..0.0007993000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1|A1&!A2/fall_transition 0.3328 0.05
        {29 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1|A1&A2/cell_fall -0.5419 0.05
        {23 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[4..5]=0.0032645900..0.0052180000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1|A1&A2/fall_transition 0.4540 0.05
        {30 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1|default|negative_unate/cell_fall -0.8709 0.05
        {17 of 148 off-grid points over the gate, the worst at index_1[10..11]=111400000..169200000 index_2[0..1]=0.0005000000..0.0007993000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1|default|negative_unate/fall_transition 0.3328 0.05
        {29 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1/A/fall_transition -0.0721 0.05
        {5 of 148 off-grid points over the gate, the worst at index_1[0..1]=1796.0000..2727.0000 index_2[9..10]=0.0237600000..0.0364924000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1/B/fall_transition 0.2265 0.05
        {23 of 148 off-grid points over the gate, the worst at index_1[1..2]=2727.0000..4140.0000 index_2[10..11]=0.0364924000..0.0560400000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/A/fall_transition -0.0807 0.05
        {4 of 148 off-grid points over the gate, the worst at index_1[0..1]=19.860000..30.150000 index_2[9..10]=0.0237600000..0.0364924000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/B/fall_transition 0.2337 0.05
        {23 of 148 off-grid points over the gate, the worst at index_1[0..1]=19.860000..30.150000 index_2[9..10]=0.0237600000..0.0364924000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted}}
    {direct_worst/tt_n40C_1v80/sky130_fd_sc_hd__inv_2/A/cell_fall -0.0620 0.05
        {1 of 148 off-grid points over the gate, the worst at index_1[11..12]=1.0180000000..1.5450000000 index_2[3..4]=0.0025370000..0.0043595800 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet}}
}
