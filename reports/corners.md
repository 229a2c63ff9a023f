# uscurve: temperature and process corners

Made by `bin/uscurve all` (`bin/uscurve corners` renders it again from the same runs). Every number is from our ngspice runs of the extracted cells; the shipped files give only the values compared against.

## Temperature inversion (closed rings, 3 stages)

Period at each temperature over the period at 25 C; the period at 25 C in the last columns.

| supply (V) | inv_2 -40 C | inv_2 125 C | nand2_1 -40 C | nand2_1 125 C | nor2_1 -40 C | nor2_1 125 C | inv_2 25 C | nand2_1 25 C | nor2_1 25 C |
|---|---|---|---|---|---|---|---|---|---|
| 1.80 | 1.012 | 0.998 | 0.989 | 1.022 | 1.031 | 0.973 | 191 ps | 296 ps | 432 ps |
| 1.20 | 1.527 | 0.735 | 1.442 | 0.775 | 1.712 | 0.675 | 632 ps | 983 ps | 1.65 ns |
| 0.80 | 15.772 | 0.139 | 15.147 | 0.169 | 18.284 | 0.118 | 20.2 ns | 28.5 ns | 59.6 ns |
| 0.60 | 60.554 | 0.045 | 57.103 | 0.061 | 75.731 | 0.036 | 487 ns | 706 ns | 1.38 µs |
| 0.40 | 582.850 | 0.010 | 524.798 | 0.015 | 691.872 | 0.007 | 41.4 µs | 62.7 µs | 119 µs |

The supply below which the period falls as the temperature rises (where period(125 C) = period(-40 C), interpolated linearly in the supply on the log of their ratio):

- inv_2: above 1.80 V: the period falls as it warms at every supply from 0.40 to 1.80 V (ratio 125 C / -40 C: 1.80 V 0.986, 1.20 V 0.482, 0.80 V 0.00879, 0.60 V 0.000744, 0.40 V 1.68e-05).
- nand2_1: 1.769 V (ratio 125 C / -40 C: 1.80 V 1.03, 1.20 V 0.538, 0.80 V 0.0112, 0.60 V 0.00107, 0.40 V 2.79e-05).
- nor2_1: above 1.80 V: the period falls as it warms at every supply from 0.40 to 1.80 V (ratio 125 C / -40 C: 1.80 V 0.944, 1.20 V 0.394, 0.80 V 0.00643, 0.60 V 0.000476, 0.40 V 9.69e-06).

OpenSTA's period on our Liberty against the closed ring (gate 10.0 %), worst over the ring cells, and the VTC noise margins' worst difference from the direct DC sweep (gate 5.0 mV):

| supply (V) | -40 C period | 25 C period | 125 C period | -40 C NM | 25 C NM | 125 C NM |
|---|---|---|---|---|---|---|
| 1.80 | +8.2% | +6.7% | +6.4% | 236.8 µV | 13.3 µV | 6.0 µV |
| 1.20 | +7.1% | -6.3% | -7.3% | 17.5 µV | 13.4 µV | 9.8 µV |
| 0.80 | +7.1% | +4.5% | -10.5% | 7.3 µV | 5.6 µV | 4.2 µV |
| 0.60 | +6.3% | -5.0% | -8.8% | 17.6 µV | 3.3 µV | 3.0 µV |
| 0.40 | +9.7% | -4.5% | -7.6% | 229634.9 µV | 1.5 µV | 1.5 µV |

`bin/uscurve corners` draws `corners.png` in build/report/ (gnuplot): the period against the supply, a line per cell and temperature. It is not committed.

## Gates per corner

Worst figure of each gate over the corner's cells (u: a row of the unmet list; x: failed); gmin: the largest change of a delay or transition a decade either side of the corner's gmin (bound a tenth of the direct gate).

| corner | cells | direct worst | CCS charge | capacitances | state leakage | gmin | shipped median | leakage states above gmin 1e-21 |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 9 | -6.18% u | -1.40% | +0.18% | +0.21% | -0.00% | +24.48% u | 0 |
| tt_025C_1v20 | 9 | +2.47% | +0.96% | +0.13% | +0.45% | -0.00% | - | 0 |
| tt_025C_0v80 | 9 | +4.57% | -1.30% | +0.03% | +0.72% | -0.00% | - | 0 |
| tt_025C_0v60 | 9 | +5.89% u | +1.40% | +0.17% | +1.14% | -0.00% | - | 0 |
| tt_025C_0v40 | 9 | +5.21% u | -0.81% | +0.15% | -0.61% | -0.00% | - | 0 |
| tt_n40C_1v80 | 9 | -6.20% u | -1.48% | +2.46% | +16.22% u | -0.02% | - | 6 (gmin up to 1e-17 S; gmin's share up to 2.7 %) |
| tt_125C_1v80 | 9 | -3.08% | +1.30% | +0.16% | +0.00% | +0.00% | - | 0 |
| tt_n40C_0v40 | 9 | -4972.40% u | -1.27% | +2.74% | +64.12% u | -1.26% u | - | 9 (gmin up to 1e-17 S; gmin's share up to 107.4 %) |
| tt_125C_0v40 | 9 | -10.02% u | +0.75% | -0.44% | -0.00% | +0.00% | - | 0 |
| tt_n40C_1v20 | 3 | +2.07% | +1.13% | -0.04% | +87.50% u | -0.10% | - | 0 |
| tt_n40C_0v80 | 3 | +23.37% u | +1.19% | +0.14% | -44.44% u | -0.49% | - | 1 (gmin up to 1e-18 S; gmin's share up to 5.2 %) |
| tt_n40C_0v60 | 3 | +22.65% u | +1.17% | +0.20% | +41.67% u | -0.70% u | - | 2 (gmin up to 1e-18 S; gmin's share up to 17.0 %) |
| tt_125C_1v20 | 3 | +1.79% | -0.64% | +0.13% | +0.00% | +0.00% | - | 0 |
| tt_125C_0v80 | 3 | +2.54% | -0.67% | -0.05% | +0.00% | +0.00% | - | 0 |
| tt_125C_0v60 | 3 | +2.86% | -0.52% | +0.02% | -0.00% | +0.00% | - | 0 |
| ss_100C_1v60 | 9 | -8.13% u | +1.23% | +0.20% | -0.01% | +0.00% | -27.34% u | 0 |
| ff_n40C_1v95 | 9 | -8.03% u | +1.19% | -0.19% | +6.58% u | -0.00% | +46.42% u | 1 (gmin up to 1e-20 S; gmin's share up to 0.0 %) |

State leakage is each state's DC operating point at the smallest gmin of 1e-21, 1e-20, 1e-19, 1e-18, 1e-17, 1e-16, 1e-15 S at which ngspice converges without its transient fallback (char/char.tcl, leakage_job); gmin's share is (P(10 g) - P(g)) / (9 P(g)). The states above the smallest:

| corner | cell | state | gmin (S) | gmin's share |
|---|---|---|---|---|
| tt_n40C_1v80 | clkinv_8 | !A | 1e-18 | +2.7% |
| tt_n40C_1v80 | nor2_1 | A&B | 1e-17 | +0.0% |
| tt_n40C_1v80 | a22oi_1 | A1&A2&B1&B2 | 1e-20 | -0.0% |
| tt_n40C_1v80 | o21ai_2 | A1&A2&!B1 | 1e-19 | - |
| tt_n40C_1v80 | mux2i_1 | !A0&A1&!S | 1e-18 | +0.8% |
| tt_n40C_1v80 | xnor2_1 | A&B | 1e-17 | +0.0% |
| tt_n40C_0v40 | nor2_1 | A&!B | 1e-18 | -2.3% |
| tt_n40C_0v40 | nor2_1 | A&B | 1e-17 | +107.4% |
| tt_n40C_0v40 | a22oi_1 | A1&A2&!B1&!B2 | 1e-20 | +0.0% |
| tt_n40C_0v40 | mux2i_1 | !A0&A1&!S | 1e-17 | +10.0% |
| tt_n40C_0v40 | mux2i_1 | A0&!A1&!S | 1e-20 | +0.0% |
| tt_n40C_0v40 | mux2i_1 | A0&!A1&S | 1e-18 | -0.2% |
| tt_n40C_0v40 | mux2i_1 | A0&A1&!S | 1e-17 | +15.5% |
| tt_n40C_0v40 | xnor2_1 | A&!B | 1e-19 | +0.0% |
| tt_n40C_0v40 | xnor2_1 | A&B | 1e-17 | +14.3% |
| tt_n40C_0v80 | nor2_1 | A&B | 1e-18 | -5.2% |
| tt_n40C_0v60 | nor2_1 | A&!B | 1e-19 | -1.2% |
| tt_n40C_0v60 | nor2_1 | A&B | 1e-18 | +17.0% |
| ff_n40C_1v95 | o21ai_2 | A1&A2&!B1 | 1e-20 | +0.0% |

Below 0 C and 1 V ngspice finds no operating point for most cells (internal nodes of ~1e-19 S): the characterisation and the independent decks start each transient from its transient fallback, and at -40 C, 0.40 V they disagree on falling outputs far beyond interpolation. Those corners' tables, leakage and CCS are in the unmet list with what was measured; they are not to be trusted for sign-off.

## ss_100C_1v60 against its shipped file

Extracted at RC max, on the index points of sky130_fd_sc_hd__ss_100C_1v60.lib refined by the grid rule. Per entry over the kit's states: median of the classes' shipped medians (range), and the spread (1 + median here) / (1 + median at tt_025C_1v80) of the same class: below 1 the models spread less from tt to this corner than the shipped tables do.

| entry | shipped median | spread against the shipped file |
|---|---|---|
| cell_rise | -6.4% (-22.8% .. +8.2%) | 0.91 (0.86 .. 0.96) |
| cell_fall | -20.4% (-27.3% .. -7.2%) | 0.78 (0.74 .. 0.93) |
| rise_transition | -3.9% (-26.3% .. +6.8%) | 0.89 (0.83 .. 0.97) |
| fall_transition | -18.0% (-26.3% .. -6.2%) | 0.80 (0.76 .. 1.02) |

Pin capacitance ours / shipped: median 1.038 (0.968 .. 1.142) over 19 pins.

Cell leakage ours / shipped, median over the states: a22oi_1 0.0119, buf_2 0.00165, clkinv_8 0.00118, inv_2 0.00149, mux2i_1 0.00237, nand2_1 0.0118, nor2_1 0.00257, o21ai_2 0.00683, xnor2_1 0.00302.

## ff_n40C_1v95 against its shipped file

Extracted at RC min, on the index points of sky130_fd_sc_hd__ff_n40C_1v95.lib refined by the grid rule. Per entry over the kit's states: median of the classes' shipped medians (range), and the spread (1 + median here) / (1 + median at tt_025C_1v80) of the same class: below 1 the models spread less from tt to this corner than the shipped tables do.

| entry | shipped median | spread against the shipped file |
|---|---|---|
| cell_rise | +17.6% (-5.1% .. +32.6%) | 1.13 (1.04 .. 1.40) |
| cell_fall | +11.6% (-8.0% .. +24.7%) | 1.10 (1.00 .. 1.50) |
| rise_transition | +21.5% (+1.4% .. +46.4%) | 1.18 (0.99 .. 1.45) |
| fall_transition | +1.4% (-12.8% .. +11.2%) | 1.03 (0.95 .. 1.24) |

Pin capacitance ours / shipped: median 0.986 (0.950 .. 1.069) over 19 pins.

Cell leakage ours / shipped, median over the states: a22oi_1 0.299, buf_2 1.32, clkinv_8 1.57, inv_2 1.58, mux2i_1 1.57, nand2_1 0.27, nor2_1 1.54, o21ai_2 0.226, xnor2_1 1.58.

