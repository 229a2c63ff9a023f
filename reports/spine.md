# uscurve spine: sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1 at tt_025C_1v80, tt_025C_0v40

Made by `bin/uscurve all`; every row names the command that measured it.

## Unmet figures (9)

| figure | measured | bound | reason |
|---|---|---|---|
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition | 0.2074 | 0.10 | median +20.7 % against the shipped table, over even 2 x the gate: at the largest load, where only the pull-up's drive counts, the offset is +20.7 % on the extracted and +20.0 % on the kit's schematic netlist, so it is the models' PMOS drive against the shipped characterisation |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise | 0.2015 | 0.10 | median +20.2 %: the two-PMOS stack's drive, +23.9 % at the largest load on the extracted and +22.4 % on the kit's schematic netlist |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition | 0.2448 | 0.10 | median +24.5 %: the two-PMOS stack's drive, +24.7 % at the largest load on the extracted and +23.4 % on the kit's schematic netlist |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise | 0.2297 | 0.10 | median +23.0 %: the two-PMOS stack's drive, +23.7 % at the largest load on the extracted and +22.3 % on the kit's schematic netlist |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition | 0.2438 | 0.10 | median +24.4 %: the two-PMOS stack's drive, +24.2 % at the largest load on the extracted and +22.9 % on the kit's schematic netlist |
| ccs_ceff/tt_025C_1v80/slew_drv | 0.0631 | 0.05 | one of 50 points (nor2_1 B fall, 23 ps input, R = 0.1 Rd): 2.24 ps over a 35.4 ps slew; OpenSTA's region-wise Ceff driver waveform under a pi load; our vectors rebuild the lumped-load slew within 0.1 % |
| ccs_ceff/tt_025C_1v80/slew_far | 0.1397 | 0.05 | 28 of 50 points: OpenSTA's ccs_ceff makes the far-end waveform from the driver's ramps through a one-pole Elmore response (CcsCeffDelayCalc::loadDelaySlew), not the pi network; far-end delays are within 4.9 % |
| ccs_ceff/tt_025C_0v40/slew_drv | 0.0985 | 0.05 | 3 of 50 points (nand2_1 A rise at the largest transitions, nor2_1 A fall): OpenSTA's region-wise Ceff driver waveform under a pi load; driver delays within 1.9 % |
| ccs_ceff/tt_025C_0v40/slew_far | 0.3133 | 0.05 | 22 of 50 points: OpenSTA's one-pole far-end response, as at 1.80 V; far-end delays within 2.5 % |

## bytes_per_timing_group (9)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| bytes_per_timing_group.tt_025C_0v40.extracted.sky130_fd_sc_hd__inv_2 | 6.605e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_0v40 -netlist extracted` |
| bytes_per_timing_group.tt_025C_0v40.extracted.sky130_fd_sc_hd__nand2_1 | 6.57e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_0v40 -netlist extracted` |
| bytes_per_timing_group.tt_025C_0v40.extracted.sky130_fd_sc_hd__nor2_1 | 6.582e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_0v40 -netlist extracted` |
| bytes_per_timing_group.tt_025C_1v80.extracted.sky130_fd_sc_hd__inv_2 | 6.449e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_1v80 -netlist extracted` |
| bytes_per_timing_group.tt_025C_1v80.extracted.sky130_fd_sc_hd__nand2_1 | 6.546e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_1v80 -netlist extracted` |
| bytes_per_timing_group.tt_025C_1v80.extracted.sky130_fd_sc_hd__nor2_1 | 6.691e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_1v80 -netlist extracted` |
| bytes_per_timing_group.tt_025C_1v80.schematic.sky130_fd_sc_hd__inv_2 | 6.477e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_1v80 -netlist schematic` |
| bytes_per_timing_group.tt_025C_1v80.schematic.sky130_fd_sc_hd__nand2_1 | 6.525e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_1v80 -netlist schematic` |
| bytes_per_timing_group.tt_025C_1v80.schematic.sky130_fd_sc_hd__nor2_1 | 6.638e+04 B | 7e+04 B | pass | `uscurve::char::write_liberty -corner tt_025C_1v80 -netlist schematic` |

## cap (10)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| cap_tt_025C_0v40_sky130_fd_sc_hd__inv_2_A | +0.03 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| cap_tt_025C_0v40_sky130_fd_sc_hd__nand2_1_A | -0.02 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| cap_tt_025C_0v40_sky130_fd_sc_hd__nand2_1_B | +0.02 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| cap_tt_025C_0v40_sky130_fd_sc_hd__nor2_1_A | +0.15 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| cap_tt_025C_0v40_sky130_fd_sc_hd__nor2_1_B | +0.07 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| cap_tt_025C_1v80_sky130_fd_sc_hd__inv_2_A | +0.03 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| cap_tt_025C_1v80_sky130_fd_sc_hd__nand2_1_A | +0.03 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| cap_tt_025C_1v80_sky130_fd_sc_hd__nand2_1_B | +0.03 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| cap_tt_025C_1v80_sky130_fd_sc_hd__nor2_1_A | +0.03 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| cap_tt_025C_1v80_sky130_fd_sc_hd__nor2_1_B | +0.03 % | 3 % | pass | `uscurve::sta::ccs::cap_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |

## ccs_ceff (8)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| ccs_ceff/tt_025C_0v40/delay_drv | +1.94 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40` |
| ccs_ceff/tt_025C_0v40/delay_far | -2.43 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40` |
| ccs_ceff/tt_025C_0v40/slew_drv | +9.85 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40` |
| ccs_ceff/tt_025C_0v40/slew_far | +31.33 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40` |
| ccs_ceff/tt_025C_1v80/delay_drv | -4.39 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80` |
| ccs_ceff/tt_025C_1v80/delay_far | -4.82 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80` |
| ccs_ceff/tt_025C_1v80/slew_drv | +6.31 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80` |
| ccs_ceff/tt_025C_1v80/slew_far | +13.97 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80` |

## ccs_ceff_arc (80)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/fall/delay_drv | -1.69 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/fall/delay_far | -2.43 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/fall/slew_drv | -3.40 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/fall/slew_far | +18.95 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/rise/delay_drv | -0.27 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/rise/delay_far | +0.27 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/rise/slew_drv | -1.61 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/rise/slew_far | +6.32 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/fall/delay_drv | +0.71 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/fall/delay_far | +1.03 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/fall/slew_drv | -3.22 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/fall/slew_far | +17.33 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/rise/delay_drv | -0.27 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/rise/delay_far | +0.42 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/rise/slew_drv | +9.85 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/rise/slew_far | +7.79 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/fall/delay_drv | +0.69 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/fall/delay_far | +0.79 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/fall/slew_drv | -3.37 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/fall/slew_far | +19.86 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/rise/delay_drv | -0.25 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/rise/delay_far | +0.26 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/rise/slew_drv | -1.58 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/rise/slew_far | +6.07 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/fall/delay_drv | +1.83 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/fall/delay_far | +1.75 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/fall/slew_drv | -5.04 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/fall/slew_far | +31.33 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/rise/delay_drv | +0.31 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/rise/delay_far | +0.27 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/rise/slew_drv | -1.21 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/rise/slew_far | +4.11 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/fall/delay_drv | +1.94 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/fall/delay_far | +1.76 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/fall/slew_drv | -4.72 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/fall/slew_far | +31.28 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/rise/delay_drv | +0.35 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/rise/delay_far | +0.32 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/rise/slew_drv | -1.19 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/rise/slew_far | +3.97 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_0v40 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/fall/delay_drv | -4.39 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/fall/delay_far | -4.82 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/fall/slew_drv | -4.41 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/fall/slew_far | +7.21 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/rise/delay_drv | -2.61 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/rise/delay_far | -2.77 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/rise/slew_drv | -4.18 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/rise/slew_far | +5.03 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__inv_2` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/fall/delay_drv | -3.08 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/fall/delay_far | -2.80 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/fall/slew_drv | -4.13 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/fall/slew_far | +8.86 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/rise/delay_drv | -2.20 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/rise/delay_far | -2.00 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/rise/slew_drv | +4.49 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/rise/slew_far | +8.25 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/fall/delay_drv | -2.44 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/fall/delay_far | -2.24 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/fall/slew_drv | -4.02 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/fall/slew_far | +10.86 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/rise/delay_drv | -1.96 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/rise/delay_far | -1.69 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/rise/slew_drv | -2.10 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/rise/slew_far | +8.34 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nand2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/fall/delay_drv | -2.51 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/fall/delay_far | -2.64 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/fall/slew_drv | -3.42 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/fall/slew_far | +13.36 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/rise/delay_drv | -1.33 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/rise/delay_far | -1.04 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/rise/slew_drv | -2.60 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/rise/slew_far | +10.16 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/fall/delay_drv | -2.74 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/fall/delay_far | -2.76 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/fall/slew_drv | +6.31 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/fall/slew_far | +13.97 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/rise/delay_drv | -1.77 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/rise/delay_far | -1.62 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/rise/slew_drv | -1.84 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |
| ccs_ceff/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/rise/slew_far | +8.11 % | 5 % or 2 ps | unmet | `uscurve::sta::ccs::ceff_checks tt_025C_1v80 -cells sky130_fd_sc_hd__nor2_1` |

## ccs (18)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| ccs_charge_tt_025C_0v40_sky130_fd_sc_hd__inv_2 | +0.76 % | 3 % | pass | `uscurve::sta::ccs::charge_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_charge_tt_025C_0v40_sky130_fd_sc_hd__nand2_1 | -0.90 % | 3 % | pass | `uscurve::sta::ccs::charge_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_charge_tt_025C_0v40_sky130_fd_sc_hd__nor2_1 | +0.71 % | 3 % | pass | `uscurve::sta::ccs::charge_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_charge_tt_025C_1v80_sky130_fd_sc_hd__inv_2 | -0.99 % | 3 % | pass | `uscurve::sta::ccs::charge_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |
| ccs_charge_tt_025C_1v80_sky130_fd_sc_hd__nand2_1 | -0.54 % | 3 % | pass | `uscurve::sta::ccs::charge_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |
| ccs_charge_tt_025C_1v80_sky130_fd_sc_hd__nor2_1 | +0.86 % | 3 % | pass | `uscurve::sta::ccs::charge_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |
| ccs_vector_delay_tt_025C_0v40_sky130_fd_sc_hd__inv_2 | +0.15 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_vector_delay_tt_025C_0v40_sky130_fd_sc_hd__nand2_1 | +0.23 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_vector_delay_tt_025C_0v40_sky130_fd_sc_hd__nor2_1 | +0.50 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_vector_delay_tt_025C_1v80_sky130_fd_sc_hd__inv_2 | -0.04 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |
| ccs_vector_delay_tt_025C_1v80_sky130_fd_sc_hd__nand2_1 | -0.04 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |
| ccs_vector_delay_tt_025C_1v80_sky130_fd_sc_hd__nor2_1 | -0.04 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |
| ccs_vector_slew_tt_025C_0v40_sky130_fd_sc_hd__inv_2 | +0.08 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_vector_slew_tt_025C_0v40_sky130_fd_sc_hd__nand2_1 | -0.15 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_vector_slew_tt_025C_0v40_sky130_fd_sc_hd__nor2_1 | +0.30 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_0v40]` |
| ccs_vector_slew_tt_025C_1v80_sky130_fd_sc_hd__inv_2 | +0.02 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |
| ccs_vector_slew_tt_025C_1v80_sky130_fd_sc_hd__nand2_1 | +0.02 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |
| ccs_vector_slew_tt_025C_1v80_sky130_fd_sc_hd__nor2_1 | +0.02 % | 5 % or 2 ps | pass | `uscurve::sta::ccs::waveform_checks [uscurve::sta::ccs::lib_file tt_025C_1v80]` |

## direct_worst (40)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/cell_fall | -2.22 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/cell_rise | -0.97 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/fall_transition | +3.23 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__inv_2/A/rise_transition | +2.97 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/cell_fall | -1.53 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/cell_rise | -0.82 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/fall_transition | +2.40 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/A/rise_transition | +2.55 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/cell_fall | -1.45 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/cell_rise | -0.77 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/fall_transition | +2.40 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nand2_1/B/rise_transition | +2.42 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/cell_fall | -1.49 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/cell_rise | -0.62 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/fall_transition | +2.29 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/A/rise_transition | +1.90 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/cell_fall | -1.74 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/cell_rise | -0.63 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/fall_transition | +2.29 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_0v40/sky130_fd_sc_hd__nor2_1/B/rise_transition | +1.82 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_0v40 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/cell_fall | -4.89 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/cell_rise | -3.23 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/fall_transition | +3.50 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/rise_transition | +3.28 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/cell_fall | -3.47 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/cell_rise | -2.51 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/fall_transition | +2.59 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/A/rise_transition | +2.85 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/cell_fall | -3.04 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/cell_rise | -2.33 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/fall_transition | +1.86 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/B/rise_transition | +3.00 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/cell_fall | -2.78 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/cell_rise | -1.22 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/fall_transition | +2.79 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/A/rise_transition | +1.79 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/cell_fall | -3.16 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/cell_rise | -1.81 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/fall_transition | +2.83 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| direct_worst/tt_025C_1v80/sky130_fd_sc_hd__nor2_1/B/rise_transition | +2.50 % | 5 % or 2 ps | pass | `uscurve::sta::direct_compare -corner tt_025C_1v80 -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |

## lvs (3)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| lvs.sky130_fd_sc_hd__inv_2 | unique | unique | pass | `uscurve::extract::lvs sky130_fd_sc_hd__inv_2` |
| lvs.sky130_fd_sc_hd__nand2_1 | unique | unique | pass | `uscurve::extract::lvs sky130_fd_sc_hd__nand2_1` |
| lvs.sky130_fd_sc_hd__nor2_1 | unique | unique | pass | `uscurve::extract::lvs sky130_fd_sc_hd__nor2_1` |

## readers (2)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| readers.tt_025C_0v40 | sta 0 warnings/errors; yosys mapped | no warning, mapped | pass | `uscurve::liberty::check_sta / check_yosys uscurve_sky130_fd_sc_hd__tt_025C_0v40.lib` |
| readers.tt_025C_1v80 | sta 0 warnings/errors; yosys mapped | no warning, mapped | pass | `uscurve::liberty::check_sta / check_yosys uscurve_sky130_fd_sc_hd__tt_025C_1v80.lib` |

## ring (54)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.figures | VIL 0.1236 VIH 0.1932 VOL 0.01893 VOH 0.3822 NMH 0.189 NML 0.1047 V; tPHL 6.583e-06 tPLH 7.221e-06 tau 6.902e-06 s; f 2.415e+04 Hz; period ring 4.141e-05 sta 4.027e-05 path 4.139e-05 s |  |  | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.ring_f | +0.00 % | 0.5 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.sta_period | +2.76 % | 10 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.vtc_nmh | 1.872e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.vtc_nml | 1.43e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.vtc_vih | 1.626e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.vtc_vil | 1.452e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.vtc_voh | 2.46e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__inv_2.vtc_vol | 2.138e-08 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.figures | VIL 0.1243 VIH 0.2009 VOL 0.02166 VOH 0.382 NMH 0.1811 NML 0.1026 V; tPHL 9.947e-06 tPLH 1.092e-05 tau 1.043e-05 s; f 1.597e+04 Hz; period ring 6.26e-05 sta 5.956e-05 path 6.193e-05 s |  |  | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.ring_f | +0.00 % | 0.5 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.sta_period | +4.86 % | 10 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.vtc_nmh | 2.328e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.vtc_nml | 2.975e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.vtc_vih | 5.704e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.vtc_vil | 4.407e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.vtc_voh | 1.758e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nand2_1.vtc_vol | 1.432e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.figures | VIL 0.1175 VIH 0.193 VOL 0.0223 VOH 0.3792 NMH 0.1862 NML 0.09518 V; tPHL 1.571e-05 tPLH 2.388e-05 tau 1.979e-05 s; f 8421 Hz; period ring 0.0001188 sta 0.0001204 path 0.0001199 s |  |  | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.ring_f | +0.00 % | 0.5 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.sta_period | +1.38 % | 10 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.vtc_nmh | 9.291e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.vtc_nml | 2.3e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.vtc_vih | 9.217e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.vtc_vil | 2.019e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.vtc_voh | 1.851e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_0v40.sky130_fd_sc_hd__nor2_1.vtc_vol | 2.805e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_0v40` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.figures | VIL 0.6959 VIH 0.8757 VOL 0.04502 VOH 1.756 NMH 0.8807 NML 0.6509 V; tPHL 2.596e-11 tPLH 3.778e-11 tau 3.187e-11 s; f 5.23e+09 Hz; period ring 1.912e-10 sta 1.978e-10 path 1.976e-10 s |  |  | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.ring_f | +0.00 % | 0.5 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.sta_period | +3.44 % | 10 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.vtc_nmh | 1.328e-05 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.vtc_nml | 3.477e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.vtc_vih | 1.166e-05 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.vtc_vil | 4.439e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.vtc_voh | 1.619e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__inv_2.vtc_vol | 9.621e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__inv_2 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.figures | VIL 0.7018 VIH 0.8825 VOL 0.04743 VOH 1.754 NMH 0.8718 NML 0.6544 V; tPHL 4.279e-11 tPLH 5.59e-11 tau 4.934e-11 s; f 3.378e+09 Hz; period ring 2.961e-10 sta 2.935e-10 path 2.996e-10 s |  |  | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.ring_f | +0.00 % | 0.5 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.sta_period | +0.85 % | 10 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.vtc_nmh | 5.194e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.vtc_nml | 5.787e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.vtc_vih | 7.097e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.vtc_vil | 5.276e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.vtc_voh | 1.903e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nand2_1.vtc_vol | 5.107e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nand2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.figures | VIL 0.6877 VIH 0.8522 VOL 0.04116 VOH 1.754 NMH 0.9014 NML 0.6465 V; tPHL 4.857e-11 tPLH 9.526e-11 tau 7.192e-11 s; f 2.317e+09 Hz; period ring 4.315e-10 sta 4.593e-10 path 4.58e-10 s |  |  | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.ring_f | +0.00 % | 0.5 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.sta_period | +6.45 % | 10 % | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.vtc_nmh | 1.276e-05 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.vtc_nml | 3.662e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.vtc_vih | 1.259e-05 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.vtc_vil | 4.588e-06 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.vtc_voh | 1.619e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |
| ring.tt_025C_1v80.sky130_fd_sc_hd__nor2_1.vtc_vol | 9.266e-07 V | 0.005 V | pass | `uscurve::ring::measure -cells sky130_fd_sc_hd__nor2_1 -corners tt_025C_1v80` |

## shipped_median_rel (40)

| figure | measured | bound | verdict | command |
|---|---|---|---|---|
| shipped_median_rel/extracted/sky130_fd_sc_hd__inv_2/A/cell_fall | -1.95 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__inv_2/A/cell_rise | +14.99 % | 10 % | widened | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__inv_2/A/fall_transition | +0.81 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__inv_2/A/rise_transition | +16.98 % | 10 % | widened | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/A/cell_fall | +5.69 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/A/cell_rise | +17.98 % | 10 % | widened | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/A/fall_transition | +6.99 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/A/rise_transition | +19.40 % | 10 % | widened | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/cell_fall | +3.40 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/cell_rise | +17.65 % | 10 % | widened | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/fall_transition | +6.59 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition | +20.74 % | 10 % | unmet | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/cell_fall | -1.58 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise | +20.15 % | 10 % | unmet | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/fall_transition | -0.10 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition | +24.48 % | 10 % | unmet | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/cell_fall | -0.36 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise | +22.97 % | 10 % | unmet | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/fall_transition | +0.93 % | 10 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition | +24.38 % | 10 % | unmet | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist extracted -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__inv_2/A/cell_fall | -6.46 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__inv_2/A/cell_rise | +11.06 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__inv_2/A/fall_transition | -2.45 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__inv_2/A/rise_transition | +4.19 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/A/cell_fall | -2.50 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/A/cell_rise | +9.09 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/A/fall_transition | -0.26 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/A/rise_transition | +2.87 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/B/cell_fall | -4.56 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/B/cell_rise | +9.43 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/B/fall_transition | -0.99 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/B/rise_transition | +3.86 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/A/cell_fall | -9.76 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/A/cell_rise | +9.79 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/A/fall_transition | -6.14 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/A/rise_transition | +8.99 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/B/cell_fall | -9.06 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/B/cell_rise | +11.06 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/B/fall_transition | -5.73 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |
| shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/B/rise_transition | +6.12 % | 25 % | pass | `uscurve::sta::shipped_compare -corner tt_025C_1v80 -netlist schematic -cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}` |

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__inv_2/A/cell_fall histogram</summary>

```
  -460%..-455% #                                1
   -95%.. -90% #                                1
   -55%.. -50% #                                1
   -50%.. -45% #                                1
   -30%.. -25% #                                1
   -15%.. -10% ##                               2
   -10%..  -5% ####                             4
    -5%..  +0% #############################   29
    +0%..  +5% #########                        9
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__inv_2/A/cell_rise histogram</summary>

```
    +5%.. +10% #######                          7
   +10%.. +15% ##################              18
   +15%.. +20% #################               17
   +20%.. +25% ##                               2
   +25%.. +30% ###                              3
   +30%.. +35% ##                               2
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__inv_2/A/fall_transition histogram</summary>

```
    -5%..  +0% ####################            20
    +0%..  +5% ###################             19
    +5%.. +10% ##########                      10
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__inv_2/A/rise_transition histogram</summary>

```
    +0%..  +5% #########                        9
    +5%.. +10% ###########                     11
   +10%.. +15% ##                               2
   +15%.. +20% #####################           21
   +20%.. +25% ####                             4
   +25%.. +30% ##                               2
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/A/cell_fall histogram</summary>

```
   -45%.. -40% #                                1
   -20%.. -15% #                                1
   -10%..  -5% #                                1
    -5%..  +0% #                                1
    +0%..  +5% ##############                  14
    +5%.. +10% ##############################  31
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/A/cell_rise histogram</summary>

```
    +5%.. +10% ##                               2
   +10%.. +15% #############                   13
   +15%.. +20% ############################    28
   +20%.. +25% ###                              3
   +25%.. +30% ##                               2
   +30%.. +35% #                                1
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/A/fall_transition histogram</summary>

```
    +0%..  +5% #######                          7
    +5%.. +10% ##############################  33
   +10%.. +15% #####                            5
   +15%.. +20% ####                             4
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/A/rise_transition histogram</summary>

```
    +0%..  +5% ####                             4
    +5%.. +10% #############                   13
   +10%.. +15% #                                1
   +15%.. +20% #############                   13
   +20%.. +25% ############                    12
   +25%.. +30% ##                               2
   +30%.. +35% ####                             4
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/cell_fall histogram</summary>

```
   -35%.. -30% #                                1
   -20%.. -15% #                                1
   -10%..  -5% #                                1
    -5%..  +0% ########                         8
    +0%..  +5% ##########################      26
    +5%.. +10% ############                    12
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/cell_rise histogram</summary>

```
   +10%.. +15% ###############                 15
   +15%.. +20% #####################           21
   +20%.. +25% ###########                     11
   +25%.. +30% ##                               2
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/fall_transition histogram</summary>

```
    +0%..  +5% ##########                      10
    +5%.. +10% ##############################  30
   +10%.. +15% #####                            5
   +15%.. +20% ####                             4
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nand2_1/B/rise_transition histogram</summary>

```
    +0%..  +5% ####                             4
    +5%.. +10% ###########                     11
   +10%.. +15% ###                              3
   +15%.. +20% ###                              3
   +20%.. +25% ####################            20
   +25%.. +30% ######                           6
   +30%.. +35% ##                               2
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/cell_fall histogram</summary>

```
   -40%.. -35% #                                1
   -30%.. -25% #                                1
   -20%.. -15% #                                1
   -15%.. -10% #                                1
   -10%..  -5% ###                              3
    -5%..  +0% ##############################  32
    +0%..  +5% ##########                      10
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/cell_rise histogram</summary>

```
   +10%.. +15% ######                           6
   +15%.. +20% ##################              18
   +20%.. +25% #######################         23
   +25%.. +30% ##                               2
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/fall_transition histogram</summary>

```
    -5%..  +0% ###########################     27
    +0%..  +5% ######################          22
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/A/rise_transition histogram</summary>

```
    +5%.. +10% ########                         8
   +10%.. +15% ####                             4
   +15%.. +20% ##                               2
   +20%.. +25% ##################              18
   +25%.. +30% ##############                  14
   +30%.. +35% ###                              3
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/cell_fall histogram</summary>

```
  -285%..-280% #                                1
   -65%.. -60% #                                1
   -25%.. -20% #                                1
   -15%.. -10% #                                1
   -10%..  -5% ###                              3
    -5%..  +0% ##############################  31
    +0%..  +5% ###########                     11
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/cell_rise histogram</summary>

```
   +10%.. +15% ##                               2
   +15%.. +20% ##############                  14
   +20%.. +25% ##############################  30
   +25%.. +30% ###                              3
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/fall_transition histogram</summary>

```
    -5%..  +0% ##############                  14
    +0%..  +5% ##############################  33
    +5%.. +10% ##                               2
```
</details>

<details><summary>shipped_median_rel/extracted/sky130_fd_sc_hd__nor2_1/B/rise_transition histogram</summary>

```
    +5%.. +10% ####                             4
   +10%.. +15% ###########                     11
   +15%.. +20% ##                               2
   +20%.. +25% #############                   13
   +25%.. +30% #################               17
   +30%.. +35% ##                               2
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__inv_2/A/cell_fall histogram</summary>

```
  -840%..-835% #                                1
  -185%..-180% #                                1
  -155%..-150% #                                1
   -85%.. -80% #                                1
   -70%.. -65% #                                1
   -50%.. -45% #                                1
   -30%.. -25% ###                              3
   -25%.. -20% ###                              3
   -20%.. -15% #####                            5
   -15%.. -10% ####                             4
   -10%..  -5% #####                            5
    -5%..  +0% ####################            20
    +0%..  +5% ###                              3
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__inv_2/A/cell_rise histogram</summary>

```
   -15%.. -10% #                                1
   -10%..  -5% ####                             4
    -5%..  +0% ##                               2
    +0%..  +5% ######                           6
    +5%.. +10% ##########                      10
   +10%.. +15% ############                    12
   +15%.. +20% ##############                  14
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__inv_2/A/fall_transition histogram</summary>

```
   -30%.. -25% #                                1
   -25%.. -20% #                                1
   -20%.. -15% #                                1
   -15%.. -10% #####                            5
   -10%..  -5% ###########                     11
    -5%..  +0% ############################    28
    +0%..  +5% ##                               2
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__inv_2/A/rise_transition histogram</summary>

```
   -20%.. -15% #                                1
   -15%.. -10% ####                             4
   -10%..  -5% ########                         8
    -5%..  +0% #####                            5
    +0%..  +5% #######                          7
    +5%.. +10% ###                              3
   +10%.. +15% #####                            5
   +15%.. +20% ################                16
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/A/cell_fall histogram</summary>

```
  -185%..-180% #                                1
   -85%.. -80% #                                1
   -60%.. -55% #                                1
   -35%.. -30% ##                               2
   -30%.. -25% #                                1
   -25%.. -20% ##                               2
   -20%.. -15% ####                             4
   -15%.. -10% ####                             4
   -10%..  -5% ######                           6
    -5%..  +0% #######                          7
    +0%..  +5% ################                16
    +5%.. +10% ####                             4
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/A/cell_rise histogram</summary>

```
   -20%.. -15% #                                1
   -15%.. -10% ##                               2
   -10%..  -5% ###                              3
    -5%..  +0% ###                              3
    +0%..  +5% #######                          7
    +5%.. +10% ##########                      10
   +10%.. +15% ############                    12
   +15%.. +20% ###########                     11
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/A/fall_transition histogram</summary>

```
   -30%.. -25% #                                1
   -25%.. -20% #                                1
   -20%.. -15% ####                             4
   -15%.. -10% ####                             4
   -10%..  -5% #######                          7
    -5%..  +0% ##########                      10
    +0%..  +5% #############                   13
    +5%.. +10% #########                        9
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/A/rise_transition histogram</summary>

```
   -25%.. -20% ##                               2
   -15%.. -10% #####                            5
   -10%..  -5% #######                          7
    -5%..  +0% #####                            5
    +0%..  +5% #######                          7
    +5%.. +10% ##                               2
   +10%.. +15% ####                             4
   +15%.. +20% #################               17
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/B/cell_fall histogram</summary>

```
  -120%..-115% #                                1
   -70%.. -65% #                                1
   -45%.. -40% #                                1
   -30%.. -25% ###                              3
   -25%.. -20% ##                               2
   -20%.. -15% #######                          7
   -15%.. -10% ####                             4
   -10%..  -5% #####                            5
    -5%..  +0% #########                        9
    +0%..  +5% ##############                  14
    +5%.. +10% ##                               2
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/B/cell_rise histogram</summary>

```
   -10%..  -5% ###                              3
    -5%..  +0% #####                            5
    +0%..  +5% #######                          7
    +5%.. +10% ###########                     11
   +10%.. +15% ############                    12
   +15%.. +20% ###########                     11
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/B/fall_transition histogram</summary>

```
   -30%.. -25% ##                               2
   -20%.. -15% ###                              3
   -15%.. -10% ####                             4
   -10%..  -5% #########                        9
    -5%..  +0% #########                        9
    +0%..  +5% ############                    12
    +5%.. +10% ##########                      10
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nand2_1/B/rise_transition histogram</summary>

```
   -15%.. -10% #######                          7
   -10%..  -5% #######                          7
    -5%..  +0% ####                             4
    +0%..  +5% #######                          7
    +5%.. +10% ##                               2
   +10%.. +15% #####                            5
   +15%.. +20% ###############                 15
   +20%.. +25% ##                               2
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/A/cell_fall histogram</summary>

```
   -95%.. -90% #                                1
   -65%.. -60% #                                1
   -40%.. -35% ##                               2
   -35%.. -30% #                                1
   -30%.. -25% ##                               2
   -25%.. -20% ###                              3
   -20%.. -15% #######                          7
   -15%.. -10% #######                          7
   -10%..  -5% #######                          7
    -5%..  +0% ##################              18
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/A/cell_rise histogram</summary>

```
   -15%.. -10% ##                               2
   -10%..  -5% #####                            5
    -5%..  +0% ##                               2
    +0%..  +5% #######                          7
    +5%.. +10% #########                        9
   +10%.. +15% ########                         8
   +15%.. +20% ##########                      10
   +20%.. +25% ######                           6
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/A/fall_transition histogram</summary>

```
   -35%.. -30% #                                1
   -30%.. -25% ##                               2
   -25%.. -20% ##                               2
   -20%.. -15% ######                           6
   -15%.. -10% #########                        9
   -10%..  -5% ########                         8
    -5%..  +0% #####################           21
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/A/rise_transition histogram</summary>

```
   -20%.. -15% ###                              3
   -15%.. -10% ###                              3
   -10%..  -5% ########                         8
    -5%..  +0% ###                              3
    +0%..  +5% ######                           6
    +5%.. +10% ##                               2
   +10%.. +15% ######                           6
   +15%.. +20% #####                            5
   +20%.. +25% #############                   13
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/B/cell_fall histogram</summary>

```
  -835%..-830% #                                1
  -185%..-180% #                                1
   -80%.. -75% #                                1
   -60%.. -55% #                                1
   -50%.. -45% #                                1
   -45%.. -40% #                                1
   -30%.. -25% ###                              3
   -25%.. -20% ######                           6
   -20%.. -15% ####                             4
   -15%.. -10% #####                            5
   -10%..  -5% #######                          7
    -5%..  +0% ##################              18
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/B/cell_rise histogram</summary>

```
   -20%.. -15% #                                1
   -15%.. -10% #                                1
   -10%..  -5% #####                            5
    -5%..  +0% ##                               2
    +0%..  +5% ######                           6
    +5%.. +10% #####                            5
   +10%.. +15% ############                    12
   +15%.. +20% #######                          7
   +20%.. +25% ##########                      10
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/B/fall_transition histogram</summary>

```
   -40%.. -35% #                                1
   -30%.. -25% #                                1
   -25%.. -20% ###                              3
   -20%.. -15% ####                             4
   -15%.. -10% #######                          7
   -10%..  -5% ############                    12
    -5%..  +0% #####################           21
```
</details>

<details><summary>shipped_median_rel/schematic/sky130_fd_sc_hd__nor2_1/B/rise_transition histogram</summary>

```
   -20%.. -15% ###                              3
   -15%.. -10% ####                             4
   -10%..  -5% #######                          7
    -5%..  +0% ###                              3
    +0%..  +5% #######                          7
    +5%.. +10% ##                               2
   +10%.. +15% #####                            5
   +15%.. +20% ######                           6
   +20%.. +25% ############                    12
```
</details>

Verdicts: 223 pass, 30 unmet, 6 recorded, 5 widened.
