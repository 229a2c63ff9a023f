# uscurve benchmarks

Made by `bash bench/run.sh` on 2026-12-17, 2 cores (x86_64), OpenSTA 3.1.0, ngspice-45.
Each figure comes from this one run; the configurations ran one after the other, each on a fresh cache.

## Characterisation

| figure | measured | bound | note |
|---|---|---|---|
| characterisation wall / bare ngspice analysis, 1 worker | 1.115 (143.5 s / 128.6 s) | at most 1.25 (goal 1.05) | sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1 at tt_025C_1v80, tt_025C_0v40, one pool; sessions incl. model load 133.4 s |
| speed-up of 2 workers over 1 | 2.04 (70.2 s against 143.5 s) | at least 1.8 on 2 cores | 2 cores seen by this run |
| characterisation wall x 2 / bare ngspice analysis, 2 workers | 1.123 | | the per-core overhead with both slots busy |
| bytes per timing group, sky130_fd_sc_hd__inv_2 at tt_025C_1v80 | 64717 (64717 B over 1) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__nand2_1 at tt_025C_1v80 | 65680 (131361 B over 2) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__nor2_1 at tt_025C_1v80 | 67126 (134251 B over 2) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__inv_2 at tt_025C_0v40 | 66279 (66279 B over 1) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__nand2_1 at tt_025C_0v40 | 65920 (131839 B over 2) | at most 70000 | |
| bytes per timing group, sky130_fd_sc_hd__nor2_1 at tt_025C_0v40 | 66037 (132074 B over 2) | at most 70000 | |

## What the CCS density rule costs

The spine with a vector at every NLDM grid point, then only the vectors of a sub-grid; each library checked as `tests/ccs.test` checks ours (OpenSTA ccs_ceff against direct ngspice decks, worst of 50 points; CCS charge, worst vector). The rule takes the base 7 x 7 grid. Gate: delays within 5 % (or 2 ps), charge within 3 %; slews in the unmet list.

| corner | CCS grid | bytes per timing group | ccs_ceff delay_drv | ccs_ceff delay_far | ccs_ceff slew_drv | charge |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | NLDM grid | 133758 | +1.10 % | -1.63 % | -3.58 % | -0.99 % |
| tt_025C_1v80 | base 7 x 7 (rule) | 67126 | -4.39 % | -4.82 % | -4.73 % | -0.99 % |
| tt_025C_1v80 | 7 x 5 | 53046 | -6.55 % | -6.81 % | -5.60 % | -0.99 % |
| tt_025C_1v80 | 6 x 6 | 54065 | -16.41 % | -15.76 % | -9.05 % | -0.99 % |
| tt_025C_1v80 | 4 x 4 | 33918 | -12.65 % | -12.42 % | -9.35 % | -0.99 % |
| tt_025C_0v40 | NLDM grid | 176677 | +1.81 % | -2.51 % | -5.82 % | -0.90 % |
| tt_025C_0v40 | base 7 x 7 (rule) | 66279 | +1.94 % | -3.13 % | -5.19 % | -0.90 % |
| tt_025C_0v40 | 7 x 5 | 53215 | -2.62 % | -3.38 % | -5.19 % | -0.90 % |
| tt_025C_0v40 | 6 x 6 | 54531 | +1.94 % | -3.13 % | -5.08 % | -0.90 % |
| tt_025C_0v40 | 4 x 4 | 35820 | -4.65 % | -5.03 % | +14.25 % | -0.90 % |

## The transient step count

One session (inv_2 at 1.80 V, all grid points) with the fixed output step count halved and doubled: the worst relative move of each measured value against the count used (2000). A rule tied to the transition would be taken only where every value stays within 1e-4.

| samples per window | ngspice analysis, s | delay | transition | rc1 | rc2 |
|---|---|---|---|---|---|
| 1000 | 6.7 | 3.84e-04 | 3.48e-04 | 5.58e-03 | 6.14e-03 |
| 2000 | 14.2 | 0.00e+00 | 0.00e+00 | 0.00e+00 | 0.00e+00 |
| 4000 | 22.0 | 3.09e-04 | 3.23e-04 | 2.35e-03 | 2.96e-03 |

## Liberty parse

```
Parse time of sky130_fd_sc_hd__tt_025C_1v80.lib (12.8 MB), median of 7, start-up subtracted; uscurve is parse_file in OpenSTA (the C parser), uscurve_tcl the Tcl reference
  uscurve       0.083 s   (run 0.141 s, empty 0.057 s)
  uscurve_tcl   0.538 s   (run 0.595 s, empty 0.057 s)
  yosys         0.095 s   (run 0.121 s, empty 0.026 s)
  sta           0.332 s   (run 0.369 s, empty 0.037 s)
  uscurve       0.050 s   (parse_file in this process, clock, median)
  uscurve       0.350 s   (round trip in this process: parse, write, parse, compare; median)
ratios: uscurve/yosys 0.87 (bound 1.0, goal 0.5)   uscurve/sta 0.25   uscurve_tcl/yosys 5.64   in-process uscurve/yosys 0.52   round trip/yosys 3.67

Peak memory parsing sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib (71.3 MB) in OpenSTA: VmHWM of the process, and less the same process with nothing parsed
  c: peak  171.6 MB = 2.41 x the file;  less the empty process (33.1 MB):  138.6 MB = 1.94 x (bound 3, on the parse)
  tcl: peak  493.8 MB = 6.93 x the file;  less the empty process (33.1 MB):  460.8 MB = 6.47 x (bound 3, on the parse)
  c, round trip (parse, write, parse, compare): peak  292.6 MB = 4.11 x the file;  less the empty process (33.1 MB):  259.5 MB = 3.64 x
```

## Every Liberty file on the machine

913 Liberty files on this machine (2 workers, 153 s).
Of the files OpenSTA reads without error, how many uscurve reads with the C and Tcl
parsers to equal trees, writes back and reads to the identical tree, and OpenSTA reads
again; parse seconds summed over the family's files.

| family | files | OpenSTA reads | C = Tcl | round trip identical | OpenSTA reads the rewrite | MB | C parse s | Tcl parse s |
|---|---|---|---|---|---|---|---|---|
| asap7 (.gz) | 106 | 106 | 106 | 106 | 106 | 125.6 | 4.92 | 40.47 |
| sg13g2 (flow) | 43 | 43 | 43 | 43 | 43 | 12.9 | 0.10 | 1.09 |
| sg13g2 SRAM | 84 | 84 | 84 | 84 | 84 | 5.1 | 0.08 | 0.69 |
| sg13g2 io | 7 | 7 | 7 | 7 | 7 | 1.2 | 0.01 | 0.10 |
| sg13g2 stdcell | 6 | 6 | 6 | 6 | 6 | 10.3 | 0.06 | 0.75 |
| sky130 SRAM | 10 | 10 | 10 | 10 | 10 | 0.2 | 0.01 | 0.03 |
| sky130 SRAM (flow) | 4 | 4 | 4 | 4 | 4 | 0.1 | 0.00 | 0.01 |
| sky130 hd | 16 | 16 | 16 | 16 | 16 | 205.6 | 1.02 | 7.84 |
| sky130 hd (flow) | 2 | 2 | 2 | 2 | 2 | 12.8 | 0.07 | 0.50 |
| sky130 hd ccsnoise | 2 | 2 | 2 | 2 | 2 | 139.1 | 0.57 | 4.43 |
| sky130 hdll (.gz) | 3 | 3 | 3 | 3 | 3 | 9.2 | 0.40 | 1.85 |
| sky130 hs (flow) | 2 | 2 | 2 | 2 | 2 | 107.9 | 0.36 | 2.61 |
| sky130 io | 627 | 587 | 587 | 587 | 587 | 19.0 | 0.37 | 2.03 |
| sky130 io (flow) | 1 | 1 | 1 | 1 | 1 | 0.0 | 0.00 | 0.00 |
| all | 913 | 873 | 873 | 873 | 873 | 649.0 | 7.98 | 62.41 |

No failures: every file OpenSTA reads round-trips identical.
