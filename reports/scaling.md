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
| 1.80 -> 1.20 | -10.7% / -63.6% (3657/5170) | -28.3% / -115.4% (4524/5170) | +13.2% / +115.0% (4373/5170) | +11.4% / +54.8% (3780/5170) | -7.9% / -97.6% (2476/3948) | +1.2% / +7.0% (9/57) | +5.7% / +49.3% (5822/8352) | -0.1% / -1.2% (0/59) | 0 of 4606 fail, worst -1.4% | yes |
| 1.80 -> 0.80 | -12.4% / +101.8% (3975/5170) | -54.6% / -112.1% (5137/5170) | +12.1% / +145.2% (4176/5170) | +13.4% / -78.2% (4016/5170) | -24.4% / -112.2% (3292/3948) | +0.7% / +9.9% (17/57) | +11.8% / +83.0% (6296/8352) | -0.1% / -1.7% (0/59) | 0 of 4606 fail, worst -1.4% | yes |
| 1.80 -> 0.60 | -14.0% / -75.1% (4153/5170) | -51.7% / -112.5% (5064/5170) | +13.6% / +145.0% (4405/5170) | +8.4% / +80.6% (3797/5170) | -23.3% / -112.6% (3323/3948) | +0.9% / +9.5% (15/57) | +9.6% / +76.6% (5903/8352) | -0.1% / -2.6% (1/59) | 0 of 4606 fail, worst -1.4% | yes |
| 1.80 -> 0.40 | -12.9% / -70.2% (4084/5170) | -43.6% / -139.0% (4952/5170) | +8.3% / +119.3% (4059/5170) | -5.0% / -64.6% (3632/5170) | -18.9% / -139.4% (3225/3948) | +0.5% / -9.1% (12/57) | +5.1% / +59.3% (5906/8352) | -0.1% / -1.2% (0/59) | 0 of 4606 fail, worst -1.4% | yes |

Each cell: median / worst (points beyond the bound / points compared).

## Between neighbouring supplies

| from -> to (V) | cell_rise | cell_fall | rise_transition | fall_transition | output_current | capacitance | receiver_capacitance | leakage_power | charge gate | OpenSTA reads |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.20 -> 1.80 | +8.1% / +209.8% (4487/7332) | +25.7% / +3704x (6104/7332) | -9.5% / -54.8% (5848/7332) | -7.7% / +42.5% (4588/7332) | +16.7% / +273x (2932/3948) | -1.2% / -6.5% (9/57) | -5.9% / +35.9% (5992/8352) | +0.1% / +1.2% (0/59) | 0 of 4606 fail, worst +1.0% | yes |
| 1.20 -> 0.80 | -1.0% / +66.1% (2863/6721) | -21.2% / -64.6% (6501/6721) | -1.6% / +37.5% (2833/6721) | -2.4% / -69.0% (2602/6721) | -10.1% / +66.0% (2762/3948) | -0.1% / -5.7% (6/57) | +4.2% / +41.4% (5135/8352) | +0.0% / -1.6% (0/59) | 0 of 4606 fail, worst +1.0% | yes |
| 0.80 -> 1.20 | +0.9% / -43.4% (2996/6721) | +27.0% / +205.7% (6508/6721) | +1.6% / -38.8% (2783/6721) | +2.8% / +222.6% (2558/6721) | +9.8% / +205.4% (2793/3948) | +0.1% / +6.0% (5/57) | -3.7% / -27.0% (4979/8352) | -0.0% / +1.6% (0/59) | 0 of 4606 fail, worst -0.9% | yes |
| 0.80 -> 0.60 | +0.9% / -16.3% (471/7332) | +1.2% / +43.8% (2033/7332) | +1.0% / -16.3% (629/7332) | +0.5% / +33.2% (2748/7332) | +0.6% / +43.7% (718/3948) | -0.1% / +2.5% (0/57) | -2.1% / +7.9% (1068/8352) | -0.0% / -1.7% (0/59) | 0 of 4606 fail, worst -0.9% | yes |
| 0.60 -> 0.80 | -0.9% / +18.0% (493/7332) | -0.3% / -29.6% (1672/7332) | -1.0% / +14.2% (499/7332) | -0.5% / +28.2% (3537/7332) | -1.1% / -28.4% (567/3948) | +0.1% / -2.5% (0/57) | +2.2% / +10.5% (1405/8352) | +0.0% / +1.8% (0/59) | 0 of 4606 fail, worst +1.4% | yes |
| 0.60 -> 0.40 | +2.3% / +34.7% (1551/7332) | +10.3% / +195.9% (6033/7332) | -1.5% / -49.6% (2870/7332) | -2.4% / +100.5% (3638/7332) | +4.4% / +120.2% (1890/3948) | -0.4% / -4.8% (1/57) | -2.4% / -19.4% (2944/8352) | +0.1% / +2.7% (2/59) | 0 of 4606 fail, worst +1.4% | yes |
| 0.40 -> 0.60 | -2.4% / +30.1% (1574/7332) | -9.0% / -73.2% (6069/7332) | +1.5% / +94.9% (2936/7332) | +3.3% / +163.1% (3876/7332) | -5.7% / -73.5% (2183/3948) | +0.4% / +5.1% (1/57) | +2.7% / +27.0% (3713/8352) | -0.1% / -2.6% (2/59) | 0 of 4606 fail, worst -1.0% | yes |

Each cell: median / worst (points beyond the bound / points compared).

## Where it breaks

- **Every point** within the direct-run bound, scaling from 1.80 V: at no lower supply. Between neighbouring supplies: in no pair.
- **The median** of every time class within the bound, scaling from 1.80 V: at no lower supply: it misses already at 1.20 V (cell_rise -10.7%, cell_fall -28.3%, rise_transition +13.2%, fall_transition +11.4%, output_current -7.9%).
- Between neighbouring supplies the median holds for 0.80 -> 0.60 V, 0.60 -> 0.80 V and misses for 1.20 -> 1.80 V (cell_rise +8.1%, cell_fall +25.7%, rise_transition -9.5%, fall_transition -7.7%, output_current +16.7%); 1.20 -> 0.80 V (cell_fall -21.2%, output_current -10.1%); 0.80 -> 1.20 V (cell_fall +27.0%, output_current +9.8%); 0.60 -> 0.40 V (cell_fall +10.3%); 0.40 -> 0.60 V (cell_fall -9.0%, output_current -5.7%).

Why, from the measurement: the error at the smallest input transition (the drive term, C V / I_on) against the error at the largest (the input slew term), median / worst, scaling from 1.80 V:

| to (V) | cell_rise smallest slew | cell_rise largest slew | cell_fall smallest slew | cell_fall largest slew | rise_transition smallest slew | rise_transition largest slew | fall_transition smallest slew | fall_transition largest slew |
|---|---|---|---|---|---|---|---|---|
| 1.20 | +2.5% / +25.7% | -34.9% / -63.6% | -1.7% / -42.5% | -55.6% / -115.4% | +8.3% / +92.6% | +21.8% / +56.2% | +4.2% / +49.9% | +11.5% / +39.9% |
| 0.80 | +4.8% / +101.8% | -40.2% / -73.7% | -18.9% / -79.1% | -74.5% / -112.1% | +5.6% / +97.6% | +28.6% / +96.1% | -0.9% / -78.2% | +10.2% / -35.0% |
| 0.60 | +6.9% / +69.7% | -41.8% / -75.1% | -13.6% / -73.2% | -74.9% / -112.5% | +6.8% / +100.1% | +27.9% / +77.0% | -0.2% / -72.9% | -0.8% / -48.3% |
| 0.40 | +7.7% / +49.7% | -38.7% / -70.2% | -7.6% / -54.1% | -65.3% / -139.0% | +5.5% / +97.9% | +3.6% / -59.9% | -0.4% / +57.5% | -37.8% / -64.6% |

The cell's own devices (sky130_fd_sc_hd__inv_2): pull-down over pull-up drive current and each against its value at 1.80 V (the law's DC sweep), and the switching point VM (where Vout = Vin) as a fraction of the supply (the rings' VTC sweep):

| supply (V) | I_on pull-down / pull-up | pull-down I_on(V) / I_on(1.80) | pull-up I_on(V) / I_on(1.80) | VM / supply |
|---|---|---|---|---|
| 1.80 | 2.21 | 1 | 1 | 0.443 |
| 1.20 | 3.72 | 0.328 | 0.195 | 0.453 |
| 0.80 | 14.07 | 0.0242 | 0.00381 | 0.455 |
| 0.60 | 11.29 | 0.000622 | 0.000122 | 0.438 |
| 0.40 | 7.78 | 3.18e-06 | 9.06e-07 | 0.404 |

Reading the tables: from 1.80 V to 1.20 V the drive term (smallest input transition) misses by a median of -1.7% on cell_fall and +2.5% on cell_rise, the input-slew term (largest input transition) by -55.6% and -34.9%; to 0.40 V, -7.6% and +7.7% against -65.3% and -38.7%. At every supply the drive term misses far less than the input-slew term (medians within 19 % against 35 to 75 % on cell_rise and cell_fall): C V / I_on carries the drive; what breaks first is the input-slew term. The law gives it the input ramp's factor, as if the cell switched at the same fraction of its swing at every supply. It does not: the pull-down's drive over the pull-up's changes with the supply (the hd cells pair nfet_01v8 with the high-threshold pfet_01v8_hvt, whose current falls faster as the supply drops), so the switching point moves within the swing (VM / supply above), and with it the part of a slow input ramp that passes before the output moves. Between neighbouring supplies it moves less, and the law holds on the median for 0.80 -> 0.60 V, 0.60 -> 0.80 V.

The alpha-power law with EKV interpolation fitted to those sweeps (0.30 to 2.00 V, least squares on ln I):

| state | V_th (V) | n | alpha | rms of ln I | worst of ln I |
|---|---|---|---|---|---|
| A=0 (pull-up) | 0.743 | 1.75 | 2.23 | 0.170 | +0.493 |
| A=1 (pull-down) | 0.704 | 1.14 | 1.57 | 0.071 | +0.164 |

## Rings against supply

Closed 3-stage rings of the extracted cells (ngspice) and OpenSTA's period of the opened ring on our Liberty at that supply (gate: spec `path_rel`, 10 %); f = 1 / (2 N tau).

| supply (V) | inv_2 period | OpenSTA | f | nand2_1 period | OpenSTA | f | nor2_1 period | OpenSTA | f |
|---|---|---|---|---|---|---|---|---|---|
| 1.80 | 191.2 ps | +3.4% | 5.23 GHz | 296.1 ps | -0.9% | 3.378 GHz | 431.5 ps | +6.5% | 2.317 GHz |
| 1.20 | 631.7 ps | -1.3% | 1.583 GHz | 982.8 ps | -6.3% | 1.018 GHz | 1.654 ns | +4.5% | 604.7 MHz |
| 0.80 | 20.19 ns | -0.9% | 49.54 MHz | 28.47 ns | -2.6% | 35.12 MHz | 59.61 ns | +3.2% | 16.78 MHz |
| 0.60 | 487.4 ns | -4.2% | 2.052 MHz | 705.9 ns | -5.0% | 1.417 MHz | 1.381 us | +1.8% | 724.2 kHz |
| 0.40 | 41.41 us | -2.8% | 24.15 kHz | 62.6 us | -4.9% | 15.97 kHz | 118.8 us | +1.4% | 8.421 kHz |

VTC noise margins (NMH = VOH - VIH, NML = VIL - VOL, from the DC sweep) and the largest difference of VIL, VIH, VOL, VOH, NMH and NML between the sweep and the direct DC run (gate: spec `noise_margin_abs_v`, 5 mV):

| supply (V) | inv_2 NMH / NML | sweep - direct | nand2_1 NMH / NML | sweep - direct | nor2_1 NMH / NML | sweep - direct |
|---|---|---|---|---|---|---|
| 1.80 | 880.7 / 650.9 mV | 13.3 uV | 871.8 / 654.4 mV | 7.1 uV | 901.4 / 646.5 mV | 12.8 uV |
| 1.20 | 585.0 / 471.4 mV | 8.4 uV | 584.9 / 471.4 mV | 12.5 uV | 601.7 / 471.5 mV | 7.5 uV |
| 0.80 | 382.3 / 309.1 mV | 4.5 uV | 382.2 / 309.1 mV | 4.6 uV | 393.7 / 308.9 mV | 4.3 uV |
| 0.60 | 289.1 / 212.3 mV | 3.3 uV | 288.4 / 212.0 mV | 2.6 uV | 297.6 / 211.2 mV | 2.8 uV |
| 0.40 | 189.0 / 104.7 mV | 1.9 uV | 181.1 / 102.6 mV | 2.3 uV | 186.2 / 95.2 mV | 2.3 uV |

The study ("A Subthreshold Biased CMOS Ring Oscillator Model Design in 180-nm Process", Tables 3 and 7) gives its 3-stage NOT ring at 0.40 V a period of 121 ns (f 8.25 MHz, tau 21.2 ns); ours at 0.40 V is 41.41 us (tau 6.902 us), 342 times slower.
The two differ in process (a 180 nm process against sky130's 130 nm), in device flavour (the study's devices are biased for subthreshold operation, with a low threshold; the hd cells use sky130's 1.8 V nfet_01v8 and the high-threshold pfet_01v8_hvt, whose fitted V_th in the table above is well above 0.40 V, so both are deep in weak inversion there and the pull-up far weaker than the pull-down: see the drive currents above) and in sizes (the study's own transistors against inv_2, nand2_1 and nor2_1 as laid out, with their extracted wiring).

## Plot

`bin/uscurve scaling` draws `build/report/scaling.png` (gnuplot): |median| and |worst| error of each class against the supply, scaling from 1.80 V. It is not committed.
