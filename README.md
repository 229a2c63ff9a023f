# uscurve

Library characterisation a timing engineer can trust: sky130_fd_sc_hd cells from the kit's
layout (Magic extraction, Netgen LVS) to NLDM + CCS Liberty characterised with ngspice,
checked against the shipped tables, against independent ngspice decks, in OpenSTA and
Yosys, and on ring oscillators the way the reference study does it. A Tcl 8.6 package run
inside OpenSTA (`sta`).

## Set-up: two commands

On a fresh machine with the EDA tools and the kits (`$PDK_ROOT` with sky130A):

    bash .ci/install && bin/uscurve all     # set up, then the main job on the kit on the machine
    bin/uscurve test                        # the tests (what .ci/run runs)

`bin/uscurve all` extracts the spine cells (`sky130_fd_sc_hd__inv_2`, `__nand2_1`, `__nor2_1`),
runs LVS, characterises them at `tt_025C_1v80` and `tt_025C_0v40`, writes
`build/lib/uscurve_sky130_fd_sc_hd__<corner>.lib`, checks the readers, the rings and the
accuracy gates, and writes `reports/spine.md`. Everything it makes goes to `build/`
(`USCURVE_BUILD` moves it); ngspice runs are cached there by deck hash.

## Command line

    bin/uscurve extract      [-cells {inv_2 ...}] [-rc nom]         Magic extraction from the kit's .mag
    bin/uscurve lvs          [-cells {...}] [-rc nom]               Netgen LVS against the kit's schematic
    bin/uscurve characterize [-cells {...}] [-corner C | -corners {...}] [-netlist extracted|schematic]
    bin/uscurve check        [-corners {...}]                        readers and accuracy gates on our Liberty
    bin/uscurve ring         [-cells {...}] [-corners {...}]        VTC, noise margins, rings, OpenSTA period
    bin/uscurve roundtrip    FILE...                                parse -> write -> parse: "identical"
    bin/uscurve report                                              reports/spine.md from the recorded figures
    bin/uscurve test         [tests/FILE.test ...]

`sta` takes no arguments after its script, so `bin/uscurve` passes them through the
environment. Inside `sta`: `package require uscurve` (the repository root on `TCLLIBPATH`),
then e.g. `uscurve::char::characterize -cells {inv_2} -corner tt_025C_1v80`.

## Layout

| folder | owns |
|---|---|
| `liberty/` | Liberty parser, editable tree, writer in the kit's layout, readers (OpenSTA, Yosys) |
| `kit/` | one data file per kit (`sky130A.tcl`): paths under `$PDK_ROOT`, model file and sections, supply pins, extraction styles, corners and their RC pairs |
| `extract/` | Magic extraction (`ext2spice`, `cthresh 0`; capacitor lines put in one order, since Magic's changes between runs), Netgen LVS, layout area, fault helpers |
| `spice/` | deck templates (`templates/*.sp`), the ngspice runner (one session per deck, run folder with `.spiceinit` `set num_threads=1`) and its cache; the model library trimmed to the devices a deck's cells instantiate (`models.tcl`, made into the cache) |
| `char/` | NLDM (`measure.tcl`), CCS (`ccs.tcl`), sessions and grid rule (`char.tcl`), Liberty assembly (`libgen.tcl`) |
| `ring/` | VTC and noise margins, closed rings, the study's formulas, the opened ring in OpenSTA |
| `sta/` | accuracy gates: shipped tables, independent direct decks, CCS in OpenSTA, capacitances |
| `report/` | gate functions, recorded figures, `reports/spine.md` |
| `tests/` | one tcltest file per concern; `cases/` inputs we wrote, `fixtures/` inputs from elsewhere; `unmet.tcl` the one list of unmet figures |
| `samples/` | the committed Liberty results of the spine |
| `bench/` | parse and characterisation timing |

## Rules the code keeps

- Every number comes from our own ngspice runs; the shipped Liberty is read for its header
  (thresholds, slew derate, units), its index points at shipped corners, the kit's
  function strings (checked against our DC truth table) and reference values to compare.
- A failed ngspice run or `.meas` is an error naming the deck; no default value.
- A deck that knows its netlist and cells reads the kit's model section trimmed to the
  devices they instantiate (its globals, the reachable subckts and model cards; loads in
  about 0.06 s instead of 3 s), made into the cache by content hash; a device the section
  lacks falls back to the full `.lib`. `tests/models.test` checks the same results.
- Spec values are read from `../shared/spec/spec.tcl` (or `$USCURVE_SPEC`).
- Tools: OpenSTA 3.1, ngspice 45, Magic 8.3, Netgen 1.5, Yosys 0.6x; `.ci/install` checks them.

## What the Liberty holds, and how it is measured

- **Grid.** At 1.80 V the index points are the shipped tables' (indices only), refined with
  geometric midpoints where the tables bend (index_1 from index_1[3], twice at the top;
  index_2 between index_2[1] and [4]): 12 x 10 points. At 0.40 V, which ships no Liberty, the
  loads are the same physical loads and the input transitions are the 1.80 V ones scaled by
  the measured ratio of output transitions (about 2.2e5), both indices refined: 13 x 13.
  The rule is in the header of `char/char.tcl`.
- **NLDM.** One ngspice session per cell and supply (`spice/templates/char_tran.sp`); every
  arc, input edge, transition and load is a transient inside it with an ideal ramp whose
  lower-to-upper time is the index value (thresholds and slew derate from the shipped
  header). A point whose output has not settled after its count of retries is an error
  naming the deck.
- **CCS.** `output_current_rise/fall` vectors on the full grid, current into the load
  (rise positive, fall negative); the points of each vector are chosen so the voltage a
  reader rebuilds from them stays within 0.5 % of the supply, with both samples around each
  threshold crossing (rule in `char/ccs.tcl`).
- **Capacitances.** `receiver_capacitance1/2_rise/fall` per arc (slew x load) and per pin
  (the smallest-load column): input charge between the slew threshold and the delay
  threshold over the voltage between them. `rise/fall_capacitance`: the input charge over the
  whole ramp at the middle transition and smallest load, over the supply.
- **Function** is the kit's string, checked against our own DC truth table of the cell.

## Gates, class bounds and the unmet list

Every figure is checked by one gate function (`uscurve::report::within`, `at_most`). A class
over its bound may carry a wider bound (at most twice the spec's) only with a reason that
measures true, in `sta/class_bounds.tcl`; every figure measured and not met is a row of
`tests/unmet.tcl`, which CI prints. `reports/spine.md` lists every figure with its bound and
the command that made it.

## Tools and their limits, as found here

- OpenSTA: `report_dcalc` crashes under `ccs_ceff`; arrivals are read through the path API.
  Its `ccs_ceff` far-end waveform is the driver's ramps through a one-pole Elmore response,
  which is why far-end slews miss (see the unmet list).
- Yosys: ABC's `map` refuses the 0.40 V library ("No genlib gates satisfy the limits
  criteria": its delays, tens of microseconds, exceed ABC's 10 us limit), so the Yosys check
  maps that library with ABC's `amap` and says so; the 1.80 V library maps with
  `+strash;map`.
- Netgen compares the extracted cells with the kit's spice view (`ignore class c` for the
  parasitic capacitors); the CDL view names devices differently.

## Benchmarks

    bash bench/run.sh    # Liberty parse seconds against yosys and sta; characterisation overhead
