# uscurve: 9 cells of sky130_fd_sc_hd at 34 corners

- 9 cells (inv_2, clkinv_8, nand2_1, nor2_1, a22oi_1, o21ai_2, mux2i_1, xnor2_1, buf_2) at tt_025C_1v80, tt_025C_1v20, tt_025C_0v80, tt_025C_0v60, tt_025C_0v40, tt_n40C_1v80, tt_125C_1v80, tt_n40C_0v40, tt_125C_0v40, ss_100C_1v60, ff_n40C_1v95
- 3 cells (inv_2, nand2_1, nor2_1) at tt_n40C_1v20, tt_n40C_0v80, tt_n40C_0v60, tt_125C_1v20, tt_125C_0v80, tt_125C_0v60

Made by `bin/uscurve all` from the figures it recorded; `bin/uscurve report` renders them again.
Cells: inv_2, clkinv_8, nand2_1, nor2_1, a22oi_1, o21ai_2, mux2i_1, xnor2_1, buf_2. Verdicts over every figure: 6749 passed, 1085 unmet, 5 on a widened class bound, 600 reported (no gate), 0 failed, 72 recorded with no verdict.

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

## Unmet (475)

unmet: 431 figure not met, 0 command, 12 library corner, 15 ring (cell, supply), 0 noise-margin (supply, temperature), 0 report, 9 fault, 2 format, 6 kit corner (475 rows).

| kind | item | what |
|---|---|---|
| figure | shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition | measured 0.2074, bound 0.10: median +20.7 % against the shipped table, over even 2 x the gate: at the largest load, where only the pull-up's drive counts, the offset is +20.7 % on the extracted and +20.0 % on the kit's schematic netlist, so it is the models' PMOS drive against the shipped characterisation |
| figure | shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise | measured 0.2053, bound 0.10: median +20.2 %: the two-PMOS stack's drive, +23.9 % at the largest load on the extracted and +22.4 % on the kit's schematic netlist |
| figure | shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition | measured 0.2448, bound 0.10: median +24.5 %: the two-PMOS stack's drive, +24.7 % at the largest load on the extracted and +23.4 % on the kit's schematic netlist |
| figure | shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise | measured 0.2297, bound 0.10: median +23.0 %: the two-PMOS stack's drive, +23.7 % at the largest load on the extracted and +22.3 % on the kit's schematic netlist |
| figure | shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition | measured 0.2438, bound 0.10: median +24.4 %: the two-PMOS stack's drive, +24.2 % at the largest load on the extracted and +22.9 % on the kit's schematic netlist |
| figure | shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/rise_transition | measured 0.1600, bound 0.10: median +15.1 % against the kit's table for this state (the kit's); +4.9 % on the kit's schematic netlist, and at the largest load +8.8 % extracted, +7.2 % schematic: the extracted parasitics slow the rise at small loads; not the models' drive (the largest-load offset is under the gate, so the drive-offset reason does not hold) |
| figure | shipped_median_rel/tt_025C_1v80/extracted/sky130_fd_sc_hd__mux2i_1/A1\|A0&S/cell_fall | measured -0.1984, bound 0.10: median -19.9 % (schematic netlist -25.7 %, largest load -8.5 % / -9.4 %): no state of A1 is the kit's table -- the other state A1\|!A0&S gives cell_fall -4.8 % but rise_transition +22.7 % -- so the kit's A1 tables are no single state of these models |
| figure | direct_worst/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8/A/cell_fall | measured -0.0618, bound 0.05: 5 of 103 off-grid points, all in index_2[7..8] = 0.098..0.369 pF, the shipped index's widest step (3.7x), which the grid rule does not refine: bilinear interpolation of the delay's curvature in load |
| figure | direct_worst/tt_025C_0v40/sky130_fd_sc_hd__buf_2/A/fall_transition | measured 0.0521, bound 0.05: 2 of 148 off-grid points, in index_1[8..9] = 62150..94370 ns, where the output transition turns from the cell's own (3160 ns) to following the input (4270 ns): bilinear interpolation across that knee |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.2285, bound 0.05: 40 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__buf_2/slew_far | measured 0.1132, bound 0.05: 4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__clkinv_8/slew_drv | measured 0.0599, bound 0.05: 1 of 10 points (A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.3 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.1240, bound 0.05: 1 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.3 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1907, bound 0.05: 5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.2895, bound 0.05: 24 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.8 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.2025, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0556, bound 0.05: 2 of 20 points (B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.9 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3160, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.2856, bound 0.05: 18 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.3 % |
| figure | ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.2666, bound 0.05: 14 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.6 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1353, bound 0.05: 68 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.2 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__buf_2/slew_far | measured 0.1115, bound 0.05: 5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/slew_far | measured 0.0721, bound 0.05: 2 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.8 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.2663, bound 0.05: 36 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.6 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1095, bound 0.05: 13 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.5 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.1397, bound 0.05: 12 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.1 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.1204, bound 0.05: 15 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.8 % |
| figure | ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.1568, bound 0.05: 24 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 % |
| figure | direct_worst/tt_025C_0v60/sky130_fd_sc_hd__buf_2/A/fall_transition | measured 0.0589, bound 0.05: 4 of 148 off-grid points, in index_1[9..10] = 1078..1637 ns at the two smallest loads, where the output transition turns from the cell's own (42 ns) to following the input (54 ns, then 80 ns at 2485 ns): bilinear interpolation across that knee |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1802, bound 0.05: 40 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__buf_2/slew_far | measured 0.0733, bound 0.05: 3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.1021, bound 0.05: 2 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1444, bound 0.05: 4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.2210, bound 0.05: 25 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.2 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1600, bound 0.05: 6 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0567, bound 0.05: 1 of 20 points (worst B->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.1 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3021, bound 0.05: 10 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.2219, bound 0.05: 18 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__xnor2_1/slew_drv | measured -0.0520, bound 0.05: 1 of 40 points (worst B\|!A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.7 % |
| figure | ccs_ceff/tt_025C_1v20/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.2371, bound 0.05: 13 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.1 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.3047, bound 0.05: 48 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.9 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__buf_2/slew_far | measured 0.0821, bound 0.05: 3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.0948, bound 0.05: 4 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__inv_2/slew_far | measured 0.2409, bound 0.05: 5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__mux2i_1/slew_drv | measured -0.0592, bound 0.05: 7 of 60 points (worst S\|!A0&A1->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.4 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.3359, bound 0.05: 26 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.3 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nand2_1/slew_drv | measured -0.0606, bound 0.05: 1 of 20 points (worst B->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.7 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.3124, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.2 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0501, bound 0.05: 1 of 20 points (worst B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.8 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3299, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.6 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__o21ai_2/slew_drv | measured -0.0600, bound 0.05: 3 of 50 points (worst A2->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.0 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.3624, bound 0.05: 22 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__xnor2_1/slew_drv | measured -0.0682, bound 0.05: 3 of 40 points (worst B\|!A->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.0 % |
| figure | ccs_ceff/tt_025C_0v80/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.3106, bound 0.05: 16 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.2666, bound 0.05: 44 of 120 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.0 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__buf_2/slew_far | measured 0.0824, bound 0.05: 3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__clkinv_8/slew_drv | measured 0.0616, bound 0.05: 1 of 10 points (worst A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.9 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.1446, bound 0.05: 3 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__inv_2/slew_far | measured 0.2373, bound 0.05: 5 of 10 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__mux2i_1/slew_drv | measured -0.0549, bound 0.05: 4 of 60 points (worst A1\|A0&S->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.1 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.3030, bound 0.05: 26 of 60 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.5 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.2571, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0688, bound 0.05: 4 of 20 points (worst B->Y fall, point k=0): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.8 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3259, bound 0.05: 8 of 20 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.7 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__o21ai_2/slew_drv | measured -0.0504, bound 0.05: 1 of 50 points (worst A2->Y fall, point k=1): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.8 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.3208, bound 0.05: 20 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__xnor2_1/slew_drv | measured -0.0588, bound 0.05: 4 of 40 points (worst B\|!A->Y fall, point k=2): OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 0.9 % |
| figure | ccs_ceff/tt_025C_0v60/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.2829, bound 0.05: 14 of 40 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 % |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/A\|!B/cell_fall | measured -0.0525, bound 0.05: 1 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/A\|B/fall_transition | measured 0.0614, bound 0.05: 5 of 148 off-grid points over the gate, the worst at index_1[9..10]=73390000..111400000 index_2[0..1]=0.0005000000..0.0007544000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/A\|default\|negative_unate/cell_fall | measured -0.0525, bound 0.05: 1 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B\|!A/cell_fall | measured -0.0702, bound 0.05: 2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B\|A/fall_transition | measured 0.1476, bound 0.05: 71 of 148 off-grid points over the gate, the worst at index_1[9..10]=73390000..111400000 index_2[0..1]=0.0005000000..0.0007544000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B\|default\|negative_unate/cell_fall | measured -0.0702, bound 0.05: 2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B\|default\|negative_unate/fall_transition | measured 0.1317, bound 0.05: 36 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[0..1]=0.0005000000..0.0007544000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/B\|default\|positive_unate/fall_transition | measured 0.1317, bound 0.05: 36 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[0..1]=0.0005000000..0.0007544000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | gmin/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1 | measured -0.0126, bound 0.005: delay of pin A, input fall, at the grid's fast-input, small-load point changes by -1.3% between gmin 1.0000000000000001e-19 and the corner's 1e-18 S (the largest of the two points and every arc): the cell's inner stack nodes there are held by conductances near gmin, so no gmin of the kit's deck is converged for it |
| figure | gmin/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1 | measured -0.0070, bound 0.005: delay of pin A, input fall, at the grid's fast-input, small-load point changes by -0.7% between gmin 1e-17 and the corner's 1e-18 S (the largest of the two points and every arc): the cell's inner stack nodes there are held by conductances near gmin, so no gmin of the kit's deck is converged for it |
| figure | leakage_ff_n40C_1v95_sky130_fd_sc_hd__a22oi_1 | measured 0.0658, bound 0.02: worst state !A1&!A2&!B1&!B2: 6.85e-16 W against the reference deck's 6.43e-16 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_ff_n40C_1v95_sky130_fd_sc_hd__nand2_1 | measured 0.0350, bound 0.02: worst state !A&!B: 2.5e-16 W against the reference deck's 2.42e-16 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_gmin/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1 | measured 0.1549, bound 0.02: state A0&A1&!S converges at no gmin of the ladder below 1e-17 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +15.5%: gmin's own current is that share of it |
| figure | leakage_gmin/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1 | measured 1.0741, bound 0.02: state A&B converges at no gmin of the ladder below 1e-17 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +107.4%: gmin's own current is that share of it |
| figure | leakage_gmin/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1 | measured 0.1427, bound 0.02: state A&B converges at no gmin of the ladder below 1e-17 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +14.3%: gmin's own current is that share of it |
| figure | leakage_gmin/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1 | measured 0.1699, bound 0.02: state A&B converges at no gmin of the ladder below 1e-18 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +17.0%: gmin's own current is that share of it |
| figure | leakage_gmin/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1 | measured -0.0516, bound 0.02: state A&B converges at no gmin of the ladder below 1e-18 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by -5.2%: gmin's own current is that share of it |
| figure | leakage_gmin/tt_n40C_1v80/sky130_fd_sc_hd__clkinv_8 | measured 0.0273, bound 0.02: state !A converges at no gmin of the ladder below 1e-18 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +2.7%: gmin's own current is that share of it |
| figure | leakage_gmin/tt_n40C_1v80/sky130_fd_sc_hd__nand2_1 | measured 0.0741, bound 0.02: state !A&!B converges at no gmin of the ladder below 1e-21 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +7.4%: gmin's own current is that share of it |
| figure | leakage_gmin/tt_n40C_1v80/sky130_fd_sc_hd__o21ai_2 | measured 0.0407, bound 0.02: state !A1&!A2&!B1 converges at no gmin of the ladder below 1e-19 S (Newton, gmin and source stepping fail, the transient fallback off); at the next gmin up its value moves by +4.1%: gmin's own current is that share of it |
| figure | leakage_tt_n40C_0v40_sky130_fd_sc_hd__a22oi_1 | measured 0.1094, bound 0.02: worst state !A1&!A2&B1&B2: 1.23e-17 W against the reference deck's 1.11e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v40_sky130_fd_sc_hd__clkinv_8 | measured 0.1389, bound 0.02: worst state !A: 6.4e-17 W against the reference deck's 5.62e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v40_sky130_fd_sc_hd__inv_2 | measured -0.2105, bound 0.02: worst state A: 2.6e-18 W against the reference deck's 3.3e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v40_sky130_fd_sc_hd__mux2i_1 | measured -0.4982, bound 0.02: worst state !A0&A1&S: 2.42e-17 W against the reference deck's 4.82e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v40_sky130_fd_sc_hd__nand2_1 | measured -0.0476, bound 0.02: worst state !A&!B: 6.94e-18 W against the reference deck's 7.29e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v40_sky130_fd_sc_hd__nor2_1 | measured -0.2500, bound 0.02: worst state A&B: 2.08e-18 W against the reference deck's 2.78e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v40_sky130_fd_sc_hd__o21ai_2 | measured 0.6412, bound 0.02: worst state A1&A2&B1: 5.59e-17 W against the reference deck's 3.41e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v60_sky130_fd_sc_hd__inv_2 | measured -0.2857, bound 0.02: worst state A: 2.6e-18 W against the reference deck's 3.64e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v60_sky130_fd_sc_hd__nor2_1 | measured 0.4167, bound 0.02: worst state !A&B: 4.42e-18 W against the reference deck's 3.12e-18 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v80_sky130_fd_sc_hd__inv_2 | measured -0.4444, bound 0.02: worst state A: 1.04e-17 W against the reference deck's 1.87e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v80_sky130_fd_sc_hd__nand2_1 | measured 0.0484, bound 0.02: worst state !A&!B: 2.26e-17 W against the reference deck's 2.15e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_0v80_sky130_fd_sc_hd__nor2_1 | measured 0.2051, bound 0.02: worst state A&!B: 1.63e-17 W against the reference deck's 1.35e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_1v20_sky130_fd_sc_hd__nand2_1 | measured -0.0370, bound 0.02: worst state !A&!B: 2.71e-17 W against the reference deck's 2.81e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_1v20_sky130_fd_sc_hd__nor2_1 | measured 0.8750, bound 0.02: worst state A&!B: 6.24e-17 W against the reference deck's 3.33e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_1v80_sky130_fd_sc_hd__a22oi_1 | measured 0.1622, bound 0.02: worst state !A1&!A2&!B1&!B2: 2.01e-16 W against the reference deck's 1.73e-16 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_1v80_sky130_fd_sc_hd__clkinv_8 | measured -0.0372, bound 0.02: worst state !A: 1.05e-15 W against the reference deck's 1.09e-15 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_1v80_sky130_fd_sc_hd__mux2i_1 | measured -0.0897, bound 0.02: worst state !A0&A1&!S: 1.62e-15 W against the reference deck's 1.78e-15 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_1v80_sky130_fd_sc_hd__nand2_1 | measured -0.1429, bound 0.02: worst state !A&!B: 9.37e-18 W against the reference deck's 1.09e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_1v80_sky130_fd_sc_hd__nor2_1 | measured -0.0352, bound 0.02: worst state !A&!B: 9.85e-16 W against the reference deck's 1.02e-15 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | leakage_tt_n40C_1v80_sky130_fd_sc_hd__o21ai_2 | measured -0.1087, bound 0.02: worst state !A1&!A2&!B1: 6.4e-17 W against the reference deck's 7.18e-17 W; at -40 C the states draw 1e-18 to 1e-16 W, where the two decks' operating points differ by ngspice's resolution of the source current (the same difference at abstol 1e-18, 1e-21 and 1e-24) |
| figure | ring.tt_125C_0v80.sky130_fd_sc_hd__inv_2.s3.sta_period | measured 0.1046, bound 0.1: OpenSTA's period on our Liberty is 2.505 ns against the closed ring's 2.797 ns; the same opened path simulated by ngspice (write_path_spice) gives 2.698 ns: 3.5 % is the closed ring against its opened path, 7.7 % OpenSTA on our Liberty against that path in ngspice, where each arc alone is within the direct gate; not resolved further |
| figure | ring.tt_125C_0v80.sky130_fd_sc_hd__nand2_1.s3.sta_period | measured 0.1025, bound 0.1: OpenSTA's period on our Liberty is 4.331 ns against the closed ring's 4.826 ns; the same opened path simulated by ngspice (write_path_spice) gives 4.664 ns: 3.4 % is the closed ring against its opened path, 7.7 % OpenSTA on our Liberty against that path in ngspice, where each arc alone is within the direct gate; not resolved further |
| figure | ring.tt_n40C_0v40.sky130_fd_sc_hd__nor2_1.s3.vtc_nmh | measured 0.2296, bound 0.005: NMH of the VTC: the DC sweep and the direct DC run differ by 0.23 V at tt_n40C_0v40: below 0 C and 1 V nor2_1's operating points converge only through ngspice's transient fallback (its leakage states need gmin up to 1e-17 S there), so the two sweeps follow different solutions |
| figure | ring.tt_n40C_0v40.sky130_fd_sc_hd__nor2_1.s3.vtc_nml | measured 0.0115, bound 0.005: NML of the VTC: the DC sweep and the direct DC run differ by 0.0115 V at tt_n40C_0v40: below 0 C and 1 V nor2_1's operating points converge only through ngspice's transient fallback (its leakage states need gmin up to 1e-17 S there), so the two sweeps follow different solutions |
| figure | ring.tt_n40C_0v40.sky130_fd_sc_hd__nor2_1.s3.vtc_vih | measured 0.2299, bound 0.005: VIH of the VTC: the DC sweep and the direct DC run differ by 0.23 V at tt_n40C_0v40: below 0 C and 1 V nor2_1's operating points converge only through ngspice's transient fallback (its leakage states need gmin up to 1e-17 S there), so the two sweeps follow different solutions |
| figure | ring.tt_n40C_0v40.sky130_fd_sc_hd__nor2_1.s3.vtc_vol | measured 0.0118, bound 0.005: VOL of the VTC: the DC sweep and the direct DC run differ by 0.0118 V at tt_n40C_0v40: below 0 C and 1 V nor2_1's operating points converge only through ngspice's transient fallback (its leakage states need gmin up to 1e-17 S there), so the two sweeps follow different solutions |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&!B2/cell_fall | measured 0.2219, bound 0.1: median +22.2% against the shipped table; the same class is +0.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.21 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&!B2/cell_rise | measured 0.1438, bound 0.1: median +14.4% against the shipped table; the same class is -16.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.37 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&!B2/rise_transition | measured 0.1069, bound 0.1: median +10.7% against the shipped table; the same class is -20.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.40 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/cell_fall | measured 0.1824, bound 0.1: median +18.2% against the shipped table; the same class is -0.9% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.19 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/cell_rise | measured 0.1716, bound 0.1: median +17.2% against the shipped table; the same class is -14.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.37 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/rise_transition | measured 0.1573, bound 0.1: median +15.7% against the shipped table; the same class is -18.1% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.41 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B1\|!A1&!A2&B2/cell_fall | measured 0.1264, bound 0.1: median +12.6% against the shipped table; the same class is +0.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.12 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B1\|!A1&!A2&B2/cell_rise | measured 0.1056, bound 0.1: median +10.6% against the shipped table; the same class is -20.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.38 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B1\|!A1&!A2&B2/rise_transition | measured 0.1152, bound 0.1: median +11.5% against the shipped table; the same class is -22.8% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.45 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B2\|!A1&!A2&B1/cell_rise | measured 0.1238, bound 0.1: median +12.4% against the shipped table; the same class is -19.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.40 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__a22oi_1/B2\|!A1&!A2&B1/rise_transition | measured 0.1359, bound 0.1: median +13.6% against the shipped table; the same class is -21.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.45 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__buf_2/A/cell_fall | measured 0.1633, bound 0.1: median +16.3% against the shipped table; the same class is +8.8% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.07 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__buf_2/A/cell_rise | measured 0.2314, bound 0.1: median +23.1% against the shipped table; the same class is +0.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.22 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__buf_2/A/rise_transition | measured 0.3152, bound 0.1: median +31.5% against the shipped table; the same class is +9.9% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.20 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__clkinv_8/A/fall_transition | measured -0.1279, bound 0.1: median -12.8% against the shipped table; the same class is -8.3% at tt_025C_1v80, so the models' ff/tt ratio of fall_transition is 0.95 of the shipped file's: the models speed up more from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__inv_2/A/cell_rise | measured 0.1924, bound 0.1: median +19.2% against the shipped table; the same class is +15.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.04 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__inv_2/A/rise_transition | measured 0.3625, bound 0.1: median +36.3% against the shipped table; the same class is +17.0% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.16 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/cell_fall | measured 0.2315, bound 0.1: median +23.2% against the shipped table; the same class is -4.2% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.29 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/cell_rise | measured 0.1796, bound 0.1: median +18.0% against the shipped table; the same class is -4.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.24 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/rise_transition | measured 0.2524, bound 0.1: median +25.2% against the shipped table; the same class is +16.0% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/cell_fall | measured 0.2471, bound 0.1: median +24.7% against the shipped table; the same class is -4.8% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.31 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/cell_rise | measured 0.1671, bound 0.1: median +16.7% against the shipped table; the same class is -10.1% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.30 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/rise_transition | measured 0.2325, bound 0.1: median +23.2% against the shipped table; the same class is +24.9% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 0.99 of the shipped file's: the models speed up more from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S\|!A0&A1/cell_rise | measured 0.2036, bound 0.1: median +20.4% against the shipped table; the same class is +8.1% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.11 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S\|!A0&A1/rise_transition | measured 0.2490, bound 0.1: median +24.9% against the shipped table; the same class is +8.5% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.15 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/cell_fall | measured 0.1603, bound 0.1: median +16.0% against the shipped table; the same class is +7.8% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/cell_rise | measured 0.2004, bound 0.1: median +20.0% against the shipped table; the same class is +0.2% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.20 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/rise_transition | measured 0.2323, bound 0.1: median +23.2% against the shipped table; the same class is +5.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.17 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/A/cell_fall | measured 0.1718, bound 0.1: median +17.2% against the shipped table; the same class is +5.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.11 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/A/cell_rise | measured 0.2608, bound 0.1: median +26.1% against the shipped table; the same class is +18.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.07 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/A/fall_transition | measured 0.1123, bound 0.1: median +11.2% against the shipped table; the same class is +7.0% at tt_025C_1v80, so the models' ff/tt ratio of fall_transition is 1.04 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/A/rise_transition | measured 0.4430, bound 0.1: median +44.3% against the shipped table; the same class is +19.4% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.21 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/B/cell_fall | measured 0.1371, bound 0.1: median +13.7% against the shipped table; the same class is +3.8% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.10 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/B/cell_rise | measured 0.2822, bound 0.1: median +28.2% against the shipped table; the same class is +17.6% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.09 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/B/fall_transition | measured 0.1011, bound 0.1: median +10.1% against the shipped table; the same class is +6.6% at tt_025C_1v80, so the models' ff/tt ratio of fall_transition is 1.03 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition | measured 0.4561, bound 0.1: median +45.6% against the shipped table; the same class is +20.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.21 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise | measured 0.3202, bound 0.1: median +32.0% against the shipped table; the same class is +20.5% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.10 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition | measured 0.4624, bound 0.1: median +46.2% against the shipped table; the same class is +24.5% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.17 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/B/cell_fall | measured 0.1157, bound 0.1: median +11.6% against the shipped table; the same class is -0.4% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.12 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise | measured 0.3259, bound 0.1: median +32.6% against the shipped table; the same class is +23.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition | measured 0.4642, bound 0.1: median +46.4% against the shipped table; the same class is +24.4% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.18 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A1/cell_fall | measured 0.1117, bound 0.1: median +11.2% against the shipped table; the same class is +3.2% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A1/cell_rise | measured 0.1540, bound 0.1: median +15.4% against the shipped table; the same class is +2.9% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.12 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A1/rise_transition | measured 0.1791, bound 0.1: median +17.9% against the shipped table; the same class is +2.3% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.15 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A2/cell_fall | measured 0.1502, bound 0.1: median +15.0% against the shipped table; the same class is +3.2% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.11 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A2/cell_rise | measured 0.1531, bound 0.1: median +15.3% against the shipped table; the same class is +3.0% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.12 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/A2/rise_transition | measured 0.1802, bound 0.1: median +18.0% against the shipped table; the same class is +2.5% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.15 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/B1\|A1&A2/cell_fall | measured 0.1154, bound 0.1: median +11.5% against the shipped table; the same class is -25.4% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.50 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__o21ai_2/B1\|A1&A2/rise_transition | measured 0.1747, bound 0.1: median +17.5% against the shipped table; the same class is -14.4% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.37 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A\|!B/cell_rise | measured 0.1409, bound 0.1: median +14.1% against the shipped table; the same class is +0.5% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.14 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A\|!B/rise_transition | measured 0.2149, bound 0.1: median +21.5% against the shipped table; the same class is +3.3% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.18 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A\|B/cell_rise | measured 0.1988, bound 0.1: median +19.9% against the shipped table; the same class is +1.9% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.18 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A\|B/fall_transition | measured 0.1089, bound 0.1: median +10.9% against the shipped table; the same class is +3.1% at tt_025C_1v80, so the models' ff/tt ratio of fall_transition is 1.08 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/A\|B/rise_transition | measured 0.1797, bound 0.1: median +18.0% against the shipped table; the same class is -0.6% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.19 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B\|!A/cell_fall | measured 0.1038, bound 0.1: median +10.4% against the shipped table; the same class is +0.4% at tt_025C_1v80, so the models' ff/tt ratio of cell_fall is 1.10 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B\|!A/cell_rise | measured 0.1571, bound 0.1: median +15.7% against the shipped table; the same class is +2.3% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.13 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B\|!A/rise_transition | measured 0.2149, bound 0.1: median +21.5% against the shipped table; the same class is +3.1% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.18 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B\|A/cell_rise | measured 0.2112, bound 0.1: median +21.1% against the shipped table; the same class is +1.7% at tt_025C_1v80, so the models' ff/tt ratio of cell_rise is 1.19 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/extracted/sky130_fd_sc_hd__xnor2_1/B\|A/rise_transition | measured 0.1811, bound 0.1: median +18.1% against the shipped table; the same class is -0.4% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.19 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/schematic/sky130_fd_sc_hd__buf_2/A/rise_transition | measured 0.2696, bound 0.25: median +27.0% against the shipped table; the same class is +3.7% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.22 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ff_n40C_1v95/schematic/sky130_fd_sc_hd__nand2_1/B/rise_transition | measured 0.2561, bound 0.25: median +25.6% against the shipped table; the same class is +3.9% at tt_025C_1v80, so the models' ff/tt ratio of rise_transition is 1.21 of the shipped file's: the models speed up less from tt to ff than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A1\|A2&B1&!B2/cell_fall | measured -0.2644, bound 0.1: median -26.4% against the shipped table; the same class is -5.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A1\|A2&B1&!B2/fall_transition | measured -0.1573, bound 0.1: median -15.7% against the shipped table; the same class is +7.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/cell_fall | measured -0.2372, bound 0.1: median -23.7% against the shipped table; the same class is -0.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/cell_rise | measured -0.2282, bound 0.1: median -22.8% against the shipped table; the same class is -14.6% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.90 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/fall_transition | measured -0.2336, bound 0.1: median -23.4% against the shipped table; the same class is +0.4% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.76 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/rise_transition | measured -0.2635, bound 0.1: median -26.3% against the shipped table; the same class is -18.1% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.90 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/B1\|A1&!A2&B2/cell_fall | measured -0.2265, bound 0.1: median -22.6% against the shipped table; the same class is +1.6% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.76 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/B1\|A1&!A2&B2/fall_transition | measured -0.1801, bound 0.1: median -18.0% against the shipped table; the same class is +3.6% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/B2\|A1&!A2&B1/cell_fall | measured -0.2341, bound 0.1: median -23.4% against the shipped table; the same class is -0.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__a22oi_1/B2\|A1&!A2&B1/fall_transition | measured -0.1967, bound 0.1: median -19.7% against the shipped table; the same class is +2.5% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__buf_2/A/fall_transition | measured -0.1259, bound 0.1: median -12.6% against the shipped table; the same class is +4.3% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.84 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__clkinv_8/A/cell_fall | measured -0.1509, bound 0.1: median -15.1% against the shipped table; the same class is -8.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.92 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__clkinv_8/A/cell_rise | measured -0.1308, bound 0.1: median -13.1% against the shipped table; the same class is -9.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.96 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__clkinv_8/A/rise_transition | measured -0.1561, bound 0.1: median -15.6% against the shipped table; the same class is -9.5% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.93 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__inv_2/A/cell_fall | measured -0.1874, bound 0.1: median -18.7% against the shipped table; the same class is -2.0% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.83 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/cell_fall | measured -0.2700, bound 0.1: median -27.0% against the shipped table; the same class is -4.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.76 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/fall_transition | measured -0.2487, bound 0.1: median -24.9% against the shipped table; the same class is -3.7% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/cell_fall | measured -0.2629, bound 0.1: median -26.3% against the shipped table; the same class is -4.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/cell_rise | measured -0.1501, bound 0.1: median -15.0% against the shipped table; the same class is -10.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.95 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/fall_transition | measured -0.2560, bound 0.1: median -25.6% against the shipped table; the same class is -6.2% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S\|!A0&A1/cell_fall | measured -0.2734, bound 0.1: median -27.3% against the shipped table; the same class is -6.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S\|!A0&A1/fall_transition | measured -0.2608, bound 0.1: median -26.1% against the shipped table; the same class is -6.3% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/cell_fall | measured -0.1140, bound 0.1: median -11.4% against the shipped table; the same class is +7.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/cell_rise | measured -0.1401, bound 0.1: median -14.0% against the shipped table; the same class is +0.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.86 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/fall_transition | measured -0.2629, bound 0.1: median -26.3% against the shipped table; the same class is -3.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nand2_1/A/cell_fall | measured -0.2177, bound 0.1: median -21.8% against the shipped table; the same class is +5.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.74 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nand2_1/A/fall_transition | measured -0.1802, bound 0.1: median -18.0% against the shipped table; the same class is +7.0% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nand2_1/B/cell_fall | measured -0.2194, bound 0.1: median -21.9% against the shipped table; the same class is +3.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.75 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nand2_1/B/fall_transition | measured -0.1802, bound 0.1: median -18.0% against the shipped table; the same class is +6.6% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nor2_1/A/cell_fall | measured -0.1874, bound 0.1: median -18.7% against the shipped table; the same class is -1.6% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.83 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nor2_1/A/fall_transition | measured -0.1506, bound 0.1: median -15.1% against the shipped table; the same class is -0.1% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.85 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nor2_1/B/cell_fall | measured -0.1812, bound 0.1: median -18.1% against the shipped table; the same class is -0.4% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__nor2_1/B/fall_transition | measured -0.1018, bound 0.1: median -10.2% against the shipped table; the same class is +0.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.89 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/A1/cell_fall | measured -0.1976, bound 0.1: median -19.8% against the shipped table; the same class is +3.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/A1/fall_transition | measured -0.2060, bound 0.1: median -20.6% against the shipped table; the same class is -0.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/A2/cell_fall | measured -0.1993, bound 0.1: median -19.9% against the shipped table; the same class is +3.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/A2/fall_transition | measured -0.1646, bound 0.1: median -16.5% against the shipped table; the same class is -2.1% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.85 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/B1\|A1&!A2/cell_fall | measured -0.2077, bound 0.1: median -20.8% against the shipped table; the same class is +2.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__o21ai_2/B1\|A1&!A2/fall_transition | measured -0.2021, bound 0.1: median -20.2% against the shipped table; the same class is +0.4% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A\|!B/cell_fall | measured -0.2207, bound 0.1: median -22.1% against the shipped table; the same class is -0.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A\|!B/fall_transition | measured -0.2167, bound 0.1: median -21.7% against the shipped table; the same class is -1.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A\|B/cell_fall | measured -0.1151, bound 0.1: median -11.5% against the shipped table; the same class is -0.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.89 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A\|B/cell_rise | measured -0.1041, bound 0.1: median -10.4% against the shipped table; the same class is +1.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.88 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/A\|B/fall_transition | measured -0.1767, bound 0.1: median -17.7% against the shipped table; the same class is +3.1% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/B\|!A/cell_fall | measured -0.2000, bound 0.1: median -20.0% against the shipped table; the same class is +0.4% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/B\|!A/fall_transition | measured -0.1661, bound 0.1: median -16.6% against the shipped table; the same class is +2.5% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/extracted/sky130_fd_sc_hd__xnor2_1/B\|A/fall_transition | measured -0.2044, bound 0.1: median -20.4% against the shipped table; the same class is -1.9% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&!B2/cell_fall | measured -0.3315, bound 0.25: median -33.1% against the shipped table; the same class is -13.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&!B2/cell_rise | measured -0.2848, bound 0.25: median -28.5% against the shipped table; the same class is -24.0% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.94 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&!B2/fall_transition | measured -0.2646, bound 0.25: median -26.5% against the shipped table; the same class is -13.2% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.85 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&!B2/rise_transition | measured -0.3408, bound 0.25: median -34.1% against the shipped table; the same class is -29.2% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.93 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/cell_fall | measured -0.3383, bound 0.25: median -33.8% against the shipped table; the same class is -14.9% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/cell_rise | measured -0.2693, bound 0.25: median -26.9% against the shipped table; the same class is -21.4% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.93 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/fall_transition | measured -0.2640, bound 0.25: median -26.4% against the shipped table; the same class is -13.5% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.85 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/rise_transition | measured -0.3257, bound 0.25: median -32.6% against the shipped table; the same class is -26.8% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.92 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/B1\|A1&!A2&B2/cell_fall | measured -0.3327, bound 0.25: median -33.3% against the shipped table; the same class is -14.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/B1\|A1&!A2&B2/fall_transition | measured -0.2681, bound 0.25: median -26.8% against the shipped table; the same class is -9.1% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/B2\|A1&!A2&B1/cell_fall | measured -0.3497, bound 0.25: median -35.0% against the shipped table; the same class is -16.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__a22oi_1/B2\|A1&!A2&B1/fall_transition | measured -0.2675, bound 0.25: median -26.7% against the shipped table; the same class is -10.6% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__clkinv_8/A/cell_rise | measured -0.2584, bound 0.25: median -25.8% against the shipped table; the same class is -17.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.89 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__clkinv_8/A/rise_transition | measured -0.2647, bound 0.25: median -26.5% against the shipped table; the same class is -18.8% at tt_025C_1v80, so the models' ss/tt ratio of rise_transition is 0.91 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/cell_fall | measured -0.3086, bound 0.25: median -30.9% against the shipped table; the same class is -10.5% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.77 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/fall_transition | measured -0.2817, bound 0.25: median -28.2% against the shipped table; the same class is -9.4% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/cell_fall | measured -0.3328, bound 0.25: median -33.3% against the shipped table; the same class is -14.6% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/fall_transition | measured -0.2906, bound 0.25: median -29.1% against the shipped table; the same class is -13.6% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S\|!A0&A1/cell_fall | measured -0.3455, bound 0.25: median -34.5% against the shipped table; the same class is -16.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S\|!A0&A1/fall_transition | measured -0.2962, bound 0.25: median -29.6% against the shipped table; the same class is -10.8% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/cell_fall | measured -0.2598, bound 0.25: median -26.0% against the shipped table; the same class is -8.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/cell_rise | measured -0.3456, bound 0.25: median -34.6% against the shipped table; the same class is -20.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.83 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/fall_transition | measured -0.3070, bound 0.25: median -30.7% against the shipped table; the same class is -14.5% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.81 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__nand2_1/A/cell_fall | measured -0.2665, bound 0.25: median -26.7% against the shipped table; the same class is -2.5% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.75 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__nand2_1/B/cell_fall | measured -0.2803, bound 0.25: median -28.0% against the shipped table; the same class is -4.4% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.75 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__nor2_1/A/cell_fall | measured -0.2587, bound 0.25: median -25.9% against the shipped table; the same class is -9.8% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__nor2_1/B/cell_fall | measured -0.2582, bound 0.25: median -25.8% against the shipped table; the same class is -9.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__o21ai_2/A1/cell_fall | measured -0.3075, bound 0.25: median -30.7% against the shipped table; the same class is -9.3% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.76 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__o21ai_2/A2/cell_fall | measured -0.2919, bound 0.25: median -29.2% against the shipped table; the same class is -8.7% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.78 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__o21ai_2/B1\|A1&!A2/cell_fall | measured -0.2522, bound 0.25: median -25.2% against the shipped table; the same class is -5.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.79 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/A\|!B/cell_fall | measured -0.3077, bound 0.25: median -30.8% against the shipped table; the same class is -13.2% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/A\|B/cell_rise | measured -0.3275, bound 0.25: median -32.8% against the shipped table; the same class is -19.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.83 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/A\|B/fall_transition | measured -0.2742, bound 0.25: median -27.4% against the shipped table; the same class is -11.8% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.82 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/B\|!A/cell_fall | measured -0.2906, bound 0.25: median -29.1% against the shipped table; the same class is -11.5% at tt_025C_1v80, so the models' ss/tt ratio of cell_fall is 0.80 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/B\|A/cell_rise | measured -0.3345, bound 0.25: median -33.4% against the shipped table; the same class is -21.1% at tt_025C_1v80, so the models' ss/tt ratio of cell_rise is 0.84 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | shipped_median_rel/ss_100C_1v60/schematic/sky130_fd_sc_hd__xnor2_1/B\|A/fall_transition | measured -0.2908, bound 0.25: median -29.1% against the shipped table; the same class is -16.0% at tt_025C_1v80, so the models' ss/tt ratio of fall_transition is 0.84 of the shipped file's: the models slow down less from tt to ss than the shipped tables do (the device models' corner spread as measured) |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1417, bound 0.05: 71 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.2 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__buf_2/slew_far | measured 0.1020, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__inv_2/slew_far | measured 0.0691, bound 0.05: 1 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 7.8 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.2976, bound 0.05: 32 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.6 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nand2_1/slew_drv | measured -0.0513, bound 0.05: 1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 4.2 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1110, bound 0.05: 9 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.8 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nor2_1/delay_far | measured -0.0545, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -5.5 % from ngspice with the same load, at ff_n40C_1v95 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within -0.1% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0532, bound 0.05: 1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 3.4 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.1367, bound 0.05: 11 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 5.5 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.0985, bound 0.05: 13 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.5 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__xnor2_1/slew_drv | measured -0.0574, bound 0.05: 1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.8 % |
| figure | ccs_ceff/ff_n40C_1v95/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.1452, bound 0.05: 26 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.6 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1237, bound 0.05: 62 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.1 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__buf_2/slew_far | measured 0.1423, bound 0.05: 6 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.8 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.0671, bound 0.05: 2 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.2 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__inv_2/delay_drv | measured -0.0573, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -5.7 % from ngspice with the same load, at ss_100C_1v60 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +0.0% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__inv_2/delay_far | measured -0.0605, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -6.0 % from ngspice with the same load, at ss_100C_1v60 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +0.0% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__inv_2/slew_drv | measured -0.0512, bound 0.05: 1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 5.7 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__inv_2/slew_far | measured 0.0887, bound 0.05: 2 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 6.0 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.2572, bound 0.05: 30 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.5 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.0970, bound 0.05: 11 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.7 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0519, bound 0.05: 1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 4.1 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.1139, bound 0.05: 12 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.9 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.1071, bound 0.05: 14 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 5.0 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__xnor2_1/slew_drv | measured -0.0502, bound 0.05: 1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.9 % |
| figure | ccs_ceff/ss_100C_1v60/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.1739, bound 0.05: 24 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1370, bound 0.05: 23 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__buf_2/slew_far | measured 0.0796, bound 0.05: 2 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.1299, bound 0.05: 4 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.8 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1555, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.1773, bound 0.05: 19 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.0 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.2164, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.4 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.1027, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.1843, bound 0.05: 15 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 % |
| figure | ccs_ceff/tt_125C_0v40/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.1101, bound 0.05: 12 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.6 % |
| figure | ccs_ceff/tt_125C_0v60/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1269, bound 0.05: 4 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.3 % |
| figure | ccs_ceff/tt_125C_0v60/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1351, bound 0.05: 6 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_125C_0v60/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.1562, bound 0.05: 7 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_125C_0v80/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1616, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 % |
| figure | ccs_ceff/tt_125C_0v80/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1211, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.4 % |
| figure | ccs_ceff/tt_125C_0v80/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.2696, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.1 % |
| figure | ccs_ceff/tt_125C_1v20/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1491, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.5 % |
| figure | ccs_ceff/tt_125C_1v20/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.1182, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.7 % |
| figure | ccs_ceff/tt_125C_1v20/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.2312, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.3 % |
| figure | ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1109, bound 0.05: 20 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 % |
| figure | ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__inv_2/slew_far | measured 0.0836, bound 0.05: 1 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.9 % |
| figure | ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.1153, bound 0.05: 13 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.9 % |
| figure | ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.0973, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 % |
| figure | ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.1511, bound 0.05: 6 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.6 % |
| figure | ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.1281, bound 0.05: 9 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.5 % |
| figure | ccs_ceff/tt_125C_1v80/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.1483, bound 0.05: 10 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/delay_far | measured -0.0802, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -8.0 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within -1.1% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.4123, bound 0.05: 48 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 8.0 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__buf_2/slew_far | measured 0.1996, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.5 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__clkinv_8/slew_far | measured 0.0751, bound 0.05: 3 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1688, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.2 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/delay_far | measured -0.0813, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -8.1 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +1.0% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/slew_drv | measured -0.0546, bound 0.05: 3 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.9 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.3283, bound 0.05: 24 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 8.1 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.2865, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.4 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/delay_far | measured -0.0833, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -8.3 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +1.6% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.2943, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 8.3 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/delay_far | measured -0.0579, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -5.8 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +5.2% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.3882, bound 0.05: 20 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 5.8 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/delay_far | measured -0.0828, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -8.3 % from ngspice with the same load, at tt_n40C_0v40 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +1.0% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/slew_drv | measured 0.1212, bound 0.05: 5 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.3 % |
| figure | ccs_ceff/tt_n40C_0v40/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.3166, bound 0.05: 16 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 8.3 % |
| figure | ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__inv_2/slew_drv | measured -0.0588, bound 0.05: 1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.2 % |
| figure | ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__inv_2/slew_far | measured 0.2453, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.4 % |
| figure | ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.3367, bound 0.05: 10 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.1 % |
| figure | ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1/delay_far | measured -0.0764, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -7.6 % from ngspice with the same load, at tt_n40C_0v60 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within -1.1% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3210, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 7.6 % |
| figure | ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__inv_2/slew_drv | measured -0.0781, bound 0.05: 2 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.2 % |
| figure | ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__inv_2/slew_far | measured 0.2445, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.5 % |
| figure | ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nand2_1/slew_drv | measured -0.0538, bound 0.05: 2 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 1.6 % |
| figure | ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.3368, bound 0.05: 11 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 3.3 % |
| figure | ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/delay_far | measured -0.0763, bound 0.05: OpenSTA's ccs_ceff delay with a pi load -7.6 % from ngspice with the same load, at tt_n40C_0v80 only (within the gate at the 25 C corners); the cell's vectors rebuild the lumped-load delay within +0.9% (ccs_vector_delay) and its NLDM tables pass the direct gate, so the miss is in ccs_ceff's effective-capacitance fit on these vectors at this corner; its cause is not measured further |
| figure | ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0589, bound 0.05: 2 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.0 % |
| figure | ccs_ceff/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3183, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 7.6 % |
| figure | ccs_ceff/tt_n40C_1v20/sky130_fd_sc_hd__inv_2/slew_far | measured 0.1815, bound 0.05: 5 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.3 % |
| figure | ccs_ceff/tt_n40C_1v20/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.2345, bound 0.05: 8 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.9 % |
| figure | ccs_ceff/tt_n40C_1v20/sky130_fd_sc_hd__nor2_1/slew_drv | measured -0.0562, bound 0.05: 1 of ? points: OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew (ccs_vector_slew passes); driver delays within 2.0 % |
| figure | ccs_ceff/tt_n40C_1v20/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.3201, bound 0.05: 9 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 4.5 % |
| figure | ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__a22oi_1/slew_far | measured 0.1454, bound 0.05: 28 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.1 % |
| figure | ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__mux2i_1/slew_far | measured 0.1598, bound 0.05: 18 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.1 % |
| figure | ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__nand2_1/slew_far | measured 0.0921, bound 0.05: 7 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 0.8 % |
| figure | ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__nor2_1/slew_far | measured 0.2141, bound 0.05: 7 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.6 % |
| figure | ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__o21ai_2/slew_far | measured 0.1437, bound 0.05: 7 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 2.2 % |
| figure | ccs_ceff/tt_n40C_1v80/sky130_fd_sc_hd__xnor2_1/slew_far | measured 0.1946, bound 0.05: 14 of ? points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays within 1.7 % |
| figure | ccs_vector_delay_tt_125C_0v40_sky130_fd_sc_hd__clkinv_8 | measured 0.0573, bound 0.05: the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load delay +5.7 % from the simulated one at tt_125C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it |
| figure | ccs_vector_delay_tt_n40C_0v40_sky130_fd_sc_hd__o21ai_2 | measured 0.0523, bound 0.05: the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load delay +5.2 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it |
| figure | ccs_vector_slew_tt_n40C_0v40_sky130_fd_sc_hd__a22oi_1 | measured -0.1028, bound 0.05: the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -10.3 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it |
| figure | ccs_vector_slew_tt_n40C_0v40_sky130_fd_sc_hd__mux2i_1 | measured -0.0797, bound 0.05: the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -8.0 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it |
| figure | ccs_vector_slew_tt_n40C_0v40_sky130_fd_sc_hd__nor2_1 | measured -0.1026, bound 0.05: the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -10.3 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it |
| figure | ccs_vector_slew_tt_n40C_0v40_sky130_fd_sc_hd__o21ai_2 | measured -0.1615, bound 0.05: the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -16.2 % from the simulated one at tt_n40C_0v40 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it |
| figure | ccs_vector_slew_tt_n40C_0v60_sky130_fd_sc_hd__nor2_1 | measured -0.1173, bound 0.05: the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -11.7 % from the simulated one at tt_n40C_0v60 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it |
| figure | ccs_vector_slew_tt_n40C_0v80_sky130_fd_sc_hd__nor2_1 | measured -0.1339, bound 0.05: the output_current vectors' rebuilt waveform (linear between the vector's points, the rule's 2 % of the supply) gives the lumped-load slew -13.4 % from the simulated one at tt_n40C_0v80 only, below 1 V where the output's slow tail is long; the vector rule is not refined for it |
| figure | direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__clkinv_8/A/cell_fall | measured -0.0803, bound 0.05: 8 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.1162050000..0.4537230000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__inv_2/A/cell_fall | measured -0.0659, bound 0.05: 8 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.0454949000..0.1405110000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__o21ai_2/A2/cell_fall | measured -0.0501, bound 0.05: 1 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.0265241000..0.0715828000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__o21ai_2/B1\|!A1&A2/cell_fall | measured -0.0510, bound 0.05: 1 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.0265241000..0.0715828000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ff_n40C_1v95/sky130_fd_sc_hd__o21ai_2/B1\|A1&A2/cell_fall | measured -0.0554, bound 0.05: 2 of 103 off-grid points over the gate, the worst at index_1[10..11]=1.2170000000..1.5000000000 index_2[7..8]=0.0265241000..0.0715828000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/A/cell_fall | measured -0.0656, bound 0.05: 5 of 103 off-grid points over the gate, the worst at index_1[10..11]=3.8590000000..5.0000000000 index_2[7..8]=0.1586180000..0.6694210000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/A/cell_rise | measured -0.0634, bound 0.05: 5 of 103 off-grid points over the gate, the worst at index_1[10..11]=3.8590000000..5.0000000000 index_2[7..8]=0.1586180000..0.6694210000 (input fall): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/A/fall_transition | measured 0.0586, bound 0.05: 4 of 103 off-grid points over the gate, the worst at index_1[9..10]=2.9790000000..3.8590000000 index_2[8..9]=0.6694210000..2.8251700000 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ss_100C_1v60/sky130_fd_sc_hd__clkinv_8/A/rise_transition | measured 0.0632, bound 0.05: 4 of 103 off-grid points over the gate, the worst at index_1[9..10]=2.9790000000..3.8590000000 index_2[8..9]=0.6694210000..2.8251700000 (input fall): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ss_100C_1v60/sky130_fd_sc_hd__inv_2/A/cell_fall | measured -0.0813, bound 0.05: 7 of 103 off-grid points over the gate, the worst at index_1[10..11]=3.8590000000..5.0000000000 index_2[0..1]=0.0005000000..0.0016743100 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/ss_100C_1v60/sky130_fd_sc_hd__nand2_1/B/rise_transition | measured 0.0522, bound 0.05: 1 of 103 off-grid points over the gate, the worst at index_1[2..3]=0.0793701000..0.2236070000 index_2[0..1]=0.0005000000..0.0014675600 (input fall): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/tt_125C_0v40/sky130_fd_sc_hd__clkinv_8/A/cell_rise | measured -0.1002, bound 0.05: 3 of 148 off-grid points over the gate, the worst at index_1[11..12]=2052.0000..3115.0000 index_2[0..1]=0.0005000000..0.0009677000 (input fall): between the table's index points; interpolation against the decks is not separated from other causes yet |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&!B2/cell_fall | measured -0.0684, bound 0.05: 2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&B2/cell_fall | measured -0.0736, bound 0.05: 2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1\|A2&!B1&B2/fall_transition | measured 0.1368, bound 0.05: 23 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1\|A2&B1&!B2/cell_fall | measured -0.0692, bound 0.05: 2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1\|A2&B1&!B2/fall_transition | measured 0.1355, bound 0.05: 24 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1\|default\|negative_unate/cell_fall | measured -0.0684, bound 0.05: 2 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A1\|default\|negative_unate/fall_transition | measured 0.1355, bound 0.05: 24 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&!B2/fall_transition | measured 0.1221, bound 0.05: 30 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[10..11]=0.0374603000..0.0576800000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A2\|A1&!B1&B2/fall_transition | measured 0.1219, bound 0.05: 30 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[10..11]=0.0374603000..0.0576800000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A2\|A1&B1&!B2/fall_transition | measured 0.1204, bound 0.05: 32 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/A2\|default\|negative_unate/fall_transition | measured 0.1204, bound 0.05: 32 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1\|!A1&!A2&B2/cell_fall | measured -0.1284, bound 0.05: 3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1\|!A1&!A2&B2/fall_transition | measured 0.1370, bound 0.05: 23 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1\|!A1&A2&B2/cell_fall | measured -0.1310, bound 0.05: 3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1\|!A1&A2&B2/fall_transition | measured 0.1370, bound 0.05: 23 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1\|A1&!A2&B2/cell_fall | measured -0.1172, bound 0.05: 3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1\|A1&!A2&B2/fall_transition | measured 0.1359, bound 0.05: 24 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1\|default\|negative_unate/cell_fall | measured -0.1172, bound 0.05: 3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007699000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B1\|default\|negative_unate/fall_transition | measured 0.1359, bound 0.05: 24 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B2\|!A1&!A2&B1/fall_transition | measured 0.1216, bound 0.05: 30 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[10..11]=0.0374603000..0.0576800000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B2\|!A1&A2&B1/fall_transition | measured 0.1216, bound 0.05: 30 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[10..11]=0.0374603000..0.0576800000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B2\|A1&!A2&B1/fall_transition | measured 0.1201, bound 0.05: 31 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__a22oi_1/B2\|default\|negative_unate/fall_transition | measured 0.1201, bound 0.05: 31 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0576800000..0.0888161000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__buf_2/A/fall_transition | measured 0.0603, bound 0.05: 6 of 148 off-grid points over the gate, the worst at index_1[7..8]=31850000..48350000 index_2[2..3]=0.0014646200..0.0025070000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__inv_2/A/cell_fall | measured -1.3146, bound 0.05: 14 of 148 off-grid points over the gate, the worst at index_1[9..10]=73390000..111400000 index_2[0..1]=0.0005000000..0.0008592000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0\|!A1&!S/cell_fall | measured -0.6751, bound 0.05: 7 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[1..2]=0.0007536000..0.0011357300 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0\|A1&!S/cell_fall | measured -2.9246, bound 0.05: 8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0011357300..0.0017120000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0\|A1&!S/fall_transition | measured 0.1074, bound 0.05: 11 of 148 off-grid points over the gate, the worst at index_1[3..4]=5994000.0..9100000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0\|default\|negative_unate/cell_fall | measured -0.6751, bound 0.05: 7 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[1..2]=0.0007536000..0.0011357300 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A0\|default\|negative_unate/fall_transition | measured 0.1074, bound 0.05: 11 of 148 off-grid points over the gate, the worst at index_1[3..4]=5994000.0..9100000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/cell_fall | measured -0.8036, bound 0.05: 6 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007536000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1\|!A0&S/fall_transition | measured 0.1072, bound 0.05: 11 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1\|A0&S/cell_fall | measured -49.7240, bound 0.05: 8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0011357300..0.0017120000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1\|A0&S/fall_transition | measured 0.1059, bound 0.05: 10 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1\|default\|negative_unate/cell_fall | measured -0.8036, bound 0.05: 6 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007536000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/A1\|default\|negative_unate/fall_transition | measured 0.1059, bound 0.05: 10 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S\|!A0&A1/cell_fall | measured -0.0544, bound 0.05: 1 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007536000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S\|!A0&A1/fall_transition | measured 0.1216, bound 0.05: 15 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[9..10]=0.0200600000..0.0302337000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S\|A0&!A1/fall_transition | measured 0.0737, bound 0.05: 21 of 148 off-grid points over the gate, the worst at index_1[8..9]=48350000..73390000 index_2[11..12]=0.0455700000..0.0686745000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S\|default\|negative_unate/cell_fall | measured -0.0544, bound 0.05: 1 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007536000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S\|default\|negative_unate/fall_transition | measured 0.0709, bound 0.05: 5 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__mux2i_1/S\|default\|positive_unate/fall_transition | measured 0.0709, bound 0.05: 5 of 148 off-grid points over the gate, the worst at index_1[2..3]=3948000.0..5994000.0 index_2[11..12]=0.0455700000..0.0686745000 (input fall): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nand2_1/A/cell_fall | measured -0.5764, bound 0.05: 8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0013165500..0.0021360000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nand2_1/B/cell_fall | measured -0.1070, bound 0.05: 3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0008113000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/A/cell_fall | measured -0.4007, bound 0.05: 8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0011792800..0.0018110000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/A/fall_transition | measured -0.1305, bound 0.05: 3 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[10..11]=0.0364924000..0.0560400000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/B/cell_fall | measured -0.7581, bound 0.05: 8 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[2..3]=0.0011792800..0.0018110000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__nor2_1/B/fall_transition | measured 0.2628, bound 0.05: 16 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[11..12]=0.0560400000..0.0860695000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/A1/cell_fall | measured -0.0756, bound 0.05: 3 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007993000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/A2/cell_fall | measured -0.1513, bound 0.05: 9 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[0..1]=0.0005000000..0.0007993000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/A2/fall_transition | measured 0.3767, bound 0.05: 31 of 148 off-grid points over the gate, the worst at index_1[1..2]=2601000.0..3948000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1\|!A1&A2/cell_fall | measured -0.5308, bound 0.05: 19 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[4..5]=0.0032645900..0.0052180000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1\|!A1&A2/fall_transition | measured 0.3318, bound 0.05: 29 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1\|A1&!A2/cell_fall | measured -0.8709, bound 0.05: 17 of 148 off-grid points over the gate, the worst at index_1[10..11]=111400000..169200000 index_2[0..1]=0.0005000000..0.0007993000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1\|A1&!A2/fall_transition | measured 0.3328, bound 0.05: 29 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1\|A1&A2/cell_fall | measured -0.5419, bound 0.05: 23 of 148 off-grid points over the gate, the worst at index_1[11..12]=169200000..256900000 index_2[4..5]=0.0032645900..0.0052180000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1\|A1&A2/fall_transition | measured 0.4540, bound 0.05: 30 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1\|default\|negative_unate/cell_fall | measured -0.8709, bound 0.05: 17 of 148 off-grid points over the gate, the worst at index_1[10..11]=111400000..169200000 index_2[0..1]=0.0005000000..0.0007993000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v40/sky130_fd_sc_hd__o21ai_2/B1\|default\|negative_unate/fall_transition | measured 0.3328, bound 0.05: 29 of 148 off-grid points over the gate, the worst at index_1[0..1]=1713000.0..2601000.0 index_2[9..10]=0.0340700000..0.0544649000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1/A/fall_transition | measured -0.0721, bound 0.05: 5 of 148 off-grid points over the gate, the worst at index_1[0..1]=1796.0000..2727.0000 index_2[9..10]=0.0237600000..0.0364924000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v60/sky130_fd_sc_hd__nor2_1/B/fall_transition | measured 0.2265, bound 0.05: 23 of 148 off-grid points over the gate, the worst at index_1[1..2]=2727.0000..4140.0000 index_2[10..11]=0.0364924000..0.0560400000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/A/fall_transition | measured -0.0807, bound 0.05: 4 of 148 off-grid points over the gate, the worst at index_1[0..1]=19.860000..30.150000 index_2[9..10]=0.0237600000..0.0364924000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_0v80/sky130_fd_sc_hd__nor2_1/B/fall_transition | measured 0.2337, bound 0.05: 23 of 148 off-grid points over the gate, the worst at index_1[0..1]=19.860000..30.150000 index_2[9..10]=0.0237600000..0.0364924000 (input rise): at -40 C below 1 V ngspice finds no operating point for these cells (their leakage states converge only at larger gmin) and both the characterisation and the independent deck start each transient from its transient fallback; on falling outputs the two disagree far beyond any interpolation (up to -4972 % on mux2i_1 at 0.40 V), so which deck holds is not resolved and these tables are not to be trusted |
| figure | direct_worst/tt_n40C_1v80/sky130_fd_sc_hd__inv_2/A/cell_fall | measured -0.0620, bound 0.05: 1 of 148 off-grid points over the gate, the worst at index_1[11..12]=1.0180000000..1.5450000000 index_2[3..4]=0.0025370000..0.0043595800 (input rise): between the table's index points; interpolation against the decks is not separated from other causes yet |
| library | tt_n40C_1v80 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_1v80.lib): clkinv_8 a22oi_1 o21ai_2 mux2i_1 buf_2 |
| library | tt_n40C_1v20 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_1v20.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_n40C_0v80 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_0v80.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_n40C_0v60 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_0v60.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_n40C_0v40 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_n40C_0v40.lib): clkinv_8 a22oi_1 o21ai_2 mux2i_1 buf_2 |
| library | tt_125C_1v80 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_1v80.lib): clkinv_8 a22oi_1 o21ai_2 mux2i_1 buf_2 |
| library | tt_125C_1v20 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_1v20.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_125C_0v80 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_0v80.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_125C_0v60 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_0v60.lib): inv_2 clkinv_8 nand2_1 nor2_1 a22oi_1 o21ai_2 mux2i_1 xnor2_1 buf_2 |
| library | tt_125C_0v40 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__tt_125C_0v40.lib): clkinv_8 a22oi_1 o21ai_2 mux2i_1 buf_2 |
| library | ss_100C_1v60 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__ss_100C_1v60.lib): clkinv_8 a22oi_1 o21ai_2 mux2i_1 buf_2 |
| library | ff_n40C_1v95 | not in a committed sample (samples/uscurve_sky130_fd_sc_hd__ff_n40C_1v95.lib): clkinv_8 a22oi_1 o21ai_2 mux2i_1 buf_2 |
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
| fault | ccs_sign_flip | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: entry output_current_rise, what one vector negated) |
| fault | receiver_cap_swap | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: entry receiver_capacitance1_rise receiver_capacitance2_rise, where pin where they differ beyond tolerance) |
| fault | merge_drops_when | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: cell sky130_fd_sc_hd__a22oi_1) |
| fault | scale_ratio_inverted | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: command scale) |
| fault | nor2_nmos_l_double | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: cell sky130_fd_sc_hd__nor2_1, caught_by nor_ring_period) |
| fault | rise_fall_swap | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: entry cell_rise cell_fall, where arc where they differ beyond tolerance) |
| fault | unit_x1000 | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: entry capacitive_load_unit) |
| fault | timing_sense_wrong | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: entry timing_sense) |
| fault | transistor_l_double | no test catches it: no recorded figure of it failing on a value outside the tolerance (spec: cell sky130_fd_sc_hd__inv_2) |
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
| nand2_1 | B | +17.6%* w | -2.3% | +3.8%* | -3.0% | +20.7%* u | +3.0% | +6.6%* | +1.9% | 49 / 103 |
| nor2_1 | A | +20.5%* u | -1.2% | -1.6%* | -2.8% | +24.5%* u | +1.7% | -0.1%* | +2.8% | 49 / 103 |
| nor2_1 | B | +23.0%* u | -1.8% | -0.4%* | -3.2% | +24.4%* u | +2.5% | +0.9%* | +2.8% | 49 / 103 |
| a22oi_1 | A1 (A2&!B1&!B2) | (-16.7%) | -1.3% | (+0.6%) | -2.3% | (-20.7%) | +1.3% | (+1.2%) | +3.2% | 49 / 103 |
| a22oi_1 | A1 (A2&!B1&B2) | +0.7%* | -1.0% | -6.4%* | -2.4% | -3.2%* | +1.1% | -0.5%* | +2.9% | 49 / 103 |
| a22oi_1 | A1 (A2&B1&!B2) | (+5.0%) | -0.9% | (-5.9%) | -2.4% | (+4.3%) | +1.0% | (+7.9%) | +2.4% | 49 / 103 |
| a22oi_1 | A1 dflt- | (+5.0%) | -0.9% | (+0.6%) | -2.3% | (+4.3%) | +1.0% | (+1.2%) | +2.4% | 49 / 103 |
| a22oi_1 | A2 (A1&!B1&!B2) | (-14.6%) | -1.2% | (-0.9%) | -1.9% | (-18.1%) | +1.2% | (+0.4%) | +1.9% | 49 / 103 |
| a22oi_1 | A2 (A1&!B1&B2) | +3.1%* | -0.9% | -7.5%* | -2.1% | +0.2%* | +1.0% | -1.3%* | +2.0% | 49 / 103 |
| a22oi_1 | A2 (A1&B1&!B2) | (+7.7%) | -0.8% | (-7.0%) | -2.1% | (+7.7%) | +0.9% | (+7.1%) | +1.7% | 49 / 103 |
| a22oi_1 | A2 dflt- | (+7.7%) | -0.8% | (-0.9%) | -1.9% | (+7.7%) | +0.9% | (+0.4%) | +1.7% | 49 / 103 |
| a22oi_1 | B1 (!A1&!A2&B2) | (-20.0%) | -1.8% | (+0.6%) | -2.6% | (-22.8%) | +2.5% | (-6.2%) | +2.6% | 49 / 103 |
| a22oi_1 | B1 (!A1&A2&B2) | +0.5%* | -1.6% | +0.8%* | -2.6% | -1.4%* | +1.9% | -6.4%* | +2.6% | 49 / 103 |
| a22oi_1 | B1 (A1&!A2&B2) | (+7.5%) | -1.4% | (+1.6%) | -2.6% | (+6.1%) | +1.5% | (+3.6%) | +2.3% | 49 / 103 |
| a22oi_1 | B1 dflt- | (+7.5%) | -1.4% | (+1.6%) | -2.6% | (+6.1%) | +1.5% | (+3.6%) | +2.3% | 49 / 103 |
| a22oi_1 | B2 (!A1&!A2&B1) | (-19.7%) | -1.6% | (-1.3%) | -2.4% | (-21.7%) | +1.8% | (-6.6%) | +2.0% | 49 / 103 |
| a22oi_1 | B2 (!A1&A2&B1) | +1.2%* | -1.4% | -0.9%* | -2.4% | +0.3%* | +1.5% | -6.6%* | +2.0% | 49 / 103 |
| a22oi_1 | B2 (A1&!A2&B1) | (+7.8%) | -1.2% | (-0.2%) | -2.4% | (+7.6%) | +1.4% | (+2.5%) | +1.9% | 49 / 103 |
| a22oi_1 | B2 dflt- | (+7.8%) | -1.2% | (-0.2%) | -2.4% | (+7.6%) | +1.4% | (+2.5%) | +1.9% | 49 / 103 |
| o21ai_2 | A1 | +2.9%* | -1.2% | +3.2%* | -2.7% | +2.3%* | +1.2% | -0.9%* | +2.2% | 49 / 103 |
| o21ai_2 | A2 | +3.0%* | -1.8% | +3.2%* | -3.2% | +2.5%* | +1.9% | -2.1%* | +2.2% | 49 / 103 |
| o21ai_2 | B1 (!A1&A2) | (+1.0%) | -2.3% | (-14.0%) | -3.6% | (-14.4%) | +2.9% | (-2.0%) | +2.7% | 49 / 103 |
| o21ai_2 | B1 (A1&!A2) | +1.1%* | -2.3% | +2.7%* | -3.0% | +2.2%* | +3.2% | +0.4%* | +2.8% | 49 / 103 |
| o21ai_2 | B1 (A1&A2) | (+0.8%) | -2.3% | (-25.4%) | -3.7% | (-14.4%) | +2.8% | (-22.0%) | +2.7% | 49 / 103 |
| o21ai_2 | B1 dflt- | (+1.1%) | -2.3% | (+2.7%) | -3.0% | (+2.2%) | +3.2% | (+0.4%) | +2.8% | 49 / 103 |
| mux2i_1 | A0 (!A1&!S) | -4.7%* | -1.7% | -4.2%* | -2.6% | +16.0%* u | +1.6% | -3.7%* | +3.0% | 49 / 103 |
| mux2i_1 | A0 (A1&!S) | (+8.2%) | -1.4% | (-16.2%) | -2.7% | (+8.5%) | +1.5% | (+10.7%) | +2.1% | 49 / 103 |
| mux2i_1 | A0 dflt- | (+8.2%) | -1.4% | (-4.2%) | -2.6% | (+8.5%) | +1.6% | (-3.7%) | +2.1% | 49 / 103 |
| mux2i_1 | A1 (!A0&S) | (-10.1%) | -1.7% | (-4.8%) | -2.5% | (+24.9%) | +1.5% | (-6.2%) | +3.0% | 49 / 103 |
| mux2i_1 | A1 (A0&S) | +4.1%* | -1.4% | -19.8%* u | -2.7% | +4.3%* | +1.5% | +3.2%* | +2.2% | 49 / 103 |
| mux2i_1 | A1 dflt- | (+4.1%) | -1.4% | (-4.8%) | -2.5% | (+4.3%) | +1.5% | (-6.2%) | +2.2% | 49 / 103 |
| mux2i_1 | S (!A0&A1) | +8.1%* | -0.9% | -6.1%* | -2.1% | +8.5%* | +0.9% | -6.3%* | +2.2% | 49 / 103 |
| mux2i_1 | S (A0&!A1) | +0.2%* | -0.8% | +7.8%* | -0.4% | +5.7%* | -0.1% | -3.9%* | +0.5% | 49 / 103 |
| mux2i_1 | S dflt- | (+8.1%) | -0.9% | (-6.1%) | -2.1% | (+8.5%) | +0.9% | (-6.3%) | +2.2% | 49 / 103 |
| mux2i_1 | S dflt+ | (+0.2%) | -0.8% | (+7.8%) | -0.4% | (+5.7%) | +0.9% | (-3.9%) | +2.2% | 49 / 103 |
| xnor2_1 | A (!B) | +0.5%* | -1.0% | -0.9%* | -2.1% | +3.3%* | +0.9% | -1.9%* | +2.0% | 49 / 103 |
| xnor2_1 | A (B) | +1.9%* | -0.7% | -0.1%* | -0.5% | -0.6%* | +0.6% | +3.1%* | +0.9% | 49 / 103 |
| xnor2_1 | A dflt- | (+0.5%) | -1.0% | (-0.9%) | -2.1% | (+3.3%) | +0.9% | (-1.9%) | +2.0% | 49 / 103 |
| xnor2_1 | A dflt+ | (+1.9%) | -0.7% | (-0.1%) | -0.5% | (-0.6%) | +0.9% | (+3.1%) | +2.0% | 49 / 103 |
| xnor2_1 | B (!A) | +2.3%* | -1.4% | +0.4%* | -2.4% | +3.1%* | +1.5% | +2.5%* | +2.3% | 49 / 103 |
| xnor2_1 | B (A) | +1.7%* | -0.7% | -0.2%* | -0.5% | -0.4%* | +1.0% | -1.9%* | +0.9% | 49 / 103 |
| xnor2_1 | B dflt- | (+2.3%) | -1.4% | (+0.4%) | -2.4% | (+3.1%) | +1.5% | (+2.5%) | +1.4% | 49 / 103 |
| xnor2_1 | B dflt+ | (+1.7%) | -0.7% | (-0.2%) | -0.5% | (-0.4%) | +1.5% | (-1.9%) | +1.4% | 49 / 103 |
| buf_2 | A | +0.6%* | -0.8% | +8.8%* | -0.7% | +9.9%* | +1.3% | +4.3%* | +1.7% | 49 / 103 |

## tt_025C_1v80: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.99% | -0.04% / +0.02% | -4.39% / -4.82% | -4.18% / +7.21% u | +0.03% | +0.01% | 0.69 (0.682..0.738) | 64714 |
| clkinv_8 | -0.58% | -0.06% / +0.02% | -3.24% / -3.41% | -2.54% / +5.38% | +0.05% | -0.01% | 2.39 (0.101..3.44) | 64864 |
| nand2_1 | -0.54% | -0.09% / +0.02% | -3.08% / -3.55% | -4.13% / +10.95% u | +0.03% | +0.15% | 0.68 (0.584..0.733) | 65667 |
| nor2_1 | +0.86% | -0.04% / +0.02% | -2.74% / -4.06% | -4.73% / +13.97% u | +0.03% | +0.02% | 0.74 (0.0453..8.9) | 66624 |
| a22oi_1 | -1.40% | +0.09% / +0.05% | -2.57% / -3.24% | -3.10% / +13.53% u | +0.17% | +0.21% | 0.68 (0.0541..10.7) | 65341 |
| o21ai_2 | -0.92% | -0.07% / +0.03% | -3.39% / -3.79% | -3.64% / +12.04% u | +0.03% | +0.03% | 0.50 (0.42..3.35) | 65356 |
| mux2i_1 | +0.55% | -0.08% / -0.08% | -2.71% / -3.59% | -3.85% / +26.63% u | +0.18% | -0.02% | 0.80 (0.312..2.33) | 66530 |
| xnor2_1 | -1.08% | +0.04% / +0.04% | -1.93% / -2.32% | -4.62% / +15.68% u | +0.04% | +0.00% | 1.76 (0.677..2.18) | 64998 |
| buf_2 | +0.52% | +0.00% / +0.03% | -2.04% / -1.90% | -2.81% / +11.15% u | +0.04% | -0.00% | 1.08 (0.976..1.32) | 63576 |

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
| a22oi_1 | A2 (A1&B1&!B2) | -0.3% | -0.6% | +0.9% | +0.9% | 148 |
| a22oi_1 | A2 dflt- | -0.3% | -0.6% | +0.9% | +0.9% | 148 |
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
| mux2i_1 | A0 (!A1&!S) | -0.6% | -0.8% | +1.2% | +1.2% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.5% | -0.8% | +1.2% | +1.4% | 148 |
| mux2i_1 | A0 dflt- | -0.5% | -0.8% | +1.2% | +1.4% | 148 |
| mux2i_1 | A1 (!A0&S) | -0.6% | -0.8% | +1.2% | +1.2% | 148 |
| mux2i_1 | A1 (A0&S) | -0.5% | -0.8% | +1.2% | +1.4% | 148 |
| mux2i_1 | A1 dflt- | -0.5% | -0.8% | +1.2% | +1.4% | 148 |
| mux2i_1 | S (!A0&A1) | -0.3% | -0.6% | +1.0% | +0.8% | 148 |
| mux2i_1 | S (A0&!A1) | -0.4% | -0.4% | -0.0% | +0.7% | 148 |
| mux2i_1 | S dflt- | -0.3% | -0.6% | +1.0% | +0.8% | 148 |
| mux2i_1 | S dflt+ | -0.4% | -0.4% | +1.0% | +0.8% | 148 |
| xnor2_1 | A (!B) | -0.3% | -0.6% | +0.9% | +0.8% | 148 |
| xnor2_1 | A (B) | -0.5% | -0.4% | +0.3% | +1.5% | 148 |
| xnor2_1 | A dflt- | -0.3% | -0.6% | +0.9% | +0.7% | 148 |
| xnor2_1 | A dflt+ | -0.5% | -0.4% | +0.9% | +0.7% | 148 |
| xnor2_1 | B (!A) | -0.5% | -0.7% | +1.2% | +0.9% | 148 |
| xnor2_1 | B (A) | -0.5% | -0.4% | -0.6% | +1.2% | 148 |
| xnor2_1 | B dflt- | -0.5% | -0.7% | +1.2% | +0.8% | 148 |
| xnor2_1 | B dflt+ | -0.5% | -0.4% | +1.2% | +0.8% | 148 |
| buf_2 | A | -0.5% | -0.6% | +0.7% | +2.5% | 148 |

## tt_025C_1v20: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.52% | +0.02% / +0.02% | -1.69% / -2.05% | -3.72% / +14.44% u | +0.03% | +0.00% | - | 66301 |
| clkinv_8 | +0.96% | +0.07% / +0.05% | -1.40% / -1.37% | +4.19% / +10.21% u | +0.05% | -0.02% | - | 66886 |
| nand2_1 | -0.64% | -0.01% / +0.03% | +0.52% / +0.66% | -3.71% / +16.00% u | -0.03% | -0.04% | - | 67303 |
| nor2_1 | +0.54% | -0.05% / -0.04% | +1.13% / -2.37% | -5.67% u / +30.21% u | +0.05% | +0.34% | - | 66902 |
| a22oi_1 | +0.67% | +0.08% / +0.05% | +0.48% / +0.93% | -2.89% / +18.02% u | +0.04% | +0.45% | - | 66788 |
| o21ai_2 | +0.60% | +0.10% / +0.07% | -0.88% / -0.82% | -3.53% / +22.19% u | +0.07% | +0.13% | - | 66271 |
| mux2i_1 | +0.60% | -0.06% / -0.09% | +0.90% / -1.35% | -4.78% / +22.10% u | +0.05% | -0.16% | - | 67428 |
| xnor2_1 | +0.59% | -0.04% / +0.04% | +0.64% / -1.13% | -5.20% u / +23.71% u | +0.06% | -0.07% | - | 66736 |
| buf_2 | +0.50% | -0.02% / -0.09% | -0.50% / -0.52% | -1.76% / +7.33% u | +0.13% | -0.13% | - | 67553 |

## tt_025C_0v80: NLDM per arc

No Liberty ships at tt_025C_0v80: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.8% | -0.9% | +2.7% | +2.6% | 148 |
| clkinv_8 | A | -1.0% | -1.0% | +3.2% | +3.4% | 148 |
| nand2_1 | A | -0.6% | -0.7% | +2.3% | +2.0% | 148 |
| nand2_1 | B | -0.6% | -0.7% | +2.2% | +1.8% | 148 |
| nor2_1 | A | -0.4% | -0.6% | +1.8% | +1.9% | 148 |
| nor2_1 | B | -0.5% | -1.3% | +1.6% | +2.1% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.4% | -0.6% | +2.1% | +1.7% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.3% | -0.6% | +1.8% | +1.8% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.3% | -0.6% | +1.9% | +1.8% | 148 |
| a22oi_1 | A1 dflt- | -0.3% | -0.6% | +1.8% | +1.8% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.4% | -0.6% | +2.2% | +1.7% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.3% | -0.6% | +1.9% | +1.7% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.2% | -0.6% | +2.0% | +1.7% | 148 |
| a22oi_1 | A2 dflt- | -0.2% | -0.6% | +2.0% | +1.7% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.5% | -0.6% | +1.6% | +1.8% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.4% | -0.6% | +1.5% | +1.8% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.4% | -0.6% | +1.4% | +1.8% | 148 |
| a22oi_1 | B1 dflt- | -0.4% | -0.6% | +1.5% | +1.8% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.4% | -0.6% | +1.6% | +1.7% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.4% | -0.6% | +1.4% | +1.7% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.4% | -0.6% | +1.5% | +1.7% | 148 |
| a22oi_1 | B2 dflt- | -0.4% | -0.6% | +1.4% | +1.7% | 148 |
| o21ai_2 | A1 | -0.4% | -0.6% | +2.3% | +1.8% | 148 |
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
| mux2i_1 | S (!A0&A1) | -0.4% | -0.7% | +2.2% | +1.7% | 148 |
| mux2i_1 | S (A0&!A1) | -0.3% | -0.6% | -0.0% | +3.4% | 148 |
| mux2i_1 | S dflt- | -0.4% | -0.7% | +2.2% | +1.7% | 148 |
| mux2i_1 | S dflt+ | -0.3% | -0.6% | +2.2% | +1.7% | 148 |
| xnor2_1 | A (!B) | -0.4% | -0.6% | +2.0% | +1.6% | 148 |
| xnor2_1 | A (B) | -0.4% | -0.6% | +0.6% | +2.8% | 148 |
| xnor2_1 | A dflt- | -0.4% | -0.6% | +2.0% | +1.6% | 148 |
| xnor2_1 | A dflt+ | -0.4% | -0.6% | +2.0% | +1.6% | 148 |
| xnor2_1 | B (!A) | -0.4% | -0.8% | +1.6% | +1.7% | 148 |
| xnor2_1 | B (A) | -0.4% | -0.6% | +0.7% | +4.2% | 148 |
| xnor2_1 | B dflt- | -0.4% | -0.8% | +1.6% | +1.7% | 148 |
| xnor2_1 | B dflt+ | -0.4% | -0.6% | +1.6% | +1.7% | 148 |
| buf_2 | A | -0.4% | -0.4% | +0.8% | +4.6% | 148 |

## tt_025C_0v80: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.51% | -0.03% / +0.02% | -0.99% / -2.11% | -4.67% / +24.09% u | -0.02% | -0.29% | - | 65585 |
| clkinv_8 | +0.51% | +0.09% / +0.04% | -1.26% / -1.37% | -1.70% / +9.48% u | +0.02% | +0.35% | - | 64912 |
| nand2_1 | -0.57% | +0.03% / +0.02% | +0.68% / -1.21% | -6.06% u / +31.24% u | -0.02% | +0.11% | - | 64593 |
| nor2_1 | +0.57% | -0.07% / -0.27% | +1.79% / -4.64% | -5.01% u / +32.99% u | +0.03% | +0.55% | - | 64866 |
| a22oi_1 | -0.56% | +0.23% / +0.09% | +0.87% / -2.91% | -4.83% / +30.47% u | +0.03% | -0.58% | - | 63278 |
| o21ai_2 | +0.79% | +0.25% / -0.39% | -1.03% / -1.95% | -6.00% u / +36.24% u | +0.03% | -0.64% | - | 63150 |
| mux2i_1 | -1.30% | +0.21% / +0.15% | +1.37% / -3.31% | -5.92% u / +33.59% u | +0.02% | +0.72% | - | 63396 |
| xnor2_1 | +0.55% | +0.13% / +0.12% | -0.96% / -3.17% | -6.82% u / +31.06% u | +0.03% | +0.06% | - | 64159 |
| buf_2 | +0.61% | -0.01% / -0.03% | -0.42% / -0.45% | -1.98% / +8.21% u | +0.02% | -0.00% | - | 67270 |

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
| a22oi_1 | A1 (A2&!B1&!B2) | -0.4% | -0.6% | +1.9% | +2.0% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.3% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.3% | -0.6% | +1.6% | +2.0% | 148 |
| a22oi_1 | A1 dflt- | -0.3% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.3% | -0.6% | +1.9% | +2.0% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.3% | -0.6% | +1.6% | +2.0% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.3% | -0.6% | +1.7% | +2.0% | 148 |
| a22oi_1 | A2 dflt- | -0.3% | -0.6% | +1.7% | +2.0% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.4% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.4% | -0.6% | +1.4% | +2.0% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.4% | -0.6% | +1.4% | +2.0% | 148 |
| a22oi_1 | B1 dflt- | -0.4% | -0.6% | +1.4% | +2.0% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.4% | -0.6% | +1.5% | +2.0% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.4% | -0.6% | +1.4% | +2.0% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.4% | -0.6% | +1.4% | +1.9% | 148 |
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
| mux2i_1 | A1 (!A0&S) | -0.5% | -0.6% | +1.5% | +1.8% | 148 |
| mux2i_1 | A1 (A0&S) | -0.4% | -0.7% | +1.5% | +1.9% | 148 |
| mux2i_1 | A1 dflt- | -0.4% | -0.6% | +1.5% | +1.9% | 148 |
| mux2i_1 | S (!A0&A1) | -0.4% | -0.6% | +1.9% | +2.0% | 148 |
| mux2i_1 | S (A0&!A1) | -0.4% | -0.4% | +0.0% | +2.9% | 148 |
| mux2i_1 | S dflt- | -0.4% | -0.6% | +1.9% | +2.0% | 148 |
| mux2i_1 | S dflt+ | -0.4% | -0.4% | +1.9% | +2.0% | 148 |
| xnor2_1 | A (!B) | -0.4% | -0.6% | +1.7% | +2.0% | 148 |
| xnor2_1 | A (B) | -0.4% | -0.4% | +0.6% | +3.4% | 148 |
| xnor2_1 | A dflt- | -0.4% | -0.6% | +1.7% | +2.0% | 148 |
| xnor2_1 | A dflt+ | -0.4% | -0.4% | +1.7% | +2.0% | 148 |
| xnor2_1 | B (!A) | -0.4% | -0.6% | +1.5% | +2.0% | 148 |
| xnor2_1 | B (A) | -0.5% | -0.4% | +0.6% | +4.3% | 148 |
| xnor2_1 | B dflt- | -0.4% | -0.6% | +1.5% | +2.0% | 148 |
| xnor2_1 | B dflt+ | -0.5% | -0.4% | +1.5% | +2.0% | 148 |
| buf_2 | A | -0.4% | -0.4% | +0.8% | +5.9% u | 148 |

## tt_025C_0v60: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +0.50% | +0.01% / +0.02% | -0.99% / -1.92% | -4.91% / +23.73% u | +0.14% | +0.12% | - | 65098 |
| clkinv_8 | -0.50% | +0.07% / +0.03% | -0.93% / -0.93% | +6.16% u / +14.46% u | +0.02% | +0.21% | - | 65198 |
| nand2_1 | +0.71% | +0.02% / +0.02% | +0.66% / -0.85% | -4.70% / +25.71% u | +0.07% | -0.12% | - | 64140 |
| nor2_1 | +0.57% | -0.06% / -0.33% | +1.77% / -3.69% | -6.88% u / +32.59% u | +0.16% | +0.23% | - | 64718 |
| a22oi_1 | +0.57% | +0.21% / +0.15% | +0.68% / -2.05% | -3.83% / +26.66% u | +0.17% | +1.14% | - | 63469 |
| o21ai_2 | +1.09% | +0.18% / -0.34% | -0.81% / -1.44% | -5.04% u / +32.08% u | +0.07% | -0.62% | - | 63107 |
| mux2i_1 | +1.40% | +0.11% / -0.08% | +1.14% / -2.57% | -5.49% u / +30.30% u | +0.13% | -0.87% | - | 63515 |
| xnor2_1 | -0.56% | +0.10% / -0.04% | -0.85% / -2.35% | -5.88% u / +28.29% u | +0.09% | -0.06% | - | 63303 |
| buf_2 | +0.53% | -0.01% / +0.05% | -0.44% / -0.46% | -1.96% / +8.24% u | +0.10% | -0.21% | - | 66095 |

## tt_025C_0v40: NLDM per arc

No Liberty ships at tt_025C_0v40: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.9% | -2.0% | +2.9% | +3.2% | 148 |
| clkinv_8 | A | -1.3% | -1.6% | +3.6% | +3.9% | 148 |
| nand2_1 | A | -0.8% | -1.5% | +2.3% | +2.4% | 148 |
| nand2_1 | B | -0.7% | -1.3% | +2.2% | +2.3% | 148 |
| nor2_1 | A | -0.5% | -1.3% | +1.8% | +2.2% | 148 |
| nor2_1 | B | -0.6% | -1.4% | +1.7% | +2.2% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.5% | -1.0% | +2.1% | +2.1% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.4% | -1.0% | +1.8% | +2.1% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.4% | -1.0% | +1.7% | +2.1% | 148 |
| a22oi_1 | A1 dflt- | -0.4% | -1.0% | +1.7% | +2.1% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.4% | -0.9% | +2.2% | +2.0% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.4% | -0.9% | +1.7% | +2.0% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.4% | -0.9% | +1.7% | +2.0% | 148 |
| a22oi_1 | A2 dflt- | -0.4% | -0.9% | +1.7% | +2.0% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.6% | -1.1% | +1.7% | +2.1% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.5% | -1.1% | +1.5% | +2.1% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.5% | -1.1% | +1.5% | +2.1% | 148 |
| a22oi_1 | B1 dflt- | -0.5% | -1.1% | +1.5% | +2.1% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.5% | -1.0% | +1.7% | +2.1% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.5% | -1.0% | +1.5% | +2.1% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.5% | -1.0% | +1.4% | +2.0% | 148 |
| a22oi_1 | B2 dflt- | -0.5% | -1.0% | +1.4% | +2.0% | 148 |
| o21ai_2 | A1 | -0.5% | -1.1% | +2.1% | +2.3% | 148 |
| o21ai_2 | A2 | -0.6% | -1.2% | +1.7% | +2.3% | 148 |
| o21ai_2 | B1 (!A1&A2) | -0.8% | -1.6% | +2.4% | +2.2% | 148 |
| o21ai_2 | B1 (A1&!A2) | -0.8% | -1.4% | +2.4% | +2.2% | 148 |
| o21ai_2 | B1 (A1&A2) | -0.8% | -1.6% | +2.4% | +2.4% | 148 |
| o21ai_2 | B1 dflt- | -0.8% | -1.4% | +2.4% | +2.2% | 148 |
| mux2i_1 | A0 (!A1&!S) | -0.6% | -1.2% | +1.7% | +1.9% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.5% | -1.4% | +1.6% | +1.8% | 148 |
| mux2i_1 | A0 dflt- | -0.5% | -1.2% | +1.7% | +1.8% | 148 |
| mux2i_1 | A1 (!A0&S) | -0.6% | -1.1% | +1.7% | +1.8% | 148 |
| mux2i_1 | A1 (A0&S) | -0.5% | -1.3% | +1.6% | +1.8% | 148 |
| mux2i_1 | A1 dflt- | -0.5% | -1.1% | +1.7% | +1.8% | 148 |
| mux2i_1 | S (!A0&A1) | -0.5% | -1.0% | +1.9% | +2.0% | 148 |
| mux2i_1 | S (A0&!A1) | -0.7% | -0.5% | +0.2% | +2.8% | 148 |
| mux2i_1 | S dflt- | -0.5% | -1.0% | +1.9% | +2.0% | 148 |
| mux2i_1 | S dflt+ | -0.7% | -0.5% | +1.9% | +2.0% | 148 |
| xnor2_1 | A (!B) | -0.5% | -1.1% | +1.8% | +2.0% | 148 |
| xnor2_1 | A (B) | -0.8% | -0.5% | +0.6% | +4.5% | 148 |
| xnor2_1 | A dflt- | -0.5% | -1.1% | +1.8% | +2.0% | 148 |
| xnor2_1 | A dflt+ | -0.8% | -0.5% | +1.8% | +2.0% | 148 |
| xnor2_1 | B (!A) | -0.5% | -1.1% | +1.6% | +2.0% | 148 |
| xnor2_1 | B (A) | -0.8% | -0.5% | +0.5% | +3.9% | 148 |
| xnor2_1 | B dflt- | -0.5% | -1.1% | +1.6% | +2.0% | 148 |
| xnor2_1 | B dflt+ | -0.8% | -0.5% | +1.6% | +2.0% | 148 |
| buf_2 | A | -0.6% | -0.6% | +1.1% | +5.2% u | 148 |

## tt_025C_0v40: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +0.71% | +0.01% / +0.01% | -1.69% / -2.42% | -3.47% / +19.07% u | +0.03% | -0.16% | - | 64010 |
| clkinv_8 | -0.51% | +0.03% / -0.04% | -0.30% / -0.29% | +5.99% u / +12.40% u | +0.14% | +0.19% | - | 63809 |
| nand2_1 | -0.81% | +0.01% / +0.02% | +0.68% / +0.82% | -3.49% / +20.25% u | -0.02% | +0.03% | - | 64286 |
| nor2_1 | +0.53% | -0.02% / -0.09% | +1.80% / -3.20% | -5.56% u / +31.60% u | +0.15% | -0.61% | - | 63436 |
| a22oi_1 | -0.70% | +0.09% / +0.04% | +0.65% / -1.41% | -3.01% / +22.85% u | +0.08% | -0.59% | - | 62492 |
| o21ai_2 | -0.66% | +0.05% / -0.05% | -1.09% / -1.28% | +4.30% / +28.56% u | +0.14% | -0.47% | - | 62191 |
| mux2i_1 | -0.65% | +0.05% / +0.06% | +1.05% / -1.98% | -4.56% / +28.95% u | +0.08% | -0.29% | - | 62963 |
| xnor2_1 | -0.66% | +0.04% / +0.03% | +0.65% / -1.83% | -5.00% / +26.66% u | +0.15% | +0.17% | - | 62685 |
| buf_2 | -0.51% | +0.01% / +0.03% | -0.44% / -0.44% | -2.20% / +11.32% u | -0.04% | -0.01% | - | 64494 |

## tt_n40C_1v80: NLDM per arc

No Liberty ships at tt_n40C_1v80: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -1.1% | -6.2% u | +1.4% | +1.4% | 148 |
| clkinv_8 | A | -1.5% | -2.9% | +1.8% | +1.7% | 148 |
| nand2_1 | A | -0.9% | -3.2% | +1.2% | +1.1% | 148 |
| nand2_1 | B | -0.9% | -2.1% | +1.1% | +0.8% | 148 |
| nor2_1 | A | -0.6% | -2.2% | +0.7% | +1.1% | 148 |
| nor2_1 | B | -0.8% | -4.2% | -1.2% | +1.1% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.6% | -1.2% | +0.8% | +1.0% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.5% | -1.3% | +0.6% | +1.0% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.4% | -1.3% | +0.6% | +1.0% | 148 |
| a22oi_1 | A1 dflt- | -0.4% | -1.2% | +0.6% | +1.0% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.5% | -1.1% | +0.7% | +0.8% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.4% | -1.1% | +0.6% | +0.8% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.4% | -1.1% | +0.6% | +0.8% | 148 |
| a22oi_1 | A2 dflt- | -0.4% | -1.1% | +0.6% | +0.8% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.8% | -1.7% | +1.0% | +1.0% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.7% | -1.7% | +0.9% | +1.0% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.7% | -1.7% | +0.9% | +1.0% | 148 |
| a22oi_1 | B1 dflt- | -0.7% | -1.7% | +0.9% | +1.0% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.8% | -1.4% | +1.0% | +0.8% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.7% | -1.4% | +0.9% | +0.8% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.7% | -1.4% | +0.9% | +0.8% | 148 |
| a22oi_1 | B2 dflt- | -0.7% | -1.4% | +0.9% | +0.8% | 148 |
| o21ai_2 | A1 | -0.5% | -1.4% | +0.8% | -0.7% | 148 |
| o21ai_2 | A2 | -0.8% | -2.1% | +1.0% | +0.8% | 148 |
| o21ai_2 | B1 (!A1&A2) | -0.9% | -3.9% | +1.1% | +1.1% | 148 |
| o21ai_2 | B1 (A1&!A2) | -0.9% | -1.9% | +1.1% | +1.0% | 148 |
| o21ai_2 | B1 (A1&A2) | -0.9% | -4.9% | +1.1% | +1.1% | 148 |
| o21ai_2 | B1 dflt- | -0.9% | -1.9% | +1.1% | +1.0% | 148 |
| mux2i_1 | A0 (!A1&!S) | -0.8% | -1.6% | +0.9% | +0.9% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.7% | -2.9% | +0.9% | -1.9% | 148 |
| mux2i_1 | A0 dflt- | -0.7% | -1.6% | +0.9% | -1.9% | 148 |
| mux2i_1 | A1 (!A0&S) | -0.8% | -1.5% | -1.8% | +0.9% | 148 |
| mux2i_1 | A1 (A0&S) | -0.7% | -2.9% | +0.9% | +0.9% | 148 |
| mux2i_1 | A1 dflt- | -0.7% | -1.5% | -1.8% | +0.9% | 148 |
| mux2i_1 | S (!A0&A1) | -0.5% | -1.2% | +0.6% | +0.8% | 148 |
| mux2i_1 | S (A0&!A1) | -0.7% | -1.3% | +0.1% | +0.6% | 148 |
| mux2i_1 | S dflt- | -0.5% | -1.2% | +0.6% | +0.8% | 148 |
| mux2i_1 | S dflt+ | -0.7% | -1.3% | +0.6% | +0.8% | 148 |
| xnor2_1 | A (!B) | -0.5% | -1.3% | +0.7% | +0.7% | 148 |
| xnor2_1 | A (B) | -1.0% | -0.5% | +0.3% | +0.5% | 148 |
| xnor2_1 | A dflt- | -0.5% | -1.3% | +0.7% | +0.7% | 148 |
| xnor2_1 | A dflt+ | -1.0% | -0.5% | +0.7% | +0.7% | 148 |
| xnor2_1 | B (!A) | -0.7% | -1.8% | +0.9% | +0.8% | 148 |
| xnor2_1 | B (A) | -1.0% | -1.9% | -0.5% | +2.7% | 148 |
| xnor2_1 | B dflt- | -0.7% | -1.8% | +0.9% | +2.3% | 148 |
| xnor2_1 | B dflt+ | -1.0% | -1.9% | +0.9% | +2.3% | 148 |
| buf_2 | A | -0.9% | -0.6% | +0.6% | +1.9% | 148 |

## tt_n40C_1v80: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -1.10% | -0.11% / +0.02% | -2.84% / -3.08% | -1.61% / +7.31% | +0.03% | -1.31% | - | 67395 |
| clkinv_8 | -0.59% | -0.13% / +0.03% | -2.45% / -2.45% | +3.50% / +8.01% | +0.04% | -3.72% u | - | 68107 |
| nand2_1 | +0.80% | +0.06% / +0.02% | +0.58% / +0.83% | -2.82% / +9.21% u | -0.02% | -14.29% u | - | 68892 |
| nor2_1 | +0.71% | -0.02% / +0.01% | -1.55% / -2.60% | -4.18% / +21.41% u | +0.03% | -3.52% u | - | 69276 |
| a22oi_1 | -1.48% | +0.09% / +0.05% | +0.64% / +1.15% | -2.25% / +14.54% u | +0.20% | +16.22% u | - | 68689 |
| o21ai_2 | -0.91% | +0.41% / +0.03% | -2.35% / -2.24% | -2.98% / +14.37% u | -0.03% | -10.87% u | - | 68231 |
| mux2i_1 | +0.61% | -0.16% / +0.39% | +1.79% / +2.08% | +3.73% / +15.98% u | +0.21% | -8.97% u | - | 69590 |
| xnor2_1 | -1.11% | -0.02% / +0.08% | -1.72% / -1.74% | -3.51% / +19.46% u | +2.46% | -0.52% | - | 68272 |
| buf_2 | -0.53% | +0.01% / +0.02% | -0.61% / -0.64% | -1.60% / +7.68% | +0.05% | -0.00% | - | 66550 |

## tt_125C_1v80: NLDM per arc

No Liberty ships at tt_125C_1v80: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -1.5% | -3.1% | -1.4% | +1.3% | 148 |
| clkinv_8 | A | -2.1% | -2.0% | -1.6% | -1.6% | 148 |
| nand2_1 | A | -1.3% | -1.4% | -1.3% | -1.1% | 148 |
| nand2_1 | B | -1.2% | -1.4% | -1.1% | +0.7% | 148 |
| nor2_1 | A | -0.7% | -1.4% | +0.8% | +1.0% | 148 |
| nor2_1 | B | -1.0% | -2.7% | -2.0% | +1.0% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.8% | -1.1% | +0.8% | +0.8% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.6% | -1.2% | +0.7% | +0.8% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.6% | -1.1% | +0.6% | +0.8% | 148 |
| a22oi_1 | A1 dflt- | -0.6% | -1.1% | +0.6% | +0.8% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.8% | -1.0% | +0.7% | +0.6% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.6% | -1.0% | +0.6% | +0.6% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.6% | -1.0% | +0.5% | +0.6% | 148 |
| a22oi_1 | A2 dflt- | -0.6% | -1.0% | -0.6% | +0.6% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -1.0% | -1.2% | -0.9% | +0.9% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.9% | -1.2% | -1.5% | +0.9% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.9% | -1.2% | -0.9% | +0.9% | 148 |
| a22oi_1 | B1 dflt- | -0.9% | -1.2% | -0.9% | +0.9% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -1.0% | -1.2% | -0.9% | +0.7% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.9% | -1.2% | -0.8% | +0.7% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.8% | -1.2% | -0.9% | +0.7% | 148 |
| a22oi_1 | B2 dflt- | -0.8% | -1.2% | -0.9% | +0.7% | 148 |
| o21ai_2 | A1 | -0.7% | -1.2% | +0.8% | +0.7% | 148 |
| o21ai_2 | A2 | -1.0% | -1.5% | -1.3% | +0.8% | 148 |
| o21ai_2 | B1 (!A1&A2) | -1.2% | -1.4% | -2.2% | -1.7% | 148 |
| o21ai_2 | B1 (A1&!A2) | -1.2% | -1.3% | -2.0% | -1.1% | 148 |
| o21ai_2 | B1 (A1&A2) | -1.2% | -1.6% | -2.2% | +1.0% | 148 |
| o21ai_2 | B1 dflt- | -1.2% | -1.3% | -2.0% | -1.1% | 148 |
| mux2i_1 | A0 (!A1&!S) | -0.9% | -1.2% | -1.5% | -0.9% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.9% | -1.2% | -1.5% | +0.8% | 148 |
| mux2i_1 | A0 dflt- | -0.9% | -1.2% | -1.5% | +0.8% | 148 |
| mux2i_1 | A1 (!A0&S) | -0.9% | -1.1% | -1.0% | +1.0% | 148 |
| mux2i_1 | A1 (A0&S) | -0.9% | -1.2% | -1.8% | +0.8% | 148 |
| mux2i_1 | A1 dflt- | -0.9% | -1.1% | -1.0% | +0.8% | 148 |
| mux2i_1 | S (!A0&A1) | -0.6% | -1.1% | +0.6% | +0.7% | 148 |
| mux2i_1 | S (A0&!A1) | -0.5% | -0.4% | +0.1% | +0.2% | 148 |
| mux2i_1 | S dflt- | -0.6% | -1.1% | +0.6% | +0.7% | 148 |
| mux2i_1 | S dflt+ | -0.5% | -0.4% | +0.6% | +0.7% | 148 |
| xnor2_1 | A (!B) | -0.6% | -1.1% | +0.7% | +0.7% | 148 |
| xnor2_1 | A (B) | -0.7% | -0.5% | -0.4% | -0.4% | 148 |
| xnor2_1 | A dflt- | -0.6% | -1.1% | +0.7% | +0.7% | 148 |
| xnor2_1 | A dflt+ | -0.7% | -0.5% | +0.7% | +0.7% | 148 |
| xnor2_1 | B (!A) | -0.9% | -1.3% | -1.4% | +0.8% | 148 |
| xnor2_1 | B (A) | -0.7% | -0.5% | -0.7% | -0.8% | 148 |
| xnor2_1 | B dflt- | -0.9% | -1.3% | -1.4% | -0.8% | 148 |
| xnor2_1 | B dflt+ | -0.7% | -0.5% | -1.4% | -0.8% | 148 |
| buf_2 | A | -0.9% | -0.6% | -0.7% | -0.8% | 148 |

## tt_125C_1v80: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.91% | +1.00% / +0.02% | -2.86% / -2.85% | -1.54% / +8.36% u | +0.02% | -0.00% | - | 68627 |
| clkinv_8 | -0.57% | -0.05% / +0.02% | -2.83% / -2.81% | +3.02% / +7.18% | +0.04% | -0.00% | - | 68994 |
| nand2_1 | -0.55% | -0.02% / +0.02% | +0.64% / +0.80% | -2.60% / +9.73% u | +0.03% | -0.00% | - | 69098 |
| nor2_1 | +1.30% | -0.04% / +0.01% | -0.98% / +1.61% | -3.56% / +15.11% u | -0.04% | -0.00% | - | 69932 |
| a22oi_1 | -1.29% | +0.07% / +0.06% | +0.57% / +0.90% | -1.62% / +11.09% u | +0.15% | +0.00% | - | 68198 |
| o21ai_2 | -0.94% | +0.13% / +0.03% | -1.68% / -1.52% | +2.42% / +12.81% u | -0.05% | +0.00% | - | 68010 |
| mux2i_1 | +0.58% | +0.07% / -0.08% | +0.98% / +1.91% | -1.76% / +11.53% u | +0.16% | -0.00% | - | 68799 |
| xnor2_1 | -1.08% | -0.06% / +0.04% | +0.66% / +0.89% | -3.31% / +14.83% u | +0.03% | -0.00% | - | 68254 |
| buf_2 | +0.52% | -0.01% / +0.04% | -0.72% / -0.75% | -1.67% / +6.74% | -0.04% | -0.00% | - | 66924 |

## tt_n40C_0v40: NLDM per arc

No Liberty ships at tt_n40C_0v40: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.7% | -131.5% u | +2.5% | +3.1% | 148 |
| clkinv_8 | A | -0.9% | -2.7% | +3.7% | +3.9% | 148 |
| nand2_1 | A | -0.5% | -57.6% u | +2.2% | +2.3% | 148 |
| nand2_1 | B | -0.5% | -10.7% u | +2.1% | +2.7% | 148 |
| nor2_1 | A | -0.4% | -40.1% u | +1.7% | -13.0% u | 148 |
| nor2_1 | B | -0.4% | -75.8% u | +1.5% | +26.3% u | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -0.3% | -6.8% u | +1.9% | -1.8% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -0.3% | -7.4% u | +1.7% | +13.7% u | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -0.1% | -6.9% u | +1.7% | +13.6% u | 148 |
| a22oi_1 | A1 dflt- | -0.1% | -6.8% u | +1.7% | +13.6% u | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -0.3% | -3.5% | +2.0% | +12.2% u | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -0.1% | -3.5% | +1.6% | +12.2% u | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -0.1% | -3.5% | +1.6% | +12.0% u | 148 |
| a22oi_1 | A2 dflt- | -0.1% | -3.5% | +1.6% | +12.0% u | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -0.4% | -12.8% u | +1.5% | +13.7% u | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -0.3% | -13.1% u | +1.3% | +13.7% u | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -0.3% | -11.7% u | +1.2% | +13.6% u | 148 |
| a22oi_1 | B1 dflt- | -0.3% | -11.7% u | +1.2% | +13.6% u | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -0.3% | -3.8% | +1.4% | +12.2% u | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -0.3% | -3.8% | +1.2% | +12.2% u | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -0.3% | -3.7% | +1.3% | +12.0% u | 148 |
| a22oi_1 | B2 dflt- | -0.3% | -3.7% | +1.3% | +12.0% u | 148 |
| o21ai_2 | A1 | -0.3% | -7.6% u | +1.8% | -3.5% | 148 |
| o21ai_2 | A2 | -0.3% | -15.1% u | +1.5% | +37.7% u | 148 |
| o21ai_2 | B1 (!A1&A2) | -0.5% | -53.1% u | +2.2% | +33.2% u | 148 |
| o21ai_2 | B1 (A1&!A2) | -0.5% | -87.1% u | +2.2% | +33.3% u | 148 |
| o21ai_2 | B1 (A1&A2) | -0.5% | -54.2% u | +2.2% | +45.4% u | 148 |
| o21ai_2 | B1 dflt- | -0.5% | -87.1% u | +2.2% | +33.3% u | 148 |
| mux2i_1 | A0 (!A1&!S) | -0.4% | -67.5% u | +1.5% | -4.8% | 148 |
| mux2i_1 | A0 (A1&!S) | -0.3% | -292.5% u | +1.4% | +10.7% u | 148 |
| mux2i_1 | A0 dflt- | -0.3% | -67.5% u | +1.4% | +10.7% u | 148 |
| mux2i_1 | A1 (!A0&S) | -0.4% | -80.4% u | +1.5% | +10.7% u | 148 |
| mux2i_1 | A1 (A0&S) | -0.3% | -4972.4% u | +1.4% | +10.6% u | 148 |
| mux2i_1 | A1 dflt- | -0.3% | -80.4% u | +1.4% | +10.6% u | 148 |
| mux2i_1 | S (!A0&A1) | +1.1% | -5.4% u | +1.2% | +12.2% u | 148 |
| mux2i_1 | S (A0&!A1) | -1.6% | -1.0% | +0.1% | +7.4% u | 148 |
| mux2i_1 | S dflt- | +1.1% | -5.4% u | +1.2% | +7.1% u | 148 |
| mux2i_1 | S dflt+ | -1.6% | -1.0% | +1.2% | +7.1% u | 148 |
| xnor2_1 | A (!B) | -0.3% | -5.2% u | +1.8% | -2.3% | 148 |
| xnor2_1 | A (B) | -1.5% | -0.5% | +0.4% | +6.1% u | 148 |
| xnor2_1 | A dflt- | -0.3% | -5.2% u | +1.8% | -0.8% | 148 |
| xnor2_1 | A dflt+ | -1.5% | -0.5% | +1.8% | -0.8% | 148 |
| xnor2_1 | B (!A) | -0.3% | -7.0% u | +1.4% | +2.0% | 148 |
| xnor2_1 | B (A) | -1.8% | -1.4% | +0.4% | +14.8% u | 148 |
| xnor2_1 | B dflt- | -0.3% | -7.0% u | +1.4% | +13.2% u | 148 |
| xnor2_1 | B dflt+ | -1.8% | -1.4% | +1.4% | +13.2% u | 148 |
| buf_2 | A | -0.8% | -0.7% | +0.5% | +6.0% u | 148 |

## tt_n40C_0v40: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +0.52% | +0.94% / -0.05% | -2.37% / -4.16% | -3.61% / +16.88% u | +0.03% | -21.05% u | - | 66353 |
| clkinv_8 | +0.58% | -0.04% / -0.20% | -2.08% / -2.36% | -2.44% / +7.51% u | +0.23% | +13.89% u | - | 66108 |
| nand2_1 | +0.77% | -0.19% / -0.58% | +2.16% / -4.40% | -4.01% / +28.65% u | +0.05% | -4.76% u | - | 66740 |
| nor2_1 | -1.14% | +1.62% / -10.26% u | +3.01% / -8.33% u | -2.58% / +29.43% u | -0.32% | -25.00% u | - | 66245 |
| a22oi_1 | -0.67% | -1.14% / -10.28% u | +2.15% / -8.02% u | -3.32% / +41.23% u | -0.18% | +10.94% u | - | 65105 |
| o21ai_2 | -1.27% | +5.23% u / -16.15% u | -2.20% / -5.79% u | -4.76% / +38.82% u | -0.27% | +64.12% u | - | 64617 |
| mux2i_1 | +0.60% | +0.96% / -7.97% u | +2.88% / -8.13% u | -5.46% u / +32.83% u | +2.74% | -49.82% u | - | 65838 |
| xnor2_1 | +1.04% | +0.98% / -1.79% | +2.29% / -8.28% u | +12.12% u / +31.66% u | +2.42% | -1.02% | - | 65139 |
| buf_2 | +0.53% | -0.08% / -1.47% | -0.92% / -0.48% | -3.44% / +19.96% u | -0.02% | +1.12% | - | 69198 |

## tt_125C_0v40: NLDM per arc

No Liberty ships at tt_125C_0v40: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -2.0% | -1.4% | +2.9% | +2.7% | 148 |
| clkinv_8 | A | -10.0% u | -1.4% | +4.9% | +3.3% | 148 |
| nand2_1 | A | -1.6% | -1.1% | +2.4% | +1.9% | 148 |
| nand2_1 | B | -1.5% | -1.0% | +2.3% | +1.9% | 148 |
| nor2_1 | A | -1.3% | -1.0% | +1.7% | +2.1% | 148 |
| nor2_1 | B | -1.4% | -1.1% | +1.8% | +2.2% | 148 |
| a22oi_1 | A1 (A2&!B1&!B2) | -1.2% | -0.7% | +2.1% | +1.4% | 148 |
| a22oi_1 | A1 (A2&!B1&B2) | -1.1% | -0.8% | +1.7% | +1.4% | 148 |
| a22oi_1 | A1 (A2&B1&!B2) | -1.1% | -0.8% | +1.8% | +1.4% | 148 |
| a22oi_1 | A1 dflt- | -1.1% | -0.7% | +1.8% | +1.4% | 148 |
| a22oi_1 | A2 (A1&!B1&!B2) | -1.1% | -0.7% | +2.0% | +1.6% | 148 |
| a22oi_1 | A2 (A1&!B1&B2) | -1.1% | -0.7% | +1.7% | +1.6% | 148 |
| a22oi_1 | A2 (A1&B1&!B2) | -1.0% | -0.7% | +1.8% | +1.6% | 148 |
| a22oi_1 | A2 dflt- | -1.0% | -0.7% | +1.8% | +1.6% | 148 |
| a22oi_1 | B1 (!A1&!A2&B2) | -1.2% | -0.9% | +2.0% | +1.5% | 148 |
| a22oi_1 | B1 (!A1&A2&B2) | -1.2% | -0.9% | +1.7% | +1.5% | 148 |
| a22oi_1 | B1 (A1&!A2&B2) | -1.2% | -0.9% | +1.7% | +1.5% | 148 |
| a22oi_1 | B1 dflt- | -1.2% | -0.9% | +1.7% | +1.5% | 148 |
| a22oi_1 | B2 (!A1&!A2&B1) | -1.2% | -0.8% | +2.0% | +1.6% | 148 |
| a22oi_1 | B2 (!A1&A2&B1) | -1.2% | -0.8% | +1.7% | +1.6% | 148 |
| a22oi_1 | B2 (A1&!A2&B1) | -1.1% | -0.8% | +1.7% | +1.5% | 148 |
| a22oi_1 | B2 dflt- | -1.1% | -0.8% | +1.7% | +1.5% | 148 |
| o21ai_2 | A1 | -1.3% | -0.9% | +1.9% | +2.2% | 148 |
| o21ai_2 | A2 | -1.3% | -1.0% | +1.8% | +2.3% | 148 |
| o21ai_2 | B1 (!A1&A2) | -1.6% | -1.1% | +2.3% | +1.8% | 148 |
| o21ai_2 | B1 (A1&!A2) | -1.6% | -1.0% | +2.3% | +1.7% | 148 |
| o21ai_2 | B1 (A1&A2) | -1.6% | -1.1% | +2.3% | +2.0% | 148 |
| o21ai_2 | B1 dflt- | -1.6% | -1.0% | +2.3% | +1.7% | 148 |
| mux2i_1 | A0 (!A1&!S) | -1.3% | -0.8% | +1.8% | +1.6% | 148 |
| mux2i_1 | A0 (A1&!S) | -1.2% | -0.9% | +1.7% | +1.5% | 148 |
| mux2i_1 | A0 dflt- | -1.2% | -0.8% | +1.8% | +1.5% | 148 |
| mux2i_1 | A1 (!A0&S) | -1.3% | -0.8% | +1.7% | +1.5% | 148 |
| mux2i_1 | A1 (A0&S) | -1.2% | -0.9% | +1.7% | +1.6% | 148 |
| mux2i_1 | A1 dflt- | -1.2% | -0.8% | +1.7% | +1.6% | 148 |
| mux2i_1 | S (!A0&A1) | -1.2% | -0.8% | +2.0% | +2.0% | 148 |
| mux2i_1 | S (A0&!A1) | -0.6% | -0.8% | +0.7% | +0.5% | 148 |
| mux2i_1 | S dflt- | -1.2% | -0.8% | +2.0% | +2.0% | 148 |
| mux2i_1 | S dflt+ | -0.6% | -0.8% | +2.0% | +2.0% | 148 |
| xnor2_1 | A (!B) | -1.1% | -0.8% | +1.8% | +2.1% | 148 |
| xnor2_1 | A (B) | -0.6% | -0.9% | +2.4% | +0.6% | 148 |
| xnor2_1 | A dflt- | -1.1% | -0.8% | +1.8% | +2.1% | 148 |
| xnor2_1 | A dflt+ | -0.6% | -0.9% | +1.8% | +2.1% | 148 |
| xnor2_1 | B (!A) | -1.2% | -0.9% | +1.7% | +1.9% | 148 |
| xnor2_1 | B (A) | -0.7% | -0.9% | +3.1% | +0.7% | 148 |
| xnor2_1 | B dflt- | -1.2% | -0.9% | +1.7% | +1.9% | 148 |
| xnor2_1 | B dflt+ | -0.7% | -0.9% | +1.7% | +1.9% | 148 |
| buf_2 | A | -0.7% | -1.2% | +3.9% | +1.5% | 148 |

## tt_125C_0v40: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.52% | +0.08% / -0.06% | +0.44% / -0.49% | +4.35% / +15.55% u | +0.02% | +0.00% | - | 64196 |
| clkinv_8 | +0.60% | +5.73% u / -1.15% | -2.60% / -2.77% | +4.79% / +12.99% u | +0.26% | -0.00% | - | 64352 |
| nand2_1 | -0.56% | +0.14% / +0.07% | +1.15% / +1.37% | -3.92% / +21.64% u | +0.15% | -0.00% | - | 64186 |
| nor2_1 | +0.57% | +0.08% / +0.05% | +0.36% / +0.71% | -2.21% / +10.27% u | +0.11% | +0.00% | - | 64934 |
| a22oi_1 | +0.75% | +0.23% / +0.17% | +0.38% / +0.46% | -1.62% / +13.70% u | +0.10% | -0.00% | - | 63180 |
| o21ai_2 | +0.65% | +0.18% / +0.22% | +0.47% / +0.66% | +3.67% / +18.43% u | +0.04% | +0.00% | - | 63863 |
| mux2i_1 | +0.75% | +0.25% / +0.45% | +0.51% / +1.04% | -2.21% / +17.73% u | +0.09% | -0.00% | - | 63700 |
| xnor2_1 | +0.64% | +0.13% / -0.07% | +0.47% / +0.62% | -2.23% / +11.01% u | +0.09% | +0.00% | - | 63172 |
| buf_2 | -0.53% | +0.04% / +0.04% | -0.69% / -0.72% | -1.67% / +7.96% u | -0.44% | -0.00% | - | 63872 |

## tt_n40C_1v20: NLDM per arc

No Liberty ships at tt_n40C_1v20: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.5% | -1.0% | +2.1% | +1.7% | 148 |
| nand2_1 | A | -0.4% | -0.9% | +1.7% | +1.5% | 148 |
| nand2_1 | B | -0.4% | -0.7% | +1.7% | +1.0% | 148 |
| nor2_1 | A | -0.2% | -0.7% | +1.0% | +1.2% | 148 |
| nor2_1 | B | -0.4% | -0.7% | +1.4% | +1.3% | 148 |

## tt_n40C_1v20: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +0.51% | +0.02% / +0.01% | -1.38% / -2.27% | -5.63% / +18.15% u | +0.03% | -1.17% | - | 67063 |
| nand2_1 | -0.71% | +0.01% / +0.03% | +0.64% / -0.85% | -4.53% / +23.45% u | -0.03% | -3.70% u | - | 66901 |
| nor2_1 | +1.13% | +0.04% / -0.08% | +2.02% / -4.55% | -5.62% u / +32.01% u | -0.04% | +87.50% u | - | 67548 |

## tt_n40C_0v80: NLDM per arc

No Liberty ships at tt_n40C_0v80: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.6% | -0.8% | +2.2% | +2.4% | 148 |
| nand2_1 | A | -0.5% | -0.7% | +1.8% | +2.0% | 148 |
| nand2_1 | B | -0.4% | -0.6% | +1.8% | +2.4% | 148 |
| nor2_1 | A | -0.3% | +2.6% | +1.6% | -8.1% u | 148 |
| nor2_1 | B | -0.3% | -4.6% | +1.5% | +23.4% u | 148 |

## tt_n40C_0v80: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +0.50% | +0.01% / +0.02% | +1.16% / -2.48% | -7.81% u / +24.45% u | +0.03% | -44.44% u | - | 64607 |
| nand2_1 | +1.19% | -0.06% / -0.26% | +1.59% / -3.28% | -5.38% u / +33.68% u | +0.14% | +4.84% u | - | 64109 |
| nor2_1 | -0.74% | +0.87% / -13.39% u | +1.98% / -7.63% u | -5.89% u / +31.83% u | +0.11% | +20.51% u | - | 64524 |

## tt_n40C_0v60: NLDM per arc

No Liberty ships at tt_n40C_0v60: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -0.5% | -1.0% | +2.4% | +2.8% | 148 |
| nand2_1 | A | -0.4% | -0.8% | +2.0% | +2.3% | 148 |
| nand2_1 | B | -0.3% | -2.4% | +1.9% | +3.0% | 148 |
| nor2_1 | A | -0.2% | +2.5% | +1.6% | -7.2% u | 148 |
| nor2_1 | B | -0.3% | -5.0% | +1.4% | +22.7% u | 148 |

## tt_n40C_0v60: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +1.17% | -0.01% / +0.02% | +1.18% / -2.40% | -5.88% u / +24.53% u | +0.07% | -28.57% u | - | 64074 |
| nand2_1 | +0.92% | -0.11% / -0.63% | +1.59% / -3.11% | -4.59% / +33.67% u | +0.13% | -1.74% | - | 63232 |
| nor2_1 | +1.13% | -1.14% / -11.73% u | +2.00% / -7.64% u | -4.99% / +32.10% u | +0.20% | +41.67% u | - | 64219 |

## tt_125C_1v20: NLDM per arc

No Liberty ships at tt_125C_1v20: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -1.4% | -1.4% | +1.8% | +1.7% | 148 |
| nand2_1 | A | -1.1% | -1.1% | +1.5% | +1.3% | 148 |
| nand2_1 | B | -1.1% | -0.9% | +1.5% | +0.9% | 148 |
| nor2_1 | A | -0.8% | -0.9% | +0.9% | +1.3% | 148 |
| nor2_1 | B | -1.0% | -1.0% | +1.1% | +1.3% | 148 |

## tt_125C_1v20: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | +0.53% | +0.02% / +0.01% | -1.60% / -1.47% | -2.92% / +14.91% u | +0.02% | -0.00% | - | 67894 |
| nand2_1 | -0.64% | -0.01% / +0.02% | +0.42% / +0.65% | -2.80% / +11.82% u | -0.02% | +0.00% | - | 68954 |
| nor2_1 | +0.56% | -0.06% / -0.07% | +0.89% / +1.33% | -4.63% / +23.12% u | +0.13% | +0.00% | - | 68153 |

## tt_125C_0v80: NLDM per arc

No Liberty ships at tt_125C_0v80: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -1.3% | -1.1% | +2.5% | +2.5% | 148 |
| nand2_1 | A | -1.0% | -0.8% | +2.2% | +1.9% | 148 |
| nand2_1 | B | -0.9% | -0.7% | +2.1% | +1.6% | 148 |
| nor2_1 | A | -0.7% | -0.7% | +1.4% | +2.0% | 148 |
| nor2_1 | B | -0.9% | -0.8% | +1.6% | +2.0% | 148 |

## tt_125C_0v80: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.51% | +0.02% / +0.02% | -0.38% / +0.35% | -3.40% / +16.16% u | +0.03% | +0.00% | - | 66305 |
| nand2_1 | -0.67% | +0.01% / +0.01% | +0.39% / +0.35% | -2.90% / +12.11% u | -0.02% | +0.00% | - | 66602 |
| nor2_1 | +0.58% | +0.04% / +0.02% | +0.84% / -1.12% | -4.56% / +26.96% u | -0.05% | +0.00% | - | 66088 |

## tt_125C_0v60: NLDM per arc

No Liberty ships at tt_125C_0v60: no shipped column.

| cell | arc | cell_rise direct | cell_fall direct | rise_transition direct | fall_transition direct | n direct |
|---|---|---|---|---|---|---|
| inv_2 | A | -1.4% | -1.1% | +2.8% | +2.9% | 148 |
| nand2_1 | A | -1.2% | -0.9% | +2.4% | +2.1% | 148 |
| nand2_1 | B | -1.1% | -0.8% | +2.3% | +2.0% | 148 |
| nor2_1 | A | -0.9% | -0.8% | +1.8% | +2.2% | 148 |
| nor2_1 | B | -1.0% | -0.8% | +1.7% | +2.2% | 148 |

## tt_125C_0v60: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.51% | +0.05% / +0.03% | -0.46% / +0.32% | -2.44% / +12.69% u | +0.02% | +0.00% | - | 65892 |
| nand2_1 | -0.52% | +0.03% / +0.01% | -0.52% / +0.51% | -3.34% / +13.51% u | -0.01% | -0.00% | - | 66326 |
| nor2_1 | +0.52% | +0.02% / +0.02% | -0.58% / +0.47% | -3.68% / +15.62% u | -0.01% | -0.00% | - | 65969 |

## ss_100C_1v60: NLDM per arc

| cell | arc | cell_rise shipped | cell_rise direct | cell_fall shipped | cell_fall direct | rise_transition shipped | rise_transition direct | fall_transition shipped | fall_transition direct | n shipped / direct |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | +3.2%* | -4.3% | -18.7%* u | -8.1% u | +1.4%* | +4.7% | -9.3%* | +4.3% | 49 / 103 |
| clkinv_8 | A | -13.1%* u | -6.3% u | -15.1%* u | -6.6% u | -15.6%* u | +6.3% u | -6.2%* | +5.9% u | 49 / 103 |
| nand2_1 | A | +5.3%* | -3.4% | -21.8%* u | -4.1% | +2.7%* | +4.9% | -18.0%* u | +3.8% | 49 / 103 |
| nand2_1 | B | +5.6%* | -3.2% | -21.9%* u | -3.5% | +3.4%* | +5.2% u | -18.0%* u | +2.6% | 49 / 103 |
| nor2_1 | A | +6.8%* | -1.9% | -18.7%* u | -3.8% | +6.8%* | +2.4% | -15.1%* u | +4.2% | 49 / 103 |
| nor2_1 | B | +8.2%* | -2.7% | -18.1%* u | -4.0% | +6.5%* | +4.2% | -10.2%* u | +4.2% | 49 / 103 |
| a22oi_1 | A1 (A2&!B1&!B2) | (-24.2%) | -2.1% | (-23.7%) | -3.1% | (-28.6%) | +2.1% | (-23.4%) | +4.8% | 49 / 103 |
| a22oi_1 | A1 (A2&!B1&B2) | (-6.8%) | -1.8% | (-26.7%) | -3.2% | (-7.9%) | +1.6% | (-23.9%) | +4.5% | 49 / 103 |
| a22oi_1 | A1 (A2&B1&!B2) | -2.1%* | -1.7% | -26.4%* u | -3.2% | -4.5%* | +1.5% | -15.7%* u | +3.8% | 49 / 103 |
| a22oi_1 | A1 dflt- | (-2.1%) | -1.7% | (-23.7%) | -3.1% | (-4.5%) | +1.5% | (-23.4%) | +3.8% | 49 / 103 |
| a22oi_1 | A2 (A1&!B1&!B2) | -22.8%* u | -2.0% | -23.7%* u | -2.7% | -26.3%* u | +2.1% | -23.4%* u | +2.6% | 49 / 103 |
| a22oi_1 | A2 (A1&!B1&B2) | (-4.7%) | -1.7% | (-27.2%) | -2.8% | (-5.6%) | +1.5% | (-23.9%) | +2.6% | 49 / 103 |
| a22oi_1 | A2 (A1&B1&!B2) | (-0.5%) | -1.6% | (-27.0%) | -2.8% | (-2.6%) | +1.4% | (-16.9%) | +2.2% | 49 / 103 |
| a22oi_1 | A2 dflt- | (-0.5%) | -1.6% | (-23.7%) | -2.7% | (-2.6%) | +1.4% | (-23.4%) | +2.2% | 49 / 103 |
| a22oi_1 | B1 (!A1&!A2&B2) | (-27.4%) | -2.7% | (-23.1%) | -3.4% | (-30.5%) | +3.7% | (-25.0%) | +4.0% | 49 / 103 |
| a22oi_1 | B1 (!A1&A2&B2) | (-5.0%) | -2.6% | (-22.9%) | -3.5% | (-7.0%) | +2.6% | (-25.0%) | +4.1% | 49 / 103 |
| a22oi_1 | B1 (A1&!A2&B2) | +0.3%* | -2.4% | -22.6%* u | -3.4% | -4.3%* | +2.4% | -18.0%* u | +3.5% | 49 / 103 |
| a22oi_1 | B1 dflt- | (+0.3%) | -2.4% | (-22.6%) | -3.4% | (-4.3%) | +2.4% | (-18.0%) | +3.5% | 49 / 103 |
| a22oi_1 | B2 (!A1&!A2&B1) | (-27.2%) | -2.5% | (-23.7%) | -3.1% | (-29.9%) | +2.8% | (-25.1%) | +2.6% | 49 / 103 |
| a22oi_1 | B2 (!A1&A2&B1) | (-4.7%) | -2.4% | (-23.6%) | -3.1% | (-6.2%) | +2.4% | (-25.1%) | +2.7% | 49 / 103 |
| a22oi_1 | B2 (A1&!A2&B1) | +0.4%* | -2.3% | -23.4%* u | -3.1% | -3.3%* | +2.3% | -19.7%* u | +2.5% | 49 / 103 |
| a22oi_1 | B2 dflt- | (+0.4%) | -2.3% | (-23.4%) | -3.1% | (-3.3%) | +2.3% | (-19.7%) | +2.5% | 49 / 103 |
| o21ai_2 | A1 | -7.4%* | -2.0% | -19.8%* u | -3.5% | -8.7%* | +2.0% | -20.6%* u | +3.2% | 49 / 103 |
| o21ai_2 | A2 | -6.4%* | -2.7% | -19.9%* u | -4.0% | -7.9%* | +3.0% | -16.5%* u | +3.2% | 49 / 103 |
| o21ai_2 | B1 (!A1&A2) | (-6.8%) | -3.2% | (-30.6%) | -4.3% | (-20.0%) | +4.9% | (-21.9%) | +4.0% | 49 / 103 |
| o21ai_2 | B1 (A1&!A2) | -6.1%* | -3.2% | -20.8%* u | -3.9% | -8.9%* | +4.8% | -20.2%* u | +4.3% | 49 / 103 |
| o21ai_2 | B1 (A1&A2) | (-7.3%) | -3.2% | (-41.5%) | -4.5% | (-19.8%) | +4.8% | (-40.1%) | +4.1% | 49 / 103 |
| o21ai_2 | B1 dflt- | (-6.1%) | -3.2% | (-20.8%) | -3.9% | (-8.9%) | +4.8% | (-20.2%) | +4.3% | 49 / 103 |
| mux2i_1 | A0 (!A1&!S) | -9.9%* | -2.5% | -27.0%* u | -3.2% | +1.4%* | +2.8% | -24.9%* u | +4.6% | 49 / 103 |
| mux2i_1 | A0 (A1&!S) | (-1.0%) | -2.3% | (-34.4%) | -3.8% | (-4.7%) | +2.4% | (-13.9%) | +3.2% | 49 / 103 |
| mux2i_1 | A0 dflt- | (-1.0%) | -2.3% | (-27.0%) | -3.2% | (-4.7%) | +2.8% | (-24.9%) | +3.2% | 49 / 103 |
| mux2i_1 | A1 (!A0&S) | -15.0%* u | -2.5% | -26.3%* u | -3.1% | +4.3%* | +2.5% | -25.6%* u | +4.9% | 49 / 103 |
| mux2i_1 | A1 (A0&S) | (-6.1%) | -2.3% | (-36.4%) | -3.7% | (-8.2%) | +2.4% | (-16.8%) | +3.3% | 49 / 103 |
| mux2i_1 | A1 dflt- | (-6.1%) | -2.3% | (-26.3%) | -3.1% | (-8.2%) | +2.5% | (-25.6%) | +3.3% | 49 / 103 |
| mux2i_1 | S (!A0&A1) | -1.7%* | -1.6% | -27.3%* u | -2.8% | -4.7%* | +1.5% | -26.1%* u | +3.0% | 49 / 103 |
| mux2i_1 | S (A0&!A1) | -14.0%* u | -1.1% | -11.4%* u | -0.8% | -9.4%* | +0.1% | -26.3%* u | +0.6% | 49 / 103 |
| mux2i_1 | S dflt- | (-1.7%) | -1.6% | (-27.3%) | -2.8% | (-4.7%) | +1.5% | (-26.1%) | +3.0% | 49 / 103 |
| mux2i_1 | S dflt+ | (-14.0%) | -1.1% | (-11.4%) | -0.8% | (-9.4%) | +1.5% | (-26.3%) | +3.0% | 49 / 103 |
| xnor2_1 | A (!B) | -7.8%* | -1.6% | -22.1%* u | -2.8% | -7.4%* | +1.5% | -21.7%* u | +3.0% | 49 / 103 |
| xnor2_1 | A (B) | -10.4%* u | -1.1% | -11.5%* u | -0.8% | -3.1%* | +0.7% | -17.7%* u | +1.1% | 49 / 103 |
| xnor2_1 | A dflt- | (-7.8%) | -1.6% | (-22.1%) | -2.8% | (-7.4%) | +1.5% | (-21.7%) | +3.0% | 49 / 103 |
| xnor2_1 | A dflt+ | (-10.4%) | -1.1% | (-11.5%) | -0.8% | (-3.1%) | +1.5% | (-17.7%) | +3.0% | 49 / 103 |
| xnor2_1 | B (!A) | -6.4%* | -2.3% | -20.0%* u | -3.1% | -8.5%* | +2.4% | -16.6%* u | +3.3% | 49 / 103 |
| xnor2_1 | B (A) | -7.7%* | -1.1% | -7.2%* | -0.8% | -3.2%* | +1.0% | -20.4%* u | +1.2% | 49 / 103 |
| xnor2_1 | B dflt- | (-6.4%) | -2.3% | (-20.0%) | -3.1% | (-8.5%) | +2.4% | (-16.6%) | +1.7% | 49 / 103 |
| xnor2_1 | B dflt+ | (-7.7%) | -1.1% | (-7.2%) | -0.8% | (-3.2%) | +2.4% | (-20.4%) | +1.7% | 49 / 103 |
| buf_2 | A | -7.8%* | -1.1% | -8.9%* | -1.0% | -3.4%* | +0.9% | -12.6%* u | +2.7% | 49 / 103 |

## ss_100C_1v60: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.51% | +0.04% / +0.03% | -5.73% u / -6.05% u | -5.12% u / +8.87% u | +0.03% | +0.00% | 0.00 (0.000398..0.00946) | 66244 |
| clkinv_8 | +1.23% | +0.20% / +0.10% | -4.10% / -4.22% | -3.34% / +6.71% u | +0.13% | -0.01% | 0.00 (0.000926..0.00129) | 65926 |
| nand2_1 | -0.60% | -0.04% / +0.01% | -4.38% / -4.70% | -4.75% / +9.70% u | +0.02% | -0.00% | 0.01 (0.000398..0.0825) | 66538 |
| nor2_1 | +0.55% | +0.07% / +0.04% | -4.06% / -4.93% | -5.19% u / +11.39% u | +0.20% | -0.00% | 0.00 (0.000906..0.0103) | 66186 |
| a22oi_1 | +0.79% | +0.07% / +0.04% | -3.75% / -4.11% | -3.68% / +12.37% u | +0.17% | +0.00% | 0.01 (0.000948..0.0772) | 65858 |
| o21ai_2 | +0.65% | +0.14% / +0.20% | -4.68% / -4.97% | -3.95% / +10.71% u | +0.18% | -0.00% | 0.01 (0.000986..0.0276) | 64602 |
| mux2i_1 | +0.65% | +0.07% / +0.06% | -3.93% / -4.55% | -4.29% / +25.72% u | +0.19% | -0.00% | 0.00 (0.000832..0.0146) | 66165 |
| xnor2_1 | +0.64% | +0.07% / -0.05% | -2.90% / -3.08% | -5.02% u / +17.39% u | +0.20% | -0.00% | 0.00 (0.00231..0.0167) | 64986 |
| buf_2 | +0.75% | -0.00% / +0.03% | -2.94% / -2.84% | -3.25% / +14.23% u | -0.06% | +0.00% | 0.00 (0.000737..0.00294) | 63616 |

## ff_n40C_1v95: NLDM per arc

| cell | arc | cell_rise shipped | cell_rise direct | cell_fall shipped | cell_fall direct | rise_transition shipped | rise_transition direct | fall_transition shipped | fall_transition direct | n shipped / direct |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | A | +19.2%* u | -3.4% | +9.5%* | -6.6% u | +36.3%* u | +3.1% | +1.2%* | +3.7% | 49 / 103 |
| clkinv_8 | A | -5.1%* | -5.0% | -8.0%* | -8.0% u | +1.4%* | -4.6% | -12.8%* u | -4.9% | 49 / 103 |
| nand2_1 | A | +26.1%* u | -2.7% | +17.2%* u | -4.5% | +44.3%* u | +2.4% | +11.2%* u | +2.7% | 49 / 103 |
| nand2_1 | B | +28.2%* u | -2.6% | +13.7%* u | -4.4% | +45.6%* u | +2.3% | +10.1%* u | +2.1% | 49 / 103 |
| nor2_1 | A | +32.0%* u | -1.4% | +7.5%* | -4.2% | +46.2%* u | +1.7% | +0.5%* | +2.6% | 49 / 103 |
| nor2_1 | B | +32.6%* u | -2.1% | +11.6%* u | -4.7% | +46.4%* u | +1.9% | +1.4%* | +2.6% | 49 / 103 |
| a22oi_1 | A1 (A2&!B1&!B2) | +14.4%* u | -1.7% | +22.2%* u | -3.0% | +10.7%* u | +1.9% | +7.6%* | +2.5% | 49 / 103 |
| a22oi_1 | A1 (A2&!B1&B2) | (+29.0%) | -1.3% | (+12.2%) | -3.3% | (+31.0%) | +1.3% | (+4.0%) | +2.4% | 49 / 103 |
| a22oi_1 | A1 (A2&B1&!B2) | (+42.2%) | -1.1% | (+12.8%) | -3.2% | (+46.8%) | +1.1% | (+14.4%) | +2.2% | 49 / 103 |
| a22oi_1 | A1 dflt- | (+42.2%) | -1.1% | (+22.2%) | -3.0% | (+46.8%) | +1.1% | (+7.6%) | +2.2% | 49 / 103 |
| a22oi_1 | A2 (A1&!B1&!B2) | +17.2%* u | -1.6% | +18.2%* u | -3.0% | +15.7%* u | +1.4% | +7.9%* | +1.9% | 49 / 103 |
| a22oi_1 | A2 (A1&!B1&B2) | (+35.0%) | -1.1% | (+10.1%) | -3.2% | (+38.8%) | +1.1% | (+3.6%) | +1.8% | 49 / 103 |
| a22oi_1 | A2 (A1&B1&!B2) | (+48.1%) | -1.0% | (+10.5%) | -3.2% | (+54.1%) | +1.1% | (+11.7%) | +1.8% | 49 / 103 |
| a22oi_1 | A2 dflt- | (+48.1%) | -1.0% | (+18.2%) | -3.0% | (+54.1%) | +1.1% | (+7.9%) | +1.8% | 49 / 103 |
| a22oi_1 | B1 (!A1&!A2&B2) | +10.6%* u | -2.1% | +12.6%* u | -3.7% | +11.5%* u | +2.0% | +5.9%* | +2.4% | 49 / 103 |
| a22oi_1 | B1 (!A1&A2&B2) | (+34.2%) | -1.9% | (+12.8%) | -3.8% | (+48.5%) | +1.9% | (+5.2%) | +2.4% | 49 / 103 |
| a22oi_1 | B1 (A1&!A2&B2) | (+48.1%) | -1.7% | (+13.6%) | -3.7% | (+50.2%) | +2.0% | (+15.4%) | +2.4% | 49 / 103 |
| a22oi_1 | B1 dflt- | (+48.1%) | -1.7% | (+13.6%) | -3.7% | (+50.2%) | +2.0% | (+15.4%) | +2.4% | 49 / 103 |
| a22oi_1 | B2 (!A1&!A2&B1) | +12.4%* u | -1.9% | +9.6%* | -3.7% | +13.6%* u | +2.0% | +4.7%* | +1.9% | 49 / 103 |
| a22oi_1 | B2 (!A1&A2&B1) | (+38.3%) | -1.7% | (+9.7%) | -3.7% | (+51.7%) | +1.9% | (+4.3%) | +1.9% | 49 / 103 |
| a22oi_1 | B2 (A1&!A2&B1) | (+49.7%) | -1.6% | (+10.3%) | -3.6% | (+54.9%) | +1.4% | (+12.4%) | +1.8% | 49 / 103 |
| a22oi_1 | B2 dflt- | (+49.7%) | -1.6% | (+10.3%) | -3.6% | (+54.9%) | +1.4% | (+12.4%) | +1.8% | 49 / 103 |
| o21ai_2 | A1 | +15.4%* u | -1.5% | +11.2%* u | -4.2% | +17.9%* u | +2.0% | -1.9%* | -2.0% | 49 / 103 |
| o21ai_2 | A2 | +15.3%* u | -2.1% | +15.0%* u | -5.0% u | +18.0%* u | +2.1% | -3.2%* | +2.0% | 49 / 103 |
| o21ai_2 | B1 (!A1&A2) | (+7.2%) | -2.5% | (+25.2%) | -5.1% u | (+17.2%) | -2.5% | (+8.7%) | +2.7% | 49 / 103 |
| o21ai_2 | B1 (A1&!A2) | (+7.9%) | -2.5% | (+47.2%) | -4.3% | (+34.9%) | +2.3% | (+19.4%) | +2.6% | 49 / 103 |
| o21ai_2 | B1 (A1&A2) | +7.2%* | -2.5% | +11.5%* u | -5.5% u | +17.5%* u | -2.6% | -3.6%* | +3.0% | 49 / 103 |
| o21ai_2 | B1 dflt- | (+7.9%) | -2.5% | (+47.2%) | -4.3% | (+34.7%) | +2.3% | (+19.4%) | +2.6% | 49 / 103 |
| mux2i_1 | A0 (!A1&!S) | +18.0%* u | -2.0% | +23.2%* u | -3.4% | +25.2%* u | +1.6% | -8.0%* | +2.5% | 49 / 103 |
| mux2i_1 | A0 (A1&!S) | (+30.4%) | -1.7% | (+6.2%) | -3.8% | (+17.6%) | +2.2% | (+1.2%) | +2.2% | 49 / 103 |
| mux2i_1 | A0 dflt- | (+30.4%) | -1.7% | (+23.2%) | -3.4% | (+17.6%) | +1.6% | (-8.0%) | +2.2% | 49 / 103 |
| mux2i_1 | A1 (!A0&S) | +16.7%* u | -2.0% | +24.7%* u | -3.3% | +23.2%* u | +1.6% | -7.0%* | +2.5% | 49 / 103 |
| mux2i_1 | A1 (A0&S) | (+26.2%) | -1.7% | (+6.1%) | -3.8% | (+7.0%) | +2.3% | (-1.8%) | +2.3% | 49 / 103 |
| mux2i_1 | A1 dflt- | (+26.2%) | -1.7% | (+24.7%) | -3.3% | (+7.0%) | +1.6% | (-7.0%) | +2.3% | 49 / 103 |
| mux2i_1 | S (!A0&A1) | +20.4%* u | -1.2% | +2.5%* | -3.3% | +24.9%* u | +1.1% | -3.0%* | +1.9% | 49 / 103 |
| mux2i_1 | S (A0&!A1) | +20.0%* u | -0.8% | +16.0%* u | -0.6% | +23.2%* u | +0.1% | +1.4%* | +0.9% | 49 / 103 |
| mux2i_1 | S dflt- | (+20.4%) | -1.2% | (+2.5%) | -3.3% | (+24.9%) | +1.1% | (-3.0%) | +1.9% | 49 / 103 |
| mux2i_1 | S dflt+ | (+20.0%) | -0.8% | (+16.0%) | -0.6% | (+23.2%) | +1.1% | (+1.4%) | +1.9% | 49 / 103 |
| xnor2_1 | A (!B) | +14.1%* u | -1.2% | +8.5%* | -3.3% | +21.5%* u | +1.6% | +0.1%* | +1.9% | 49 / 103 |
| xnor2_1 | A (B) | +19.9%* u | -1.3% | +8.5%* | -0.5% | +18.0%* u | +0.4% | +10.9%* u | +1.3% | 49 / 103 |
| xnor2_1 | A dflt- | (+14.1%) | -1.2% | (+8.5%) | -3.3% | (+21.5%) | +1.6% | (+0.1%) | +1.9% | 49 / 103 |
| xnor2_1 | A dflt+ | (+19.9%) | -1.3% | (+8.5%) | -0.5% | (+18.0%) | +1.6% | (+10.9%) | +1.9% | 49 / 103 |
| xnor2_1 | B (!A) | +15.7%* u | -1.7% | +10.4%* u | -3.8% | +21.5%* u | +2.2% | +2.3%* | +2.0% | 49 / 103 |
| xnor2_1 | B (A) | +21.1%* u | -1.7% | +6.4%* | -0.5% | +18.1%* u | -1.0% | +4.0%* | +1.3% | 49 / 103 |
| xnor2_1 | B dflt- | (+15.7%) | -1.7% | (+10.4%) | -3.8% | (+21.5%) | +2.2% | (+2.3%) | +1.6% | 49 / 103 |
| xnor2_1 | B dflt+ | (+21.1%) | -1.7% | (+6.4%) | -0.5% | (+18.1%) | +2.2% | (+4.0%) | +1.6% | 49 / 103 |
| buf_2 | A | +23.1%* u | -2.0% | +16.3%* u | -0.7% | +31.5%* u | +0.7% | +5.8%* | +2.1% | 49 / 103 |

## ff_n40C_1v95: per cell

| cell | CCS charge | vector delay / slew | ccs_ceff delay drv / far | ccs_ceff slew drv / far | caps | leakage | ours/kit leakage, median (min..max) | bytes per timing group |
|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.62% | +0.31% / +0.01% | -7.77% / -7.81% | -4.71% / +6.91% u | +0.04% | -0.07% | 1.58 (0.295..1.59) | 64314 |
| clkinv_8 | -0.51% | +0.03% / +0.03% | -4.49% / -4.68% | -2.54% / +4.31% | +0.06% | -0.50% | 1.57 (0.0174..1.59) | 64488 |
| nand2_1 | -0.52% | +0.03% / +0.02% | -4.23% / -4.84% | -5.13% u / +11.10% u | +0.04% | +3.50% u | 0.27 (0.0308..1.59) | 65079 |
| nor2_1 | +0.64% | -0.08% / +0.03% | -3.44% / -5.45% u | -5.32% u / +13.67% u | -0.04% | -0.36% | 1.54 (0.291..1.59) | 66142 |
| a22oi_1 | -1.10% | -0.20% / +0.06% | -3.39% / -4.24% | -3.85% / +14.17% u | -0.18% | +6.58% u | 0.30 (0.055..1.59) | 64110 |
| o21ai_2 | +1.18% | +0.09% / +0.03% | -3.58% / -4.49% | -4.55% / +9.85% u | +0.04% | +0.81% | 0.23 (7.39e-05..1.59) | 64406 |
| mux2i_1 | +1.19% | +0.10% / +0.10% | -3.89% / -4.57% | -4.24% / +29.76% u | -0.19% | +0.19% | 1.57 (0.299..1.59) | 65043 |
| xnor2_1 | -0.69% | +0.06% / +0.04% | -2.78% / -3.59% | -5.74% u / +14.52% u | +0.09% | -0.07% | 1.58 (0.199..1.59) | 64414 |
| buf_2 | -0.52% | -0.03% / +0.04% | -2.42% / -2.27% | -2.82% / +10.20% u | -0.12% | +0.00% | 1.32 (0.924..1.58) | 63515 |

## Histograms

Error histograms per arc class (shipped tables, direct decks at every corner) are drawn as PNG files in build/report/ by `bin/uscurve histograms` (gnuplot); they are not committed.

