# uscurve: 9 cells of sky130_fd_sc_hd at tt_025C_1v80 and tt_025C_1v20 and tt_025C_0v80 and tt_025C_0v60 and tt_025C_0v40

Made by `bin/uscurve all` from the figures it recorded; `bin/uscurve report` renders them again.
Cells: inv_2, clkinv_8, nand2_1, nor2_1, a22oi_1, o21ai_2, mux2i_1, xnor2_1, buf_2. Verdicts over every figure: 2791 passed, 333 unmet, 5 on a widened class bound, 200 reported (no gate), 0 failed, 24 recorded with no verdict.

## Terms

- **arc**: related pin and side-input state (`A (!B)`: pin A with B low, the group's `when`); a pin with one sensitising state has one group without `when`; `dflt+`/`dflt-` is the group without `when` beside conditional ones (positive/negative unate), at each table point the state whose delay is largest there.
- **arc class**: cell x arc x entry (cell_rise, cell_fall, rise_transition, fall_transition).
- **shipped median**: median over the shipped table's index points of (ours - kit) / kit; gated (|median| <= 10.0 %) for the kit's state, the state whose four tables are closest to the kit's (marked `*`); other states and default groups are reported (in parentheses).
- **direct worst**: the largest relative error over the off-grid points (each grid cell's geometric midpoint and 4 seeded points) of OpenSTA on our Liberty, the state tied by set_case_analysis, against an independent ngspice deck; gate max(5.0 %, 2.0 ps) at every point.
- **widened class bound** (w): a class over its gate passing on a bound at most 2.0 x the gate's, whose measured reason holds (sta/class_bounds.tcl).
- **unmet** (u): over its bound and a row of the figures not met (report/unmet_figures.tcl) with this value; **x**: failed.
- **ccs_ceff**: OpenSTA's CCS delay calculator with a pi load against ngspice with the same load, delay and slew at the driver pin and the far end (worst of 5 loads per arc and edge).
- **CCS charge**: each output_current vector's charge against C_load x supply (gate 3.0 %); **caps**: pin and receiver capacitances against an independent charge integration (same gate).
- **leakage**: each state's leakage_power against an independent DC deck (gate 2.0 %); **ours/kit**: the ratio to the kit's state values (reported).

## Unmet (114)

unmet: 68 figure not met, 0 command, 12 library corner, 15 ring (cell, supply), 10 noise-margin (supply, temperature), 0 report, 1 fault, 2 format, 6 kit corner (114 rows).

| kind | item | what |
|---|---|---|
| figure | shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition | measured 0.2074, bound 0.10: median +20.7 % against the shipped table, over even 2 x the gate: at the largest load, where only the pull-up's drive counts, the offset is +20.7 % on the extracted and +20.0 % on the kit's schematic netlist, so it is the models' PMOS drive against the shipped characterisation |
| figure | shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise | measured 0.2015, bound 0.10: median +20.2 %: the two-PMOS stack's drive, +23.9 % at the largest load on the extracted and +22.4 % on the kit's schematic netlist |
| figure | shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition | measured 0.2448, bound 0.10: median +24.5 %: the two-PMOS stack's drive, +24.7 % at the largest load on the extracted and +23.4 % on the kit's schematic netlist |
| figure | shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise | measured 0.2297, bound 0.10: median +23.0 %: the two-PMOS stack's drive, +23.7 % at the largest load on the extracted and +22.3 % on the kit's schematic netlist |
| figure | shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition | measured 0.2438, bound 0.10: median +24.4 %: the two-PMOS stack's drive, +24.2 % at the largest load on the extracted and +22.9 % on the kit's schematic netlist |
| figure | shipped_median_rel/extracted/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/rise_transition | measured 0.1507, bound 0.10: median +15.1 % against the kit's table for this state (the kit's); +4.9 % on the kit's schematic netlist, and at the largest load +8.8 % extracted, +7.2 % schematic: the extracted parasitics slow the rise at small loads; not the models' drive (the largest-load offset is under the gate, so the drive-offset reason does not hold) |
| figure | shipped_median_rel/extracted/sky130_fd_sc_hd__mux2i_1/A1\|A0&S/cell_fall | measured -0.1989, bound 0.10: median -19.9 % (schematic netlist -25.7 %, largest load -8.5 % / -9.4 %): no state of A1 is the kit's table -- the other state A1\|!A0&S gives cell_fall -4.8 % but rise_transition +22.7 % -- so the kit's A1 tables are no single state of these models |
| figure | direct_worst/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8/A/cell_fall | measured -0.0618, bound 0.05: 5 of 103 off-grid points, all in index_2[7..8] = 0.098..0.369 pF, the shipped index's widest step (3.7x), which the grid rule does not refine: bilinear interpolation of the delay's curvature in load |
| figure | direct_worst/tt_025C_0v40/sky130_fd_sc_hd__buf_2/A/fall_transition | measured 0.0520, bound 0.05: 2 of 148 off-grid points, in index_1[8..9] = 62150..94370 ns, where the output transition turns from the cell's own (3160 ns) to following the input (4270 ns): bilinear interpolation across that knee |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.2220, bound 0.05: 40 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__buf_2/slew_far | measured 0.1124, bound 0.05: 4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__clkinv_8/slew_drv | measured 0.0616, bound 0.05: 1 of 10 points (A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.3 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.1255, bound 0.05: 1 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.3 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1895, bound 0.05: 5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.2840, bound 0.05: 24 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.8 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1986, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0519, bound 0.05: 2 of 20 points (B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.9 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3133, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.2759, bound 0.05: 18 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.3 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.2598, bound 0.05: 14 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.6 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1357, bound 0.05: 68 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.2 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__buf_2/slew_far | measured 0.1115, bound 0.05: 5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/slew_far | measured 0.0721, bound 0.05: 2 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.8 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.2659, bound 0.05: 36 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.6 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1086, bound 0.05: 13 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.5 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.1397, bound 0.05: 12 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.1 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.1177, bound 0.05: 15 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.8 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.1567, bound 0.05: 24 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 % |
| figure | direct_worst/tt_025C_0v60/sky130_fd_sc_hd__buf_2/A/fall_transition | measured 0.0589, bound 0.05: 4 of 148 off-grid points, in index_1[9..10] = 1078..1637 ns at the two smallest loads, where the output transition turns from the cell's own (42 ns) to following the input (54 ns, then 80 ns at 2485 ns): bilinear interpolation across that knee |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1797, bound 0.05: 40 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__buf_2/slew_far | measured 0.0733, bound 0.05: 3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.1021, bound 0.05: 2 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1444, bound 0.05: 4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.2204, bound 0.05: 25 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.2 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1639, bound 0.05: 6 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0567, bound 0.05: 1 of 20 points (worst B->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.1 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3020, bound 0.05: 10 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.2220, bound 0.05: 18 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__xnor2_1/slew_drv | measured -0.0512, bound 0.05: 1 of 40 points (worst B\|!A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.7 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.2339, bound 0.05: 13 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.1 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.3094, bound 0.05: 48 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.9 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__buf_2/slew_far | measured 0.0821, bound 0.05: 3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.0948, bound 0.05: 4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__inv_2/slew_far | measured 0.2409, bound 0.05: 5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__mux2i_1/slew_drv | measured -0.0590, bound 0.05: 7 of 60 points (worst S\|!A0&A1->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.4 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.3360, bound 0.05: 26 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.3 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nand2_1/slew_drv | measured -0.0603, bound 0.05: 1 of 20 points (worst B->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.7 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.3121, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.2 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0500, bound 0.05: 1 of 20 points (worst B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.8 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3299, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.6 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__o21ai_2/slew_drv | measured -0.0592, bound 0.05: 3 of 50 points (worst A2->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.0 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.3596, bound 0.05: 22 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__xnor2_1/slew_drv | measured -0.0686, bound 0.05: 3 of 40 points (worst B\|!A->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.0 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.3111, bound 0.05: 16 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.2666, bound 0.05: 44 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.0 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__buf_2/slew_far | measured 0.0824, bound 0.05: 3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__clkinv_8/slew_drv | measured 0.0616, bound 0.05: 1 of 10 points (worst A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.9 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.1447, bound 0.05: 3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__inv_2/slew_far | measured 0.2373, bound 0.05: 5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__mux2i_1/slew_drv | measured -0.0546, bound 0.05: 4 of 60 points (worst A1\|A0&S->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.1 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.3015, bound 0.05: 26 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.5 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.2547, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0688, bound 0.05: 4 of 20 points (worst B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.8 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3259, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.7 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__o21ai_2/slew_drv | measured -0.0504, bound 0.05: 1 of 50 points (worst A2->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.8 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.3220, bound 0.05: 20 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__xnor2_1/slew_drv | measured -0.0578, bound 0.05: 4 of 40 points (worst B\|!A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.9 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.2824, bound 0.05: 14 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 % |
| library | tt_n40C_1v80 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_1v80.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_n40C_1v20 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_1v20.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_n40C_0v80 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_0v80.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_n40C_0v60 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_0v60.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_n40C_0v40 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_0v40.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_125C_1v80 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_1v80.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_125C_1v20 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_1v20.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_125C_0v80 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_0v80.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_125C_0v60 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_0v60.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_125C_0v40 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_0v40.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | ss_100C_1v60 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__ss_100C_1v60.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | ff_n40C_1v95 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__ff_n40C_1v95.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| ring | inv_2 at 1.80 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | inv_2 at 1.20 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | inv_2 at 0.80 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | inv_2 at 0.60 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | inv_2 at 0.40 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nand2_1 at 1.80 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nand2_1 at 1.20 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nand2_1 at 0.80 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nand2_1 at 0.60 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nand2_1 at 0.40 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nor2_1 at 1.80 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nor2_1 at 1.20 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nor2_1 at 0.80 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nor2_1 at 0.60 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| ring | nor2_1 at 0.40 V | stages 5 7 9 11 not built (closed ring, tPHL/tPLH/tau/f, OpenSTA's period, gates recorded) |
| noise_margin | 1.80 V, -40 C (tt_n40C_1v80) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 1.20 V, -40 C (tt_n40C_1v20) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 0.80 V, -40 C (tt_n40C_0v80) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 0.60 V, -40 C (tt_n40C_0v60) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 0.40 V, -40 C (tt_n40C_0v40) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 1.80 V, 125 C (tt_125C_1v80) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 1.20 V, 125 C (tt_125C_1v20) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 0.80 V, 125 C (tt_125C_0v80) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 0.60 V, 125 C (tt_125C_0v60) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| noise_margin | 0.40 V, 125 C (tt_125C_0v40) | VTC noise margins against the direct DC sweep not built: inv_2 nand2_1 nor2_1 |
| fault | nor2_nmos_l_double | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: cell sky130_fd_sc_hd__nor2_1, caught_by nor_ring_period); measured: at tt_025C_0v60 the faulted ring's period moves -2.1 % and OpenSTA's period on our Liberty is 4.0 % from it (path_rel 10 %): the nMOS at twice its length drives 1.64x the current there |
| format | spef | not built: no recorded reader figure of a file in this format that OpenSTA reads with no warning |
| format | sdf | not built: no recorded reader figure of a file in this format that OpenSTA reads with no warning |
| kit | ihp-sg13g2 typ_1p20V_25C | no kit file kit/ihp-sg13g2.tcl; not in a committed sample (samples/uscurve_sg13g2_stdcell__typ_1p20V_25C.lib): sg13g2_inv_2 sg13g2_inv_8 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a22oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_2 |
| kit | ihp-sg13g2 typ_0p80V_25C | no kit file kit/ihp-sg13g2.tcl; not in a committed sample (samples/uscurve_sg13g2_stdcell__typ_0p80V_25C.lib): sg13g2_inv_2 sg13g2_inv_8 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a22oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_2 |
| kit | ihp-sg13g2 typ_0p60V_25C | no kit file kit/ihp-sg13g2.tcl; not in a committed sample (samples/uscurve_sg13g2_stdcell__typ_0p60V_25C.lib): sg13g2_inv_2 sg13g2_inv_8 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a22oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_2 |
| kit | ihp-sg13g2 typ_0p40V_25C | no kit file kit/ihp-sg13g2.tcl; not in a committed sample (samples/uscurve_sg13g2_stdcell__typ_0p40V_25C.lib): sg13g2_inv_2 sg13g2_inv_8 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a22oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_2 |
| kit | ihp-sg13g2 slow_1p08V_125C | no kit file kit/ihp-sg13g2.tcl; not in a committed sample (samples/uscurve_sg13g2_stdcell__slow_1p08V_125C.lib): sg13g2_inv_2 sg13g2_inv_8 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a22oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_2 |
| kit | ihp-sg13g2 fast_1p32V_m40C | no kit file kit/ihp-sg13g2.tcl; not in a committed sample (samples/uscurve_sg13g2_stdcell__fast_1p32V_m40C.lib): sg13g2_inv_2 sg13g2_inv_8 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a22oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_2 |

## tt_025C_1v80: NLDM per arc

| cell | arc | cell_rise shipped | cell_rise direct | cell_fall shipped | cell_fall direct | rise_transition shipped | rise_transition direct | fall_transition shipped | fall_transition direct | n shipped / direct |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | +15.0%* w | -3.2% | -2.0%* | -4.9% | +17.0%* w | +3.3% | +0.8%* | +3.5% | 49 / 103 |
| clkinv_8 | A | -9.2%* | -4.8% | -8.2%* | -6.2% u | -9.5%* | +4.7% | -8.3%* | +4.6% | 49 / 103 |
| nand2_1 | A | +18.0%* w | -2.5% | +5.7%* | -3.5% | +19.4%* w | +2.9% | +7.0%* | +2.6% | 49 / 103 |
| nand2_1 | B | +17.6%* w | -2.3% | +3.4%* | -3.0% | +20.7%* u | +3.0% | +6.6%* | +1.9% | 49 / 103 |
| nor2_1 | A | +20.2%* u | -1.2% | -1.6%* | -2.8% | +24.5%* u | +1.8% | -0.1%* | +2.8% | 49 / 103 |
| nor2_1 | B | +23.0%* u | -1.8% | -0.4%* | -3.2% | +24.4%* u | +2.5% | +0.9%* | +2.8% | 49 / 103 |
| a22oi_1 | A1 (A2&!B1&!B2) | (-16.9%) | -1.3% | (+0.6%) | -2.3% | (-20.7%) | +1.3% | (+1.2%) | +3.2% | 49 / 103 |
| a22oi_1 | A1 (A2&!B1&B2) | +0.4%* | -1.0% | -6.4%* | -2.4% | -3.2%* | +1.1% | -0.5%* | +2.9% | 49 / 103 |
| a22oi_1 | A1 (A2&B1&!B2) | (+4.5%) | -0.9% | (-5.9%) | -2.4% | (+4.3%) | +1.0% | (+7.5%) | +2.5% | 49 / 103 |
| a22oi_1 | A1 dflt- | (+4.5%) | -0.9% | (+0.6%) | -2.3% | (+4.3%) | +1.0% | (+1.2%) | +2.5% | 49 / 103 |
| a22oi_1 | A2 (A1&!B1&!B2) | (-15.0%) | -1.2% | (-1.1%) | -1.9% | (-18.1%) | +1.2% | (+0.4%) | +1.9% | 49 / 103 |
| a22oi_1 | A2 (A1&!B1&B2) | (+2.8%) | -0.9% | (-7.7%) | -2.1% | (+0.3%) | +1.0% | (-1.1%) | +2.0% | 49 / 103 |
| a22oi_1 | A2 (A1&B1&!B2) | +7.4%* | -0.8% | -7.2%* | -2.1% | +7.7%* | +0.9% | +6.6%* | +1.7% | 49 / 103 |
| a22oi_1 | A2 dflt- | (+7.4%) | -0.8% | (-1.1%) | -1.9% | (+7.7%) | +0.9% | (+0.4%) | +1.7% | 49 / 103 |
| a22oi_1 | B1 (!A1&!A2&B2) | (-20.0%) | -1.8% | (+0.6%) | -2.6% | (-22.8%) | +2.5% | (-6.2%) | +2.6% | 49 / 103 |
| a22oi_1 | B1 (!A1&A2&B2) | +0.5%* | -1.6% | +0.8%* | -2.6% | -1.4%* | +1.9% | -6.4%* | +2.6% | 49 / 103 |
| a22oi_1 | B1 (A1&!A2&B2) | (+7.5%) | -1.4% | (+1.6%) | -2.6% | (+6.1%) | +1.5% | (+3.1%) | +2.3% | 49 / 103 |
| a22oi_1 | B1 dflt- | (+7.5%) | -1.4% | (+1.6%) | -2.6% | (+6.1%) | +1.5% | (+3.1%) | +2.3% | 49 / 103 |
| a22oi_1 | B2 (!A1&!A2&B1) | (-19.7%) | -1.6% | (-1.6%) | -2.4% | (-21.7%) | +1.8% | (-6.6%) | +2.0% | 49 / 103 |
| a22oi_1 | B2 (!A1&A2&B1) | +1.2%* | -1.4% | -1.4%* | -2.4% | +0.3%* | +1.5% | -6.6%* | +2.0% | 49 / 103 |
| a22oi_1 | B2 (A1&!A2&B1) | (+7.8%) | -1.2% | (-0.6%) | -2.4% | (+7.6%) | +1.4% | (+2.4%) | +1.9% | 49 / 103 |
| a22oi_1 | B2 dflt- | (+7.8%) | -1.2% | (-0.6%) | -2.4% | (+7.6%) | +1.4% | (+2.4%) | +1.9% | 49 / 103 |
| o21ai_2 | A1 | +2.7%* | -1.2% | +2.5%* | -2.7% | +2.3%* | +1.2% | -0.7%* | +2.2% | 49 / 103 |
| o21ai_2 | A2 | +3.0%* | -1.8% | +2.2%* | -3.2% | +2.5%* | +1.9% | -1.4%* | +2.2% | 49 / 103 |
| o21ai_2 | B1 (!A1&A2) | (+1.0%) | -2.3% | (-14.0%) | -3.6% | (-14.4%) | +2.9% | (-2.0%) | +2.7% | 49 / 103 |
| o21ai_2 | B1 (A1&!A2) | +1.1%* | -2.3% | +2.7%* | -3.0% | +1.2%* | +3.1% | +0.4%* | +2.8% | 49 / 103 |
| o21ai_2 | B1 (A1&A2) | (+0.8%) | -2.3% | (-25.4%) | -3.7% | (-14.4%) | +2.8% | (-22.0%) | +2.7% | 49 / 103 |
| o21ai_2 | B1 dflt- | (+1.1%) | -2.3% | (+2.7%) | -3.0% | (+1.2%) | +3.1% | (+0.4%) | +2.8% | 49 / 103 |
| mux2i_1 | A0 (!A1&!S) | -4.7%* | -1.7% | -4.2%* | -2.6% | +15.1%* u | +1.6% | -3.7%* | +3.0% | 49 / 103 |
| mux2i_1 | A0 (A1&!S) | (+8.2%) | -1.4% | (-16.3%) | -2.7% | (+8.5%) | +1.5% | (+9.0%) | +2.2% | 49 / 103 |
| mux2i_1 | A0 dflt- | (+8.2%) | -1.4% | (-4.2%) | -2.6% | (+8.5%) | +1.6% | (-3.7%) | +2.2% | 49 / 103 |
| mux2i_1 | A1 (!A0&S) | (-10.1%) | -1.7% | (-4.8%) | -2.5% | (+22.7%) | +1.5% | (-6.2%) | +3.0% | 49 / 103 |
| mux2i_1 | A1 (A0&S) | +4.1%* | -1.4% | -19.9%* u | -2.7% | +4.3%* | +1.5% | +1.1%* | +2.2% | 49 / 103 |
| mux2i_1 | A1 dflt- | (+4.1%) | -1.4% | (-4.8%) | -2.5% | (+4.3%) | +1.5% | (-6.2%) | +2.2% | 49 / 103 |
| mux2i_1 | S (!A0&A1) | +7.7%* | -1.0% | -6.5%* | -2.1% | +8.5%* | +0.9% | -6.4%* | +2.2% | 49 / 103 |
| mux2i_1 | S (A0&!A1) | -0.2%* | -0.8% | +7.2%* | -0.4% | +5.7%* | -0.1% | -3.9%* | +0.5% | 49 / 103 |
| mux2i_1 | S dflt- | (+7.7%) | -1.0% | (-6.5%) | -2.1% | (+8.5%) | +0.9% | (-6.4%) | +2.2% | 49 / 103 |
| mux2i_1 | S dflt+ | (-0.2%) | -0.8% | (+7.2%) | -0.4% | (+5.7%) | +0.9% | (-3.9%) | +2.2% | 49 / 103 |
| xnor2_1 | A (!B) | +0.2%* | -1.0% | -1.3%* | -2.1% | +3.3%* | +0.9% | -1.7%* | +2.0% | 49 / 103 |
| xnor2_1 | A (B) | +1.7%* | -0.7% | -0.1%* | -0.5% | -0.5%* | +0.7% | +3.1%* | +0.9% | 49 / 103 |
| xnor2_1 | A dflt- | (+0.2%) | -1.0% | (-1.3%) | -2.1% | (+3.3%) | +0.9% | (-1.7%) | +2.0% | 49 / 103 |
| xnor2_1 | A dflt+ | (+1.7%) | -0.7% | (-0.1%) | -0.5% | (-0.5%) | +0.9% | (+3.1%) | +2.0% | 49 / 103 |
| xnor2_1 | B (!A) | +2.3%* | -1.4% | -0.4%* | -2.5% | +3.1%* | +1.5% | +2.6%* | +2.3% | 49 / 103 |
| xnor2_1 | B (A) | +1.7%* | -0.7% | -0.2%* | -0.5% | -0.4%* | +1.0% | -1.9%* | +0.9% | 49 / 103 |
| xnor2_1 | B dflt- | (+2.3%) | -1.4% | (-0.4%) | -2.5% | (+3.1%) | +1.5% | (+2.6%) | +1.4% | 49 / 103 |
| xnor2_1 | B dflt+ | (+1.7%) | -0.7% | (-0.2%) | -0.5% | (-0.4%) | +1.5% | (-1.9%) | +1.4% | 49 / 103 |
| buf_2 | A | +0.6%* | -0.8% | +8.8%* | -0.7% | +9.9%* | +1.3% | +4.3%* | +1.7% | 49 / 103 |

## tt_025C_1v80: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.99% | -0.04% / +0.02% | -4.39% / -4.82% | -4.18% / +7.21% u | +0.03% | +0.01% | 0.69 (0.682..0.738) | 64717 |
| clkinv_8 | -0.58% | -0.06% / +0.02% | -3.24% / -3.41% | -2.54% / +5.38% | +0.05% | -0.01% | 2.39 (0.101..3.44) | 64856 |
| nand2_1 | -0.54% | -0.04% / +0.02% | -3.08% / -3.55% | -4.13% / +10.86% u | +0.03% | +0.15% | 0.68 (0.584..0.733) | 65680 |
| nor2_1 | +0.86% | -0.04% / +0.02% | -2.74% / -4.06% | -4.73% / +13.97% u | +0.03% | +0.02% | 0.74 (0.0453..8.9) | 67124 |
| a22oi_1 | -1.38% | +0.09% / +0.05% | -2.57% / -3.24% | -3.10% / +13.57% u | +0.17% | +0.21% | 0.68 (0.0541..10.7) | 65582 |
| o21ai_2 | -0.92% | +0.04% / +0.03% | -3.39% / -3.79% | -3.60% / +11.77% u | +0.03% | +0.03% | 0.50 (0.42..3.35) | 65411 |
| mux2i_1 | +0.55% | -0.07% / -0.06% | -2.71% / -3.59% | -3.83% / +26.59% u | +0.18% | -0.02% | 0.80 (0.312..2.33) | 66332 |
| xnor2_1 | -1.08% | -0.05% / +0.04% | -1.94% / -2.34% | -4.56% / +15.67% u | +0.04% | +0.00% | 1.76 (0.677..2.18) | 64990 |
| buf_2 | +0.52% | +0.00% / +0.03% | -2.04% / -1.90% | -2.81% / +11.15% u | +0.04% | -0.00% | 1.08 (0.976..1.32) | 63571 |

## tt_025C_1v20: NLDM per arc

No Liberty ships at tt_025C_1v20: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.8% | -1.1% | +2.0% | +1.7% | 148 |
| clkinv_8 | A | -1.1% | -1.3% | +2.4% | +2.1% | 148 |
| nand2_1 | A | -0.7% | -1.0% | +1.5% | +1.4% | 148 |
| nand2_1 | B | -0.6% | -0.8% | +1.5% | +1.0% | 148 |
| nor2_1 | A | -0.4% | -0.8% | +0.9% | +1.2% | 148 |
| nor2_1 | B | -0.6% | -0.8% | +1.3% | +1.3% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.4% | -0.8% | +1.1% | +1.2% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.3% | -0.8% | +0.8% | +1.2% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.3% | -0.8% | +0.8% | +1.2% | 148 |
| a22oi_1 | A1 dflt- | -0.3% | -0.8% | +0.8% | +1.2% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.4% | -0.6% | +1.1% | +0.9% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.3% | -0.6% | +0.8% | +0.9% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.3% | -0.6% | +0.8% | +0.9% | 148 |
| a22oi_1 | A2 dflt- | -0.3% | -0.6% | +0.8% | +0.9% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.6% | -0.8% | +1.3% | +1.3% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.5% | -0.8% | +1.2% | +1.3% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.5% | -0.8% | +1.2% | +1.3% | 148 |
| a22oi_1 | B1 dflt- | -0.5% | -0.8% | +1.2% | +1.3% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.5% | -0.7% | +1.3% | +0.9% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.5% | -0.7% | +1.2% | +0.9% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.5% | -0.7% | +1.1% | +0.9% | 148 |
| a22oi_1 | B2 dflt- | -0.5% | -0.7% | +1.1% | +0.9% | 148 |
| o21ai_2 | A1 | -0.4% | -0.7% | +0.9% | +0.9% | 148 |
| o21ai_2 | A2 | -0.5% | -0.8% | +1.3% | +1.0% | 148 |
| o21ai_2 | B1 (!A1&A2) | -0.7% | -1.0% | +1.7% | +1.4% | 148 |
| o21ai_2 | B1 (A1&!A2) | -0.7% | -0.9% | +1.7% | +1.4% | 148 |
| o21ai_2 | B1 (A1&A2) | -0.7% | -0.9% | +1.7% | +1.4% | 148 |
| o21ai_2 | B1 dflt- | -0.7% | -0.9% | +1.7% | +1.4% | 148 |
| mux2i_1 | A0 (!A1&!S) | -0.6% | -0.8% | +1.3% | +1.2% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.5% | -0.8% | +1.2% | +1.3% | 148 |
| mux2i_1 | A0 dflt- | -0.5% | -0.8% | +1.3% | +1.3% | 148 |
| mux2i_1 | A1 (!A0&S) | -0.6% | -0.8% | +1.3% | +1.2% | 148 |
| mux2i_1 | A1 (A0&S) | -0.5% | -0.8% | +1.2% | +1.3% | 148 |
| mux2i_1 | A1 dflt- | -0.5% | -0.8% | +1.3% | +1.3% | 148 |
| mux2i_1 | S (!A0&A1) | -0.3% | -0.7% | +0.9% | +0.8% | 148 |
| mux2i_1 | S (A0&!A1) | -0.4% | -0.4% | -0.0% | +0.7% | 148 |
| mux2i_1 | S dflt- | -0.3% | -0.7% | +0.9% | +0.8% | 148 |
| mux2i_1 | S dflt+ | -0.4% | -0.4% | +0.9% | +0.8% | 148 |
| xnor2_1 | A (!B) | -0.3% | -0.6% | +0.8% | +0.8% | 148 |
| xnor2_1 | A (B) | -0.5% | -0.4% | +0.4% | +1.5% | 148 |
| xnor2_1 | A dflt- | -0.3% | -0.6% | +0.8% | +0.7% | 148 |
| xnor2_1 | A dflt+ | -0.5% | -0.4% | +0.8% | +0.7% | 148 |
| xnor2_1 | B (!A) | -0.5% | -0.7% | +1.2% | +0.9% | 148 |
| xnor2_1 | B (A) | -0.5% | -0.4% | -0.6% | +1.2% | 148 |
| xnor2_1 | B dflt- | -0.5% | -0.7% | +1.2% | +0.8% | 148 |
| xnor2_1 | B dflt+ | -0.5% | -0.4% | +1.2% | +0.8% | 148 |
| buf_2 | A | -0.5% | -0.6% | +0.7% | +2.5% | 148 |

## tt_025C_1v20: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.52% | +0.02% / +0.02% | -1.69% / -2.05% | -3.72% / +14.44% u | +0.03% | +0.00% | - | 66305 |
| clkinv_8 | +0.96% | +0.07% / +0.05% | -1.40% / -1.37% | +4.19% / +10.21% u | +0.05% | -0.02% | - | 66887 |
| nand2_1 | -0.64% | -0.01% / +0.03% | +0.52% / +0.66% | -3.67% / +16.39% u | -0.03% | -0.04% | - | 67506 |
| nor2_1 | +0.54% | -0.05% / -0.04% | +1.13% / -2.37% | -5.67% u / +30.20% u | +0.05% | +0.34% | - | 66612 |
| a22oi_1 | +0.67% | +0.08% / +0.06% | +0.48% / +0.92% | -2.83% / +17.97% u | +0.04% | +0.45% | - | 66826 |
| o21ai_2 | +0.61% | +0.10% / +0.07% | -0.88% / -0.82% | -3.51% / +22.20% u | +0.07% | +0.13% | - | 66212 |
| mux2i_1 | +0.60% | -0.06% / -0.09% | +0.90% / -1.20% | -4.62% / +22.04% u | +0.05% | -0.16% | - | 67315 |
| xnor2_1 | +0.60% | -0.04% / +0.04% | +0.66% / -1.13% | -5.12% u / +23.39% u | +0.06% | -0.07% | - | 66764 |
| buf_2 | +0.50% | -0.02% / -0.09% | -0.50% / -0.52% | -1.76% / +7.33% u | +0.13% | -0.13% | - | 67546 |

## tt_025C_0v80: NLDM per arc

No Liberty ships at tt_025C_0v80: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.8% | -0.9% | +2.7% | +2.6% | 148 |
| clkinv_8 | A | -1.0% | -1.0% | +3.2% | +3.4% | 148 |
| nand2_1 | A | -0.6% | -0.7% | +2.3% | +2.0% | 148 |
| nand2_1 | B | -0.6% | -0.7% | +2.2% | +1.8% | 148 |
| nor2_1 | A | -0.4% | -0.6% | +1.7% | +1.9% | 148 |
| nor2_1 | B | -0.5% | -1.3% | +1.6% | +2.1% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.4% | -0.6% | +2.1% | +1.7% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.4% | -0.6% | +1.7% | +1.8% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.3% | -0.6% | +1.8% | +1.8% | 148 |
| a22oi_1 | A1 dflt- | -0.3% | -0.6% | +1.7% | +1.8% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.4% | -0.6% | +2.1% | +1.7% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.3% | -0.6% | +1.8% | +1.7% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.3% | -0.6% | +1.9% | +1.7% | 148 |
| a22oi_1 | A2 dflt- | -0.3% | -0.6% | +1.8% | +1.7% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.5% | -0.6% | +1.6% | +1.8% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.4% | -0.6% | +1.5% | +1.8% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.4% | -0.6% | +1.4% | +1.8% | 148 |
| a22oi_1 | B1 dflt- | -0.4% | -0.6% | +1.5% | +1.8% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.4% | -0.6% | +1.6% | +1.7% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.4% | -0.6% | +1.4% | +1.7% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.4% | -0.6% | +1.5% | +1.7% | 148 |
| a22oi_1 | B2 dflt- | -0.4% | -0.6% | +1.4% | +1.7% | 148 |
| o21ai_2 | A1 | -0.4% | -0.6% | +2.2% | +1.8% | 148 |
| o21ai_2 | A2 | -0.5% | -0.8% | +1.7% | +2.0% | 148 |
| o21ai_2 | B1 (!A1&A2) | -0.7% | -0.9% | +2.3% | +2.1% | 148 |
| o21ai_2 | B1 (A1&!A2) | -0.7% | -0.9% | +2.2% | +2.0% | 148 |
| o21ai_2 | B1 (A1&A2) | -0.7% | -1.2% | +2.3% | +2.2% | 148 |
| o21ai_2 | B1 dflt- | -0.7% | -0.9% | +2.2% | +2.1% | 148 |
| mux2i_1 | A0 (!A1&!S) | -0.5% | -0.6% | +1.6% | +1.6% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.4% | -0.6% | +1.7% | +1.7% | 148 |
| mux2i_1 | A0 dflt- | -0.4% | -0.6% | +1.6% | +1.7% | 148 |
| mux2i_1 | A1 (!A0&S) | -0.5% | -0.6% | +1.6% | +1.6% | 148 |
| mux2i_1 | A1 (A0&S) | -0.4% | -0.6% | +1.6% | +1.7% | 148 |
| mux2i_1 | A1 dflt- | -0.4% | -0.6% | +1.6% | +1.7% | 148 |
| mux2i_1 | S (!A0&A1) | -0.4% | -0.8% | +2.1% | +1.7% | 148 |
| mux2i_1 | S (A0&!A1) | -0.3% | -0.6% | -0.0% | +3.6% | 148 |
| mux2i_1 | S dflt- | -0.4% | -0.8% | +2.1% | +1.7% | 148 |
| mux2i_1 | S dflt+ | -0.3% | -0.6% | +2.1% | +1.7% | 148 |
| xnor2_1 | A (!B) | -0.4% | -0.6% | +2.0% | +1.6% | 148 |
| xnor2_1 | A (B) | -0.4% | -0.6% | +0.6% | +2.8% | 148 |
| xnor2_1 | A dflt- | -0.4% | -0.6% | +2.0% | +1.6% | 148 |
| xnor2_1 | A dflt+ | -0.4% | -0.6% | +2.0% | +1.6% | 148 |
| xnor2_1 | B (!A) | -0.4% | -0.9% | +1.6% | +1.7% | 148 |
| xnor2_1 | B (A) | -0.4% | -0.6% | +0.7% | +4.2% | 148 |
| xnor2_1 | B dflt- | -0.4% | -0.9% | +1.6% | +1.7% | 148 |
| xnor2_1 | B dflt+ | -0.4% | -0.6% | +1.6% | +1.7% | 148 |
| buf_2 | A | -0.4% | -0.4% | +0.8% | +4.6% | 148 |

## tt_025C_0v80: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.51% | -0.03% / +0.02% | -0.99% / -2.11% | -4.67% / +24.09% u | -0.02% | -0.29% | - | 66891 |
| clkinv_8 | +0.51% | +0.09% / +0.04% | -1.26% / -1.37% | -1.70% / +9.48% u | +0.02% | +0.35% | - | 66164 |
| nand2_1 | -0.57% | +0.03% / -0.02% | +0.68% / -1.19% | -6.03% u / +31.21% u | -0.02% | +0.11% | - | 66030 |
| nor2_1 | +0.57% | -0.07% / -0.27% | +1.79% / -4.64% | -5.00% u / +32.99% u | +0.03% | +0.55% | - | 66446 |
| a22oi_1 | -0.56% | +0.20% / +0.08% | +0.87% / -2.90% | -4.79% / +30.94% u | +0.03% | -0.58% | - | 64827 |
| o21ai_2 | +0.79% | +0.22% / -0.39% | -1.03% / -1.95% | -5.92% u / +35.96% u | +0.03% | -0.64% | - | 64483 |
| mux2i_1 | -0.94% | +0.21% / +0.13% | +1.37% / -3.29% | -5.90% u / +33.60% u | +0.02% | +0.72% | - | 65048 |
| xnor2_1 | +0.56% | +0.16% / +0.11% | -1.03% / -3.13% | -6.86% u / +31.11% u | +0.03% | +0.06% | - | 65264 |
| buf_2 | +0.61% | -0.01% / -0.03% | -0.42% / -0.45% | -1.98% / +8.21% u | +0.02% | -0.00% | - | 68670 |

## tt_025C_0v60: NLDM per arc

No Liberty ships at tt_025C_0v60: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.8% | -1.0% | +2.5% | +2.9% | 148 |
| clkinv_8 | A | -1.0% | -1.0% | +2.9% | +3.6% | 148 |
| nand2_1 | A | -0.6% | -0.8% | +2.1% | +2.3% | 148 |
| nand2_1 | B | -0.6% | -0.7% | +2.0% | +2.2% | 148 |
| nor2_1 | A | -0.4% | -0.7% | +1.6% | +2.1% | 148 |
| nor2_1 | B | -0.5% | -1.1% | +1.6% | +2.3% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.4% | -0.6% | +1.8% | +2.0% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.3% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.3% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | A1 dflt- | -0.3% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.4% | -0.6% | +1.9% | +2.0% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.3% | -0.6% | +1.5% | +2.4% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.3% | -0.6% | +1.6% | +2.0% | 148 |
| a22oi_1 | A2 dflt- | -0.3% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.4% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.4% | -0.6% | +1.4% | +3.4% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.4% | -0.7% | +1.4% | +2.0% | 148 |
| a22oi_1 | B1 dflt- | -0.4% | -0.6% | +1.4% | +2.0% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.4% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.4% | -0.6% | +1.4% | +2.4% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.4% | -0.6% | +1.4% | +2.0% | 148 |
| a22oi_1 | B2 dflt- | -0.4% | -0.6% | +1.4% | +2.0% | 148 |
| o21ai_2 | A1 | -0.4% | -0.7% | +1.9% | +2.2% | 148 |
| o21ai_2 | A2 | -0.5% | -0.7% | +1.5% | +2.3% | 148 |
| o21ai_2 | B1 (!A1&A2) | -0.6% | -0.9% | +2.1% | +2.3% | 148 |
| o21ai_2 | B1 (A1&!A2) | -0.6% | -0.8% | +2.1% | +2.2% | 148 |
| o21ai_2 | B1 (A1&A2) | -0.6% | -1.2% | +2.1% | +2.2% | 148 |
| o21ai_2 | B1 dflt- | -0.6% | -0.8% | +2.1% | +2.3% | 148 |
| mux2i_1 | A0 (!A1&!S) | -0.5% | -0.7% | +1.6% | +1.8% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.4% | -0.7% | +1.5% | +1.9% | 148 |
| mux2i_1 | A0 dflt- | -0.4% | -0.7% | +1.6% | +1.9% | 148 |
| mux2i_1 | A1 (!A0&S) | -0.5% | -0.6% | +1.6% | +1.8% | 148 |
| mux2i_1 | A1 (A0&S) | -0.4% | -0.7% | +1.5% | +1.9% | 148 |
| mux2i_1 | A1 dflt- | -0.4% | -0.6% | +1.6% | +1.9% | 148 |
| mux2i_1 | S (!A0&A1) | -0.4% | -0.6% | +1.7% | +2.0% | 148 |
| mux2i_1 | S (A0&!A1) | -0.4% | -0.4% | +0.0% | +3.1% | 148 |
| mux2i_1 | S dflt- | -0.4% | -0.6% | +1.7% | +2.0% | 148 |
| mux2i_1 | S dflt+ | -0.4% | -0.4% | +1.7% | +2.0% | 148 |
| xnor2_1 | A (!B) | -0.4% | -0.6% | +1.6% | +2.0% | 148 |
| xnor2_1 | A (B) | -0.4% | -0.4% | +0.6% | +3.4% | 148 |
| xnor2_1 | A dflt- | -0.4% | -0.6% | +1.6% | +2.0% | 148 |
| xnor2_1 | A dflt+ | -0.4% | -0.4% | +1.6% | +2.0% | 148 |
| xnor2_1 | B (!A) | -0.4% | -0.6% | +1.5% | +2.0% | 148 |
| xnor2_1 | B (A) | -0.5% | -0.4% | +0.6% | +4.3% | 148 |
| xnor2_1 | B dflt- | -0.4% | -0.6% | +1.5% | +2.0% | 148 |
| xnor2_1 | B dflt+ | -0.5% | -0.4% | +1.5% | +2.0% | 148 |
| buf_2 | A | -0.4% | -0.4% | +0.8% | +5.9% u | 148 |

## tt_025C_0v60: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +0.50% | +0.01% / +0.02% | -0.99% / -1.91% | -4.91% / +23.73% u | +0.14% | +0.12% | - | 67401 |
| clkinv_8 | -0.50% | +0.07% / +0.03% | -0.93% / -0.93% | +6.16% u / +14.47% u | +0.02% | +0.21% | - | 67479 |
| nand2_1 | +0.71% | +0.03% / +0.03% | +0.66% / -0.82% | -4.69% / +25.47% u | +0.07% | -0.12% | - | 66500 |
| nor2_1 | +0.57% | -0.06% / -0.33% | +1.77% / -3.69% | -6.88% u / +32.59% u | +0.16% | +0.23% | - | 66782 |
| a22oi_1 | -0.56% | +0.20% / +0.13% | +0.68% / -2.03% | -3.90% / +26.66% u | +0.17% | +1.14% | - | 65591 |
| o21ai_2 | +0.98% | +0.24% / -0.34% | -0.81% / -1.41% | -5.04% u / +32.20% u | +0.07% | -0.62% | - | 65413 |
| mux2i_1 | +1.40% | +0.10% / +0.07% | +1.14% / -2.54% | -5.46% u / +30.15% u | +0.13% | -0.87% | - | 65683 |
| xnor2_1 | -0.56% | +0.09% / +0.06% | -0.90% / -2.31% | -5.78% u / +28.24% u | +0.09% | -0.06% | - | 65609 |
| buf_2 | +0.53% | -0.01% / -0.05% | -0.44% / -0.46% | -1.96% / +8.24% u | +0.10% | -0.21% | - | 68346 |

## tt_025C_0v40: NLDM per arc

No Liberty ships at tt_025C_0v40: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -1.0% | -2.2% | +3.0% | +3.2% | 148 |
| clkinv_8 | A | -1.4% | -1.6% | +3.9% | +4.0% | 148 |
| nand2_1 | A | -0.8% | -1.5% | +2.5% | +2.4% | 148 |
| nand2_1 | B | -0.8% | -1.5% | +2.4% | +2.4% | 148 |
| nor2_1 | A | -0.6% | -1.5% | +1.9% | +2.3% | 148 |
| nor2_1 | B | -0.6% | -1.7% | +1.8% | +2.3% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.6% | -1.1% | +2.3% | +2.1% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.6% | -1.1% | +2.0% | +2.1% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.5% | -1.2% | +2.0% | +2.2% | 148 |
| a22oi_1 | A1 dflt- | -0.5% | -1.1% | +2.0% | +2.2% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.6% | -1.0% | +2.2% | +2.2% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.5% | -1.1% | +2.0% | +2.2% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.5% | -1.2% | +2.0% | +2.2% | 148 |
| a22oi_1 | A2 dflt- | -0.5% | -1.0% | +2.0% | +2.2% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.6% | -1.3% | +1.9% | +2.1% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.6% | -1.3% | +1.6% | +2.1% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.5% | -1.4% | +1.6% | +2.2% | 148 |
| a22oi_1 | B1 dflt- | -0.5% | -1.3% | +1.5% | +2.2% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.6% | -1.2% | +1.8% | +2.2% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.5% | -1.2% | +1.6% | +2.2% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.5% | -1.4% | +1.6% | +2.3% | 148 |
| a22oi_1 | B2 dflt- | -0.5% | -1.2% | +1.6% | +2.3% | 148 |
| o21ai_2 | A1 | -0.6% | -1.4% | +2.3% | +2.4% | 148 |
| o21ai_2 | A2 | -0.6% | -1.6% | +1.9% | +2.4% | 148 |
| o21ai_2 | B1 (!A1&A2) | -0.8% | -1.6% | +2.5% | +2.3% | 148 |
| o21ai_2 | B1 (A1&!A2) | -0.9% | -1.4% | +2.6% | +2.2% | 148 |
| o21ai_2 | B1 (A1&A2) | -0.8% | -1.6% | +2.5% | +2.4% | 148 |
| o21ai_2 | B1 dflt- | -0.8% | -1.4% | +2.6% | +2.3% | 148 |
| mux2i_1 | A0 (!A1&!S) | -0.7% | -1.3% | +1.8% | +1.9% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.6% | -1.8% | +1.7% | +1.9% | 148 |
| mux2i_1 | A0 dflt- | -0.6% | -1.3% | +1.8% | +1.9% | 148 |
| mux2i_1 | A1 (!A0&S) | -0.7% | -1.3% | +1.8% | +1.9% | 148 |
| mux2i_1 | A1 (A0&S) | -0.5% | -1.8% | +1.7% | +2.0% | 148 |
| mux2i_1 | A1 dflt- | -0.5% | -1.3% | +1.8% | +2.0% | 148 |
| mux2i_1 | S (!A0&A1) | -0.6% | -1.3% | +2.1% | +2.2% | 148 |
| mux2i_1 | S (A0&!A1) | -0.7% | -0.5% | +0.4% | +2.6% | 148 |
| mux2i_1 | S dflt- | -0.6% | -1.3% | +2.1% | +2.2% | 148 |
| mux2i_1 | S dflt+ | -0.7% | -0.5% | +2.1% | +2.2% | 148 |
| xnor2_1 | A (!B) | -0.5% | -1.3% | +2.0% | +2.2% | 148 |
| xnor2_1 | A (B) | -0.9% | -0.5% | +0.8% | +4.4% | 148 |
| xnor2_1 | A dflt- | -0.5% | -1.3% | +2.0% | +2.2% | 148 |
| xnor2_1 | A dflt+ | -0.9% | -0.5% | +2.0% | +2.2% | 148 |
| xnor2_1 | B (!A) | -0.6% | -1.5% | +1.7% | +2.2% | 148 |
| xnor2_1 | B (A) | -0.9% | -0.5% | +0.6% | +3.7% | 148 |
| xnor2_1 | B dflt- | -0.6% | -1.5% | +1.7% | +2.2% | 148 |
| xnor2_1 | B dflt+ | -0.9% | -0.5% | +1.7% | +2.2% | 148 |
| buf_2 | A | -0.7% | -0.6% | +1.2% | +5.2% u | 148 |

## tt_025C_0v40: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +0.76% | +0.15% / +0.08% | -1.69% / -2.43% | -3.40% / +18.95% u | +0.03% | -0.16% | - | 66279 |
| clkinv_8 | -0.56% | +0.11% / +0.05% | -0.30% / -0.30% | +6.16% u / +12.55% u | +0.14% | +0.19% | - | 65941 |
| nand2_1 | -0.90% | +0.23% / -0.15% | +0.71% / +0.83% | -3.37% / +19.86% u | -0.02% | +0.03% | - | 65920 |
| nor2_1 | +0.71% | +0.50% / +0.30% | +1.94% / -3.13% | -5.19% u / +31.33% u | +0.15% | -0.61% | - | 66036 |
| a22oi_1 | -1.03% | +0.95% / +0.90% | +0.87% / +1.38% | -2.66% / +22.20% u | +0.08% | -0.59% | - | 64316 |
| o21ai_2 | -0.85% | +0.61% / -0.37% | -1.09% / -1.28% | +4.40% / +27.59% u | +0.14% | -0.47% | - | 64286 |
| mux2i_1 | -0.91% | +0.99% / +0.68% | +1.31% / -1.81% | -3.98% / +28.40% u | +0.08% | -0.29% | - | 64244 |
| xnor2_1 | -0.85% | +0.55% / -0.37% | +0.88% / -1.60% | -4.17% / +25.98% u | +0.15% | +0.17% | - | 63892 |
| buf_2 | +0.56% | +0.10% / +0.07% | -0.42% / -0.43% | -2.17% / +11.24% u | -0.04% | -0.01% | - | 66387 |

## Histograms

Error histograms per arc class (shipped tables at 1.80 V, direct decks at both corners) are drawn as PNG files in build/report/ by `bin/uscurve histograms` (gnuplot); they are not committed.

