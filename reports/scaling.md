# Supply scaling: where the law holds

Written by `bin/uscurve scaling` from the committed samples (one per supply, tt, 25 C, the
library's nine cells). It scales each source sample with `bin/uscurve scale -from FILE -to CORNER`
(no transient: the law's DC and AC runs of the cells' own devices) and compares every entry
with the fresh characterisation at that supply. The same command draws the plot of error
against supply (`build/report/scaling.png`, gnuplot) and writes the misses that `scale` warns
with. Errors are (scaled - fresh) / fresh, the fresh value read at the scaled library's index
points (bilinear; points outside the fresh grid are not compared). A point is beyond the bound
when it is outside the direct-run gate (spec `direct_worst`: 5 % or 2 ps) for the time classes,
`ccs_charge_rel` (3 %) for capacitances and `leakage_rel` (2 %) for leakage.

## The law

- **Delay and transition** scale as t = C V / I_on ("Ultra Low Power Design for Digital CMOS Circuits
  Operating Near Threshold", Section III, Eq. (8)), per output edge, with I_on the drive current of
  the input state the arc ends in, swept in DC from 0.30 to 2.00 V on the cell's own extracted
  devices. The paper's alpha-power law with EKV interpolation (Eq. (6)) is fitted to the same sweep
  and shown below; it is not what scales, because its residual is already a delay error.
- **Input transitions** (index_1) scale by k_lib, the geometric mean of every edge factor of the
  library; the loads stay. An entry's value at the smallest input transition (the drive term)
  takes its edge's factor, what a slower input adds to it (the input-slew term) takes k_lib.
- **CCS vectors** keep their shape on a time axis their edge's factor longer, currents scaled so
  their charge is C_load V at the new supply, and a reference_time that gives the NLDM rule's delay.
- **Capacitances** by the ratio of the pin's quasi-static effective capacitance (small-signal AC at
  10 Hz, averaged over biases 0..V), **leakage** by each state's DC leakage power at the two supplies.

Its parameters come from the cells' own devices (one cached ngspice deck per cell, DC and AC,
no transient), not from a fit to characterised supplies: scaling to a supply must not have seen
that supply's characterisation, or this comparison would measure the fit. The rule in full is in
the header of `char/scale.tcl`.

## From tt_025C_1v80 to each lower supply

| from -> to (V) | cell_rise | cell_fall | rise_transition | fall_transition | output_current | capacitance | receiver_capacitance | leakage_power | charge gate | OpenSTA reads |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 -> 1.20 | -10.8% / -63.6% (3647/5170) | -28.3% / -115.4% (4528/5170) | +13.2% / +119.5% (4371/5170) | +11.3% / +57.0% (3766/5170) | -8.0% / -97.6% (2473/3948) | +1.2% / +7.0% (8/57) | +5.7% / +49.3% (5834/8352) | -0.1% / -1.2% (0/59) | 0 of 4606 fail, worst -1.4% | yes |
| 1.80 -> 0.80 | -12.5% / +101.8% (3956/5170) | -54.6% / -112.1% (5137/5170) | +12.2% / +152.1% (4176/5170) | +13.9% / -78.2% (4017/5170) | -24.5% / -112.2% (3277/3948) | +0.4% / +9.9% (15/57) | +11.7% / +83.0% (6305/8352) | -0.1% / -1.7% (0/59) | 0 of 4606 fail, worst -1.4% | yes |
| 1.80 -> 0.60 | -14.3% / -75.1% (4117/5170) | -51.7% / -112.4% (5067/5170) | +13.7% / +151.9% (4406/5170) | +9.1% / +84.7% (3854/5170) | -23.4% / -112.6% (3296/3948) | +0.4% / +9.5% (14/57) | +9.4% / +76.7% (5908/8352) | -0.1% / -2.6% (1/59) | 0 of 4606 fail, worst -1.4% | yes |
| 1.80 -> 0.40 | -14.5% / -70.5% (4137/5170) | -44.0% / -134.9% (4984/5170) | +10.4% / +132.7% (4200/5170) | -2.3% / +61.8% (3656/5170) | -20.2% / -135.3% (3250/3948) | +0.0% / -9.1% (10/57) | +4.6% / +60.9% (5931/8352) | -0.1% / -1.2% (0/59) | 0 of 4606 fail, worst -1.4% | yes |

Each cell: median / worst (points beyond the bound / points compared).

## Between neighbouring supplies

| from -> to (V) | cell_rise | cell_fall | rise_transition | fall_transition | output_current | capacitance | receiver_capacitance | leakage_power | charge gate | OpenSTA reads |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.20 -> 1.80 | +8.3% / +209.6% (4468/7332) | +25.7% / +3703x (6110/7332) | -9.5% / -55.8% (5848/7332) | -7.7% / +42.5% (4577/7332) | +16.8% / +273x (2921/3948) | -1.2% / -6.5% (7/57) | -5.8% / +35.9% (6013/8352) | +0.1% / +1.2% (0/59) | 0 of 4606 fail, worst +1.0% | yes |
| 1.20 -> 0.80 | -1.1% / +66.1% (2798/6721) | -21.2% / -64.6% (6501/6721) | -1.6% / +39.3% (2817/6721) | -2.3% / -69.0% (2629/6721) | -10.1% / +66.0% (2738/3948) | -0.1% / -5.7% (6/57) | +4.2% / +41.4% (5117/8352) | +0.0% / -1.6% (0/59) | 0 of 4606 fail, worst +1.0% | yes |
| 0.80 -> 1.20 | +1.0% / -43.4% (2927/6721) | +27.0% / +205.7% (6509/6721) | +1.6% / -39.1% (2775/6721) | +2.7% / +222.6% (2597/6721) | +9.8% / +205.4% (2774/3948) | +0.1% / +6.0% (5/57) | -3.7% / -27.0% (4969/8352) | -0.0% / +1.6% (0/59) | 0 of 4606 fail, worst -1.3% | yes |
| 0.80 -> 0.60 | +0.7% / -16.3% (370/7332) | +1.1% / +43.8% (2029/7332) | +1.0% / -13.6% (596/7332) | +0.5% / +33.2% (2789/7332) | +0.5% / +43.7% (685/3948) | -0.3% / +2.5% (0/57) | -2.1% / +7.8% (1113/8352) | -0.0% / -1.7% (0/59) | 0 of 4606 fail, worst -1.3% | yes |
| 0.60 -> 0.80 | -0.8% / +18.0% (412/7332) | -0.3% / -29.6% (1656/7332) | -1.0% / +13.2% (450/7332) | -0.5% / +28.0% (3518/7332) | -1.0% / -28.3% (530/3948) | +0.3% / -2.4% (0/57) | +2.2% / +10.5% (1508/8352) | +0.0% / +1.8% (0/59) | 0 of 4606 fail, worst +1.4% | yes |
| 0.60 -> 0.40 | +0.7% / +32.5% (765/7332) | +9.3% / +168.5% (5806/7332) | -1.0% / -32.9% (2638/7332) | -2.6% / +102.0% (3612/7332) | +2.4% / +116.5% (1646/3948) | -0.4% / -4.7% (1/57) | -2.2% / -19.3% (2802/8352) | +0.1% / +2.7% (2/59) | 0 of 4606 fail, worst +1.4% | yes |
| 0.40 -> 0.60 | -0.9% / +30.4% (821/7332) | -8.2% / -69.2% (5817/7332) | +1.1% / +49.1% (2684/7332) | +3.2% / +74.0% (3819/7332) | -4.2% / -69.5% (1892/3948) | +0.4% / +4.9% (1/57) | +2.5% / +28.1% (3506/8352) | -0.1% / -2.6% (2/59) | 0 of 4606 fail, worst -0.8% | yes |

Each cell: median / worst (points beyond the bound / points compared).

## Where it breaks

- **Every point** within the direct-run bound, scaling from 1.80 V: at no lower supply. Between neighbouring supplies: in no pair.
- **The median** of every time class within the bound, scaling from 1.80 V: at no lower supply: it misses already at 1.20 V (cell_rise -10.8%, cell_fall -28.3%, rise_transition +13.2%, fall_transition +11.3%, output_current -8.0%).
- Between neighbouring supplies the median holds for 0.80 -> 0.60 V, 0.60 -> 0.80 V and misses for 1.20 -> 1.80 V (cell_rise +8.3%, cell_fall +25.7%, rise_transition -9.5%, fall_transition -7.7%, output_current +16.8%); 1.20 -> 0.80 V (cell_fall -21.2%, output_current -10.1%); 0.80 -> 1.20 V (cell_fall +27.0%, output_current +9.8%); 0.60 -> 0.40 V (cell_fall +9.3%); 0.40 -> 0.60 V (cell_fall -8.2%).

Why, from the measurement: the error at the smallest input transition (the drive term, C V / I_on) against the error at the largest (the input slew term), median / worst, scaling from 1.80 V:

| to (V) | cell_rise smallest slew | cell_rise largest slew | cell_fall smallest slew | cell_fall largest slew | rise_transition smallest slew | rise_transition largest slew | fall_transition smallest slew | fall_transition largest slew |
|---|---|---|---|---|---|---|---|---|
| 1.20 | +2.2% / +25.7% | -35.0% / -63.6% | -1.8% / -42.5% | -55.6% / -115.4% | +8.3% / +98.5% | +21.8% / +58.6% | +4.1% / +52.5% | +11.5% / +39.9% |
| 0.80 | +4.2% / +101.8% | -40.2% / -73.7% | -18.9% / -79.1% | -74.5% / -112.1% | +5.6% / +104.5% | +28.6% / +102.0% | -0.9% / -78.2% | +11.4% / +38.4% |
| 0.60 | +5.7% / +69.7% | -42.1% / -75.1% | -13.9% / -73.2% | -74.9% / -112.4% | +6.8% / +107.2% | +28.2% / +89.7% | -0.2% / -72.9% | +1.1% / -48.2% |
| 0.40 | +5.3% / +40.9% | -40.4% / -70.5% | -8.2% / -54.1% | -66.5% / -134.9% | +6.1% / +103.7% | +12.3% / +52.7% | -0.1% / +61.8% | -29.9% / -61.2% |

The cell's own devices (sky130_fd_sc_hd__inv_2): pull-down over pull-up drive current and each against its value at 1.80 V (the law's DC sweep), and the switching point VM (where Vout = Vin) as a fraction of the supply (the rings' VTC sweep):

| supply (V) | I_on pull-down / pull-up | pull-down I_on(V) / I_on(1.80) | pull-up I_on(V) / I_on(1.80) | VM / supply |
|---|---|---|---|---|
| 1.80 | 2.21 | 1 | 1 | 0.443 |
| 1.20 | 3.72 | 0.328 | 0.195 | 0.453 |
| 0.80 | 14.07 | 0.0242 | 0.00381 | 0.455 |
| 0.60 | 11.29 | 0.000622 | 0.000122 | 0.438 |
| 0.40 | 7.78 | 3.18e-06 | 9.06e-07 | 0.401 |

Reading the tables: from 1.80 V to 1.20 V the drive term (smallest input transition) misses by a median of -1.8% on cell_fall and +2.2% on cell_rise, the input-slew term (largest input transition) by -55.6% and -35.0%; to 0.40 V, -8.2% and +5.3% against -66.5% and -40.4%. At every supply the drive term misses far less than the input-slew term (medians within 19 % against 35 to 75 % on cell_rise and cell_fall): C V / I_on carries the drive; what breaks first is the input-slew term. The law gives it the input ramp's factor, as if the cell switched at the same fraction of its swing at every supply. It does not: the pull-down's drive over the pull-up's changes with the supply (the hd cells pair nfet_01v8 with the high-threshold pfet_01v8_hvt, whose current falls faster as the supply drops), so the switching point moves within the swing (VM / supply above), and with it the part of a slow input ramp that passes before the output moves. Between neighbouring supplies it moves less, and the law holds on the median for 0.80 -> 0.60 V, 0.60 -> 0.80 V.

The alpha-power law with EKV interpolation fitted to those sweeps (0.30 to 2.00 V, least squares on ln I):

| state | V_th (V) | n | alpha | rms of ln I | worst of ln I |
|---|---|---|---|---|---|
| A=0 (pull-up) | 0.743 | 1.75 | 2.23 | 0.170 | +0.493 |
| A=1 (pull-down) | 0.704 | 1.14 | 1.57 | 0.071 | +0.164 |

## Rings against supply

Closed 3-stage rings of the extracted cells (ngspice) and OpenSTA's period of the opened ring on our Liberty at that supply (gate: spec `path_rel`, 10 %); f = 1 / (2 N tau).

| supply (V) | inv_2 period | OpenSTA | f | nand2_1 period | OpenSTA | f | nor2_1 period | OpenSTA | f |
|---|---|---|---|---|---|---|---|---|---|
| 1.80 | 191.2 ps | +3.4% | 5.23 GHz | 296.1 ps | -0.9% | 3.378 GHz | 431.5 ps | +6.7% | 2.317 GHz |
| 1.20 | 631.7 ps | -1.3% | 1.583 GHz | 982.8 ps | -6.3% | 1.018 GHz | 1.654 ns | +5.2% | 604.7 MHz |
| 0.80 | 20.19 ns | -0.9% | 49.54 MHz | 28.47 ns | -2.6% | 35.12 MHz | 59.61 ns | +4.5% | 16.78 MHz |
| 0.60 | 487.4 ns | -4.2% | 2.052 MHz | 705.9 ns | -5.0% | 1.417 MHz | 1.381 us | +3.7% | 724.2 kHz |
| 0.40 | 41.4 us | -2.6% | 24.16 kHz | 62.66 us | -4.5% | 15.96 kHz | 119 us | +4.4% | 8.404 kHz |

VTC noise margins (NMH = VOH - VIH, NML = VIL - VOL, from the DC sweep) and the largest difference of VIL, VIH, VOL, VOH, NMH and NML between the sweep and the direct DC run (gate: spec `noise_margin_abs_v`, 5 mV):

| supply (V) | inv_2 NMH / NML | sweep - direct | nand2_1 NMH / NML | sweep - direct | nor2_1 NMH / NML | sweep - direct |
|---|---|---|---|---|---|---|
| 1.80 | 880.7 / 650.9 mV | 13.3 uV | 871.8 / 654.4 mV | 7.1 uV | 901.4 / 646.5 mV | 12.8 uV |
| 1.20 | 585.0 / 471.4 mV | 8.6 uV | 584.9 / 471.4 mV | 13.4 uV | 601.7 / 471.5 mV | 7.4 uV |
| 0.80 | 382.4 / 309.2 mV | 5.6 uV | 382.4 / 309.2 mV | 5.6 uV | 393.9 / 309.1 mV | 4.7 uV |
| 0.60 | 290.0 / 213.2 mV | 3.0 uV | 290.0 / 213.2 mV | 3.3 uV | 299.6 / 213.1 mV | 2.3 uV |
| 0.40 | 199.2 / 115.1 mV | 0.7 uV | 199.1 / 115.1 mV | 1.4 uV | 206.6 / 114.3 mV | 1.5 uV |

The study ("A Subthreshold Biased CMOS Ring Oscillator Model Design in 180-nm Process", Tables 3 and 7) gives its 3-stage NOT ring at 0.40 V a period of 121 ns (f 8.25 MHz, tau 21.2 ns); ours at 0.40 V is 41.4 us (tau 6.9 us), 342 times slower.
The two differ in process (a 180 nm process against sky130's 130 nm), in device flavour (the study's devices are biased for subthreshold operation, with a low threshold; the hd cells use sky130's 1.8 V nfet_01v8 and the high-threshold pfet_01v8_hvt, whose fitted V_th in the table above is well above 0.40 V, so both are deep in weak inversion there and the pull-up far weaker than the pull-down: see the drive currents above) and in sizes (the study's own transistors against inv_2, nand2_1 and nor2_1 as laid out, with their extracted wiring).

## Plot

`bin/uscurve scaling` draws `build/report/scaling.png` (gnuplot): |median| and |worst| error of each class against the supply, scaling from 1.80 V. It is not committed.
