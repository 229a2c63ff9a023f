# uscurve benchmarks

Made by `bash bench/run.sh` on 2026-12-16, 2 cores (x86_64), OpenSTA 3.1.0, ngspice-45.
Each figure comes from this one run; the configurations ran one after the other, each on a fresh cache.

## Characterisation

| figure | measured | bound | note |
|---|---|---|---|
| characterisation wall / bare ngspice analysis, 1 worker | 1.107 (102.2 s / 92.3 s) | at most 1.25 (goal 1.05) | sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1 at tt_025C_1v80, tt_025C_0v40, one pool; sessions incl. model load 95.0 s |
| speed-up of 2 workers over 1 | 1.82 (56.1 s against 102.2 s) | at least 1.8 on 2 cores | 2 cores seen by this run |
| characterisation wall x 2 / bare ngspice analysis, 2 workers | 1.118 | | the per-core overhead with both slots busy |
| bytes per timing group, sky130_fd_sc_hd__inv_2 at tt_025C_1v80 | 64492 (64492 B over 1) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__nand2_1 at tt_025C_1v80 | 65462 (130925 B over 2) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__nor2_1 at tt_025C_1v80 | 66910 (133821 B over 2) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__inv_2 at tt_025C_0v40 | 66051 (66051 B over 1) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__nand2_1 at tt_025C_0v40 | 65704 (131409 B over 2) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__nor2_1 at tt_025C_0v40 | 65822 (131643 B over 2) | at most 70000 | |

## What the CCS density rule costs

The spine with a vector at every NLDM grid point, then only the vectors of a sub-grid; each library checked as `tests/ccs.test` checks ours (OpenSTA ccs_ceff against direct ngspice decks, worst of 50 points; CCS charge, worst vector). The rule takes the base 7 x 7 grid. Gate: delays within 5 % (or 2 ps), charge within 3 %; slews in the unmet list.

| corner | CCS grid | bytes per timing group | ccs_ceff delay_drv | ccs_ceff delay_far | ccs_ceff slew_drv | charge |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | NLDM grid | 133546 | +1.10 % | +1.00 % | +6.31 % | -0.99 % |
| tt_025C_1v80 | base 7 x 7 (rule) | 66910 | -4.39 % | -4.82 % | +6.31 % | -0.99 % |
| tt_025C_1v80 | 7 x 5 | 52825 | -6.55 % | -6.81 % | -5.60 % | -0.99 % |
| tt_025C_1v80 | 6 x 6 | 53850 | -16.41 % | -15.76 % | -9.05 % | -0.99 % |
| tt_025C_1v80 | 4 x 4 | 33697 | -12.65 % | -12.42 % | -9.35 % | -0.99 % |
| tt_025C_0v40 | NLDM grid | 176474 | +1.81 % | +1.76 % | +9.85 % | -0.90 % |
| tt_025C_0v40 | base 7 x 7 (rule) | 66051 | +1.94 % | -2.43 % | +9.85 % | -0.90 % |
| tt_025C_0v40 | 7 x 5 | 52987 | -2.62 % | -3.22 % | +9.85 % | -0.90 % |
| tt_025C_0v40 | 6 x 6 | 54303 | +1.94 % | -2.43 % | +9.85 % | -0.90 % |
| tt_025C_0v40 | 4 x 4 | 35592 | -4.65 % | -5.03 % | +14.25 % | -0.90 % |

## The transient step count

One session (inv_2 at 1.80 V, all grid points) with the fixed output step count halved and doubled: the worst relative move of each measured value against the count used (2000). A rule tied to the transition would be taken only where every value stays within 1e-4.

| samples per window | ngspice analysis, s | delay | transition | rc1 | rc2 |
|---|---|---|---|---|---|
| 1000 | 4.7 | 3.84e-04 | 3.48e-04 | 5.58e-03 | 6.14e-03 |
| 2000 | 8.7 | 0.00e+00 | 0.00e+00 | 0.00e+00 | 0.00e+00 |
| 4000 | 15.9 | 3.09e-04 | 3.23e-04 | 2.35e-03 | 2.96e-03 |

## Liberty parse

```
Liberty parse time of sky130_fd_sc_hd__tt_025C_1v80.lib (12.8 MB), best of 5, start-up subtracted
  uscurve    0.357 s   (run 0.394 s, empty 0.037 s)
  yosys      0.073 s   (run 0.091 s, empty 0.018 s)
  sta        0.265 s   (run 0.290 s, empty 0.024 s)
  uscurve    0.333 s   (in this process, clock)
ratios: uscurve/yosys 4.88   uscurve/sta 1.34   yosys/sta 0.28
```
