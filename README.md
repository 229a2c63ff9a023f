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

`bin/uscurve all` runs the kit file's `main_job`: it extracts the library's nine cells (spec
`cells usable`: inv_2, clkinv_8, nand2_1, nor2_1, a22oi_1, o21ai_2, mux2i_1, xnor2_1, buf_2)
at each corner's RC and runs LVS, characterises them at the spec's five supplies at 25 C
(`tt_025C_1v80` ... `tt_025C_0v40`), at -40 and 125 C at 1.80 and 0.40 V, and at the process
corners `ss_100C_1v60` and `ff_n40C_1v95`, and the spine (inv_2, nand2_1, nor2_1) at the six
other `tt_n40C_*` and `tt_125C_*` corners; writes `build/lib/uscurve_sky130_fd_sc_hd__<corner>.lib`,
checks the readers, gmin's convergence, the spine's rings and every gate (shipped tables,
direct decks per arc state, CCS, capacitances, state leakage) at every corner, and writes
`reports/cells.md`, `reports/scaling.md` and `reports/corners.md`. Everything it makes goes to `build/`
(`USCURVE_BUILD` moves it); ngspice runs are cached there by deck hash. `all` checks
`$PDK_ROOT`, the kit and its corners before any step; it builds its figures aside and
replaces the recorded figures and writes the report only when every step passed, so a
failed or partial run leaves the earlier ones as they were (one line on stderr names the
failed steps, exit 1). Every user error is one line on stderr naming the file, tool, cell
or kit, with exit 2. `all` ends with the verdicts over every figure and the unmet list's
counts; `bin/uscurve unmet` prints the list itself. `.ci/install` waits for a lock another
apt process holds (up to 10 minutes) and names the apt step that failed.

## Command line

    bin/uscurve extract      [-cells {inv_2 ...}] [-rc nom]         Magic extraction from the kit's .mag
    bin/uscurve lvs          [-cells {...}] [-rc nom]               Netgen LVS against the kit's schematic
    bin/uscurve characterize [-cells {...}] [-corner C | -corners {...}] [-netlist extracted|schematic]
    bin/uscurve scale        -from FILE -to CORNER -o OUT           our Liberty at another supply, no transient
    bin/uscurve scaling      [-file F] [-plot P] [-dir D]           scale against fresh characterisation: reports/scaling.md
    bin/uscurve corners      [-file F] [-plot P]                    temperature inversion, process corners: reports/corners.md
    bin/uscurve check        [-corners {...}]                        readers and accuracy gates on our Liberty
    bin/uscurve ring         [-cells {...}] [-corners {...}]        VTC, noise margins, rings, OpenSTA period
    bin/uscurve roundtrip    FILE...                                parse -> write -> parse: "identical"
    bin/uscurve merge        -o OUT [-replace] [-name LIB] FILE...  cells of several libraries, or supply corners, into one
    bin/uscurve subset       -cells {...} -o OUT FILE               the library with those cells and the templates they use
    bin/uscurve diff         A B [-rel r] [-abs a] [-corner C]      table by table, with tolerances (exit 0: nothing differs)
    bin/uscurve report       [-file F] [-cells {...}] [-corners {...}] reports/cells.md from the recorded figures
    bin/uscurve histograms   [-dir D]                               PNG error histograms per arc class (gnuplot), build/report/
    bin/uscurve unmet        [-kind K]                              the unmet list: figures not met, deliverables not built
    bin/uscurve test         [tests/FILE.test ...]

Every subcommand takes `-help` (its usage string, naming each flag, on stdout); `bin/uscurve`
alone prints the usage on stderr and exits 2. Exit codes are the same for every subcommand:
**0** done, **1** a check failed (`diff` found differences, `check` or `ring` a gate, `lvs`
a mismatch, `all` a step, `unmet` a row left), **2** a usage or input error, **3** a fault of
uscurve's own (its stack on stderr). A usage or input error is one line on stderr, `uscurve
SUB: ...`, and nothing else: an unknown or repeated flag, a flag without its value, flags
that contradict each other (`-corner` with `-corners`), words the shell split
(`-cells {inv_2 nand2_1}` typed in bash reaches uscurve as two words: the line names them
and how to quote the list), an unknown cell or corner (with the kit's nearest names), a
failed run naming its deck. Inside `sta` these are errors with errorcode `USCURVE`, or
`{USCURVE AREA N}` (`ARGS 1` unknown flag, `ARGS 2` missing value, `ARGS 3` given twice,
`ARGS 4` positional arguments, `ARGS 5` words split, `ARGS 6` contradiction, `ARGS 7` a bad
value; `KIT 1` unknown cell, `KIT 2` unknown corner), which the command line treats as the
user's. Cells may be named short (`inv_2`) or in full. A corner is any the kit file lists, or
any name of the kit's form `<process>_<temp>C_<X>v<YY>` (`n` for minus: `tt_100C_1v80`,
`ss_n40C_1v60`), resolved once from kit data: the process's model section, the RC corner of
its process (kit `process_rc`: tt nom, ss max, ff min), the kit's shipped Liberty of that name
where there is one (its index points then make the grid). A temperature outside spec
`temperature_range_c` (-40 to 125 C) is characterised but flagged as model extrapolation:
one warning line on stderr per run, a `comment` in the Liberty header, and a mark on every
report row of the corner. `USCURVE_CELLS` names the cells the
library holds when they are not spec `cells usable` (the test suite sets it to its fixed
sample; a library of other cells is written under a name of its own), `USCURVE_CORNERS`
the corners a command takes when none is named (the test suite sets it to its own two), and
`USCURVE_DIRECT_POINTS` a fixed sample of off-grid points per cell for the direct decks
(the test suite sets 40; unset, every point).

`sta` takes no arguments after its script, so `bin/uscurve` passes them through the
environment. Inside `sta` (the repository root on `TCLLIBPATH`):

    package require uscurve
    uscurve::char::characterize -cells {inv_2} -corners {tt_025C_1v80 tt_025C_0v40}
    uscurve::char::write_liberty -corner tt_025C_1v80 -cells {inv_2}   ;# returns the file written

`characterize` returns a short summary (cells, points, sessions, seconds); the results stay
in `build/char/`, where `write_liberty` reads them. Long runs print progress on stderr by
count: sessions done, transient points simulated and measured of the total, an ETA from the
points done.

## Layout

| folder | owns |
|---|---|
| `liberty/` | Liberty parser (`parse.c`, and the Tcl reference in `liberty.tcl`), editable tree, writer in the kit's layout, readers (OpenSTA, Yosys) and the small design they map (`readers_design.v`); merge, subset and corners (`merge.tcl`), diff (`compare.tcl`) |
| `kit/` | one data file per kit (`sky130A.tcl`): paths under `$PDK_ROOT`, model file, sections and junction gmin, supply pins, extraction styles, the RC corner of each process, corners and their RC pairs, the main job's corners and cells |
| `extract/` | Magic extraction (`ext2spice`, `cthresh 0`; capacitor lines put in one order, since Magic's changes between runs), Netgen LVS, layout area, fault helpers |
| `spice/` | deck templates (`templates/*.sp`), the ngspice runner (one session per deck, run folder with `.spiceinit` `set num_threads=1`) and its cache; the model library trimmed to the devices a deck's cells instantiate (`models.tcl`, made into the cache) |
| `char/` | the arc model and its kinds (`arcs.tcl`), NLDM (`measure.tcl`), CCS (`ccs.tcl`), the measurement worker (`worker.tcl`), sessions and grid rule (`char.tcl`), Liberty assembly and its density gate (`libgen.tcl`); supply scaling without a transient (`scale.tcl`) and the misses it warns with (`scale_misses.tcl`, written by the scaling study) |
| `ring/` | VTC and noise margins, closed rings, the study's formulas, the opened ring in OpenSTA |
| `sta/` | accuracy gates: shipped tables, independent direct decks per arc state, CCS in OpenSTA, capacitances, state leakage against a DC deck (`leakage.tcl`); the scaling law's references (`scale_ref.tcl`); gmin's convergence per corner (`gmin.tcl`) |
| `report/` | gate functions, recorded figures, `reports/cells.md`, histograms; the unmet list (`unmet.tcl`) and the figures measured and not met (`unmet_figures.tcl`); the scaling study (`scaling.tcl`, `reports/scaling.md`); temperature and process corners (`corners.tcl`, `reports/corners.md`) |
| `tests/` | one tcltest file per concern; `cases/` inputs we wrote, `fixtures/` inputs from elsewhere |
| `samples/` | the committed Liberty of the nine cells at each of the five supplies, four of them at all five merged (`..._multi.lib`), and the spine and xnor2_1 at -40 and 125 C (1.80 and 0.40 V), ss_100C_1v60 and ff_n40C_1v95 |
| `bench/` | characterisation overhead and speed-up, Liberty density, parse timing: `bash bench/run.sh` writes `reports/bench.md` |

At the top, `uscurve.tcl` loads the concerns and holds the command line; `uscurve_all.tcl`
is the main job (`bin/uscurve all`), which runs every concern in turn.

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

## Liberty tools

A timing engineer's tools instead of a text editor; each works from `bin/uscurve` and inside
`sta` (`uscurve::libmerge::merge`, `::subset`, `uscurve::libcompare::diff`), writes its output
atomically, and gives each error as one line on stderr naming the file and line (the tree
holds no line numbers: `uscurve::libmerge::line_of` finds the statement in the file).

- **Reading.** `uscurve::liberty::parse_file` reads what OpenSTA reads: `.lib.gz` (by its
  gzip bytes; a stream cut short is an error), unquoted bus names (`pin(A_ADDR[9:0])`,
  `bus(D<7:0>)`: one name, as OpenSTA's `BUS_NAME`) and empty statements (a stray `;`,
  `};`, dropped). It writes them back (`NAME.gz` compressed, streamed cell by cell). The
  parser is C (`liberty/parse.c`, Tcl's C API through its stubs, so it loads in `sta` and
  `tclsh`; `gcc` builds it into the build folder on first use, named by the source's
  checksum): it reads the file in 1 MB chunks and shares one object per distinct token,
  argument list and leaf node, so an `index_1` written a thousand times is held once. The
  pure-Tcl parser stays the reference: it names the line of every error (the C parser hands
  malformed text over for the message) and reads what the C parser leaves to it (a token
  with a byte above 127); it is used wherever the C part is not built
  (`uscurve::liberty::parser`, `USCURVE_LIBERTY_PARSER=tcl`). The two give string-equal
  trees on every file of the machine and on 600 fuzzed mutants (`tests/liberty.test`).
  critcl (Debian's) was not needed: Tcl's C API is enough, and a plain `gcc` call
  keeps the build one line. It is built at the first parse, so a command that parses
  nothing never runs `gcc` nor writes to the build folder.
- **Speed and memory** (`bench/parse.tcl`, in `reports/bench.md`). On the hd tt file
  (12.8 MB), side by side in one run, start-up subtracted: parse 0.87x Yosys's
  `read_liberty -lib` (0.52x inside the process: 50 ms), 0.25x OpenSTA's `read_liberty`;
  the Tcl reference 5.6x Yosys (before: 5.4x Yosys, 1.34x OpenSTA). The round trip (parse,
  write, parse, compare) 3.7x Yosys (before 17.9x). Peak memory parsing the 71 MB
  ccsnoise file in OpenSTA: 2.41x the file's size with the process's own 33 MB, 1.94x
  without (bound 3; before 456 MB, 6.4x); the round trip 293 MB (before 828 MB). The
  writer streams cell by cell; the tree comparison makes no string of a whole node.
  The goal of 0.5x Yosys is not reached: what is
  left is Tcl's own cost of the tree's objects (one per distinct token and list and two per
  group, about 0.15 million here) and the page faults of their memory.
- **The corpus.** Every Liberty file on the machine (`uscurve::liberty::machine_files`:
  `*.lib` and `*.lib.gz` under `$PDK_ROOT`, less `libs.tech`'s SPICE libraries, and
  `$FLOW_HOME/platforms`): 913 files, of which OpenSTA reads 873 without error (the other
  40, `sky130_fd_io__top_sio_macro` and `top_pwrdetv2`, have a broken comment at line 18;
  uscurve rejects them too, naming the line). All 873 give equal C and Tcl trees,
  round-trip to the identical tree and are read by OpenSTA again (`bench/corpus.tcl`;
  before: 745 of 913 round-tripped, bus names and `.gz` rejected). `tests/corpus.test`
  checks a fixed sample of 34 across families (`tests/cases/corpus_sample.txt`: sky130
  hd with a ccsnoise file, hdll `.gz`, hs, io, SRAM; sg13g2 stdcell, io, SRAM; asap7 `.gz`;
  the flow's copies). None is copied into the repository.
- **`merge -o OUT FILE...`** (`liberty/merge.tcl`, whose header has every rule). Files of
  one corner (their `default_operating_conditions`) are merged cell by cell: every
  library-level attribute but the name, date, revision and comment must agree, or it is an
  error naming both files, lines and the attribute; templates are kept once when equal and
  renamed where they clash (`NAME_2`), with every reference updated; a cell present twice
  is an error unless `-replace`. Files of other corners (same cells, pins and timing groups
  in the same order) become an `operating_conditions` group and one
  `scaled_cell ("CELL", "CORNER")` per cell, right after the cell, their clashing templates
  renamed `NAME__CORNER`; `nom_*` must be the file's own operating conditions and each
  `voltage_map` rail either at the file's supply or the default file's value, so that
  `uscurve::libmerge::corner` gives each corner back exactly (tested, up to the library
  name and renamed templates). OpenSTA times the merged file under
  `set_operating_conditions CORNER` with arc delays string-equal to each standalone library,
  `when` conditions included; Yosys reads it. `samples/uscurve_sky130_fd_sc_hd__tt_025C_multi.lib`
  is `merge` of the five samples' inv_2, nand2_1, nor2_1 and o21ai_2 (conditional arcs:
  B1 in three states), 1.80 V the default (3.6 MB).
- **`subset -cells {...} -o OUT FILE`**: those cells, their scaled cells and only the
  templates they use; an unknown cell is an error naming it and the file.
- **`diff A B ?-rel r -abs a? ?-corner C?`** (`liberty/compare.tcl`). Cells, pins and arcs
  matched by name, `related_pin`, `when`, sense and type; power and leakage by their
  `when`; CCS vectors by their index point; a table's missing index from its template;
  other index points interpolated (and said so). It prints every entry beyond the
  tolerance (|a-b| > max(rel |b|, abs), the project's gate rule; default exact) with its
  index points, the median and worst difference per class (the entry's Liberty name), and
  what is on one side only; exit 0 when nothing differs. `-corner C` views a multi-corner
  library at C. The kit's tt against ss_n40C_1v28: cell_rise median -0.80, leakage +49x.
- **Faults caught by value** (`tests/merge.test`, `tests/compare.test`): a merge that drops
  one `when` of a22oi_1 (timing or leakage group; `diff` exit 1 naming the arc, OpenSTA's
  arcs or leakage differ, the corner's tree differs), a template taken from the wrong
  library where two clash (OpenSTA's arc delays differ), and in `diff`: a factor of 2 on one
  point, rise and fall swapped, a sense changed, a template index moved, a vector negated.

## Supply scaling

- **`scale -from FILE -to CORNER -o OUT`** (`char/scale.tcl`) writes our Liberty at another
  supply of the same process and temperature without a transient. Its law's parameters come
  from the cells' own devices, one cached ngspice deck per cell (`spice/templates/scale_law.sp`):
  a DC sweep of each input state's drive current from 0.30 to 2.00 V, DC operating points of
  each state's leakage, and small-signal AC runs of each pin's capacitance along its swing.
  Not from a fit to characterised supplies, so that the study below never compares the law
  with the data it was fitted on. Delay and transition follow t = C V / I_on ("Ultra Low Power
  Design for Digital CMOS Circuits Operating Near Threshold", Eq. (8)) per output edge, split
  into the drive term (the entry at the smallest input transition, the edge's factor) and the
  input-slew term (what a slower input adds, the input ramp's factor); CCS vectors keep their
  shape on the edge's time axis and carry C_load V at the new supply; capacitances take the
  pin's quasi-static capacitance ratio, leakage each state's DC leakage ratio. The paper's
  alpha-power law with EKV interpolation (Eq. (6)) fitted to the same sweeps misses inv_2's
  drive current by 7 % (pull-down) to 17 % (pull-up) rms, up to 64 % at one supply, so the
  swept currents themselves are used and the fit is only shown. A multi-corner file, another
  temperature or process, a corner the kit lacks and a library at no kit corner are
  one-line errors. The law's parameters are checked against independent decks (a drive-current
  `op`, a slow ramp's charge, the leakage reference) within 2 %, and every entry kind of a
  scaled library against them (`tests/scale.test`).
- **Where it breaks** (`bin/uscurve scaling`, `report/scaling.tcl`, `reports/scaling.md`):
  each sample scaled from 1.80 V to each lower supply and to its neighbours, compared entry by
  entry with the fresh characterisation there. The law misses the direct-run bound at every
  supply on its worst points, and on the median already at 1.20 V (cell_fall -28 %, cell_rise
  -11 %). The drive term holds far better than the input-slew term (at 1.20 V medians -1.7 %
  and +2.5 % against -56 % and -35 %): the hd cells pair nfet_01v8 with the high-threshold
  pfet_01v8_hvt, the pull-down's drive over the pull-up's goes from 2.2 at 1.80 V to 14 at
  0.80 V, the switching point moves within the swing, and with it the part of a slow input
  ramp that passes before the output moves. Between 0.80 and 0.60 V (both ways) the medians
  hold within 1.2 %. Pin capacitances (median within 1.2 %) and leakage (0.1 %) hold on the
  median at every supply; the receiver capacitances, whose Miller share depends on how fast
  the output follows, miss by up to 12 %. Every scaled library passes the CCS charge gate and OpenSTA reads it clean. `scale`
  warns on stderr, per class, by how much the study found the law beyond the bound for the
  pair asked for (`char/scale_misses.tcl`, written with the report), and still writes.
- **Rings at every supply.** The spine's 3-stage rings at the five supplies (VTC noise
  margins against the direct DC sweep, tPHL, tPLH, tau, f, OpenSTA's period on our Liberty
  there within 10 %: worst 6.5 %, nor2_1 at 1.80 V); the report sets the period against supply
  beside the study's 400 mV figures. The planted nor2_1 fault (its driven nMOS at twice its
  length) is caught through the ring period at 1.80 V (16.8 %) and 0.40 V (13.2 %) but not at
  0.60 V: there the period moves by -2.1 %, because sky130's nfet_01v8 at 0.30 um has a lower
  threshold than at 0.15 um and drives 1.64x the current in weak inversion (2.56x at 0.40 V,
  0.70x at 1.80 V); the unmet list holds it with that reason.

## How a characterisation runs

- **One pool.** `characterize` makes one session per cell and supply for every corner asked
  and runs them all in one pool of worker slots (`USCURVE_JOBS`, default the cores this
  process may use), the largest first. Each slot runs `ngspice -b` (one thread), then, as
  soon as the session ends, measures its waveforms in the same slot (`char/worker.tcl`, a
  plain `tclsh`): no measurement waits for the last session. The waveforms are binary
  rawfiles (`write`, doubles as ngspice computed them); the measurement reads them with
  `binary scan`.
- **Cache.** A run folder is named by the hash of its deck and every model file it reads;
  its measurement by the hash of the measurement code and job. A second run of the same
  work runs no simulation and no measurement (`tests/char.test` session-4).
- **Steps.** Each transient keeps the fixed output step (2,000 samples over its window). A
  step tied to the measured transition was tried and not taken: with 1,000 samples the
  delays move by up to 3.8e-4 and receiver capacitances by 0.6 %, and 4,000 samples move
  them by 3.1e-4 and 0.3 % (inv_2, 1.80 V, all 240 points; `bench/steps.tcl`) -- today's
  values are not converged to the 1e-4 the change would have to meet, so any other step
  count fails it.
- **Errors.** A failed session, a failed measurement, ngspice or `tclsh` missing from
  `PATH`, and a sequential cell (`sky130_fd_sc_hd__dfxtp_1`: an `ff` group) are each one
  error naming the deck, point or cell; nothing already written is lost.

## Arcs, states and leakage

- **One arc model** (`char/arcs.tcl`). `cell_info` derives the arcs from the kit's function
  string, which the session's DC truth table checks: for each input pin, every side-input
  state in which the output depends on the pin is one arc, with the sense it has there.
  xnor2_1 A is negative unate with B low and positive with B high; mux2i_1 S likewise with
  (A0, A1) = (0, 1) and (1, 0); a22oi_1 A1 has three states (B1 B2 = 00, 01, 10).
- **Timing groups.** A pin with one state has one group without `when` (inv_2, nand2_1,
  o21ai_2 A1 ...). A pin with several has one group per state with `when` ("A2&!B1&B2")
  and `sdf_cond` ("A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1") and its own `timing_sense`, and
  one default group per (related_pin, sense) without `when`. **Default rule:** at each
  table point and output edge, the state of that sense whose delay is the largest there,
  with everything it measured (delay, transition, CCS vector, receiver capacitances).
  OpenSTA, a side input tied (constant or `set_case_analysis`), times that state's group
  and drops the defaults; untied, it takes the worst of all (`tests/states.test`).
- **Kinds.** Each arc kind registers its deck procedure, its measurement, its Liberty
  writer and its independent reference in `char/arcs.tcl`: `combinational` (transient
  points; direct decks) and `leakage` (DC operating points; `sta/leakage.tcl`). A new kind
  (sequential arcs) is one entry there.
- **State leakage.** One DC operating point per input state (2^n, the same points that give
  the truth table): the power drawn from the power rails (VPWR and VPB, kit data), input
  sources apart, written as `leakage_power` with `when` and `cell_leakage_power` (their
  mean, the kit's rule). ngspice's junction `gmin` (1e-12 S by default, across every
  junction) draws 1.8 pA at 1.8 V, more than a cell's whole leakage: nor2_1 `!A&!B` reads
  6.89 pW with it and 0.408 pW with gmin 1e-21 (the kit ships 0.55 pW); the operating points
  take gmin down to 1e-21 (abstol 1e-18). They run in a DC session of their own per cell and
  corner: at -40 C some states' operating points do not converge at 1e-21 (Newton, gmin and
  source stepping fail on internal nodes of ~1e-19 S), and ngspice's fallback, a 10 us
  transient, ends nowhere near one (nor2_1 `A&!B` at 0.40 V: 1.6 pA flowing back into VPWR).
  So the fallback is off there, each state runs at every gmin of a ladder (1e-21 to 1e-15 S)
  and takes the smallest that converges; the next step up measures gmin's share of the
  value, a figure gated like the leakage itself (`leakage_gmin`; the states and shares are
  in `reports/corners.md`). The truth table is checked on those operating points. Checked
  against an independent DC deck (`spice/templates/ref_leak.sp`, ngspice's source power
  `@V[p]`) within spec `leakage_rel`; reported against the kit's values (ours/kit, not a
  gate).
- **Pin capacitances** are the largest over the pin's states (the load a driver sees at
  worst).

## What the Liberty holds, and how it is measured

- **Grid.** At a corner that ships a Liberty (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, and
  any corner named whose file the kit has) the index points are those of that corner's own
  shipped tables (indices only), refined with geometric midpoints where the tables bend
  (index_1 from index_1[3], twice at the top; index_2 between index_2[1] and [4]): 12 x 10
  points. At a corner that ships none (every other supply and temperature, and any other
  corner named) the loads are the same physical loads as tt_025C_1v80's and the input
  transitions are its index_1 scaled by the measured ratio of output transitions there
  (inv_2 into index_2[3] with a 1 ps ramp: 3.02 at 1.20 V, 105 at 0.80 V, 2,515 at 0.60 V,
  2.2e5 at 0.40 V, at 25 C), both indices refined: 13 x 13. The rule is in the header of
  `char/char.tcl`.
- **Junction gmin.** Every deck runs at the kit's `gmin` (1e-18 S), not ngspice's 1e-12 S:
  at -40 C and 0.40 V that default holds nor2_1's output at 0.16 V (no arc reaches its
  thresholds) and a 3-stage inv_2 ring at 0.19 V; at 1e-15 nor2_1's fall delay there is
  0.27 % off, from 1e-17 to 1e-22 within 3e-5. At every corner of the main job the
  reference deck is run at the corner's gmin and a decade either side, at two points of
  each spine cell, and the largest change of a delay or transition is a figure gated at a
  tenth of the direct gate (`sta/gmin.tcl`; `reports/corners.md` gives each corner's).
  Below 0 C ngspice's own operating point often does not converge and its fallback
  transient (10 us) is too short for the cell to settle (mux2i_1 at -40 C, 0.40 V started
  its transients with the output at 0.09 V instead of 0.40 V): a deck below 0 C and 1 V
  runs it as long as the subthreshold slope at the temperature asks (3.6 s at -40 C,
  0.40 V; `optran` in the run folder's `.spiceinit`, named in the deck). Even so, at
  -40 C and 0.40 V the characterisation and the independent decks disagree on falling
  outputs far beyond interpolation (inv_2 cell_fall -131 %), and the VTC sweeps of nor2_1
  part by 0.23 V: those corners' tables are in the unmet list as measured and are not to
  be trusted for sign-off. Below 0 C and 1 V the write_path_spice cross-check of the rings
  is not run (its deck's operating point did not end within 10 minutes).
- **NLDM.** One ngspice session per cell and supply (`spice/templates/char_tran.sp`); every
  arc, input edge, transition and load is a transient inside it with an ideal ramp whose
  lower-to-upper time is the index value (thresholds and slew derate from the shipped
  header). A point whose output has not settled after its count of retries is an error
  naming the deck.
- **CCS.** `output_current_rise/fall` vectors, current into the load (rise positive, fall
  negative), on the base grid: the shipped 7 x 7 index points at 1.80 V, the scaled ones at
  0.40 V, a complete grid inside the NLDM one; OpenSTA's `ccs_ceff` interpolates between
  vectors (it reads nothing of a vector but the times its rebuilt voltage crosses its
  region voltages, `CcsCeffDelayCalc::findCsmWaveform`). The points of a vector: its ends,
  the output's 20/50/80 % crossings, then Douglas-Peucker on the simulated charge until the
  voltage a reader rebuilds, linear between the points, is within 2 % of the supply; the
  currents are chosen so each interval's trapezoid carries the simulated charge, so the
  rebuilt voltage is exact at every point, each current within 25 % of the peak of the
  simulated one (rule in `char/ccs.tcl`): 12 to 15 points a vector. Times and currents are
  written with five significant digits.
- **Density.** Every Liberty written holds at most spec `bytes_per_timing_group` (70,000)
  bytes of cell group per timing group, or it is not written (`write_liberty`). Measured
  on the spine, what each step cost (`ccs_ceff` driver delay against ngspice, worst of
  50 points at 1.80 V; CCS charge, worst vector):

  | step | bytes per timing group | ccs_ceff delay | charge |
  |---|---|---|---|
  | before: vectors on the 12 x 10 grid, 49 points each, seven digits | 361 KB | 1.8 % | 1.1 % |
  | 12-15 points a vector (charge-conserving), five digits, same grid | 130-134 KB | 1.1 % | 1.0 % |
  | vectors and receiver capacitances on the 7 x 7 base grid | 64-67 KB | 4.4 % | 1.0 % |

  A coarser grid misses the gate at 1.80 V: 7 x 5 (loads thinned) 6.6 %, 6 x 6 16.4 %,
  4 x 4 12.7 %. At 0.40 V the full grid gives 1.8 % and the 7 x 7 grid 1.9 % (0.40 V: 176 KB
  per timing group on the 13 x 13 grid, 66 KB on 7 x 7). `bench/density.tcl` makes this
  study (in `reports/bench.md`); the gate itself runs in `tests/ccs.test`. Numbers in the
  tables keep the kit's ten decimals, but at
  most eleven significant digits (the 0.40 V delays run to 1e5 ns).
- **Capacitances.** `receiver_capacitance1/2_rise/fall` per arc, on the CCS grid, and per pin
  (its smallest-load column): input charge between the slew threshold and the delay
  threshold over the voltage between them. `rise/fall_capacitance`: the input charge over the
  whole ramp at the CCS grid's middle transition and the smallest load, over the supply.
- **Function** is the kit's string, checked against our own DC truth table of the cell.

## Gates, class bounds and the unmet list

Every figure is checked by one gate function (`uscurve::report::within`, `at_most`). A class
over its bound may carry a wider bound (at most twice the spec's) only with a reason that
measures true, in `sta/class_bounds.tcl`; every figure measured and not met is a row of
`report/unmet_figures.tcl`, with its measured value (each gate checks the row against its
new measurement, and fails a row whose figure is met). `reports/cells.md` has one table per
corner (every arc: the direct worst of each entry, and the shipped median at a corner that
ships a Liberty; a corner that ships none has no shipped column) and one of the
cell-level figures, with its terms defined, and the unmet list.

**The unmet list** (`bin/uscurve unmet`, `report/unmet.tcl`; CI prints it after the tests;
the report holds it) is everything between the project and a release, one row per line
and last the count of each kind. It is empty only when every deliverable of the spec is
built and every figure met; no release while it holds a row. Its rows:

- **figure**: a row of `report/unmet_figures.tcl`, or a recorded figure whose verdict is
  fail and that the list does not hold;
- one kind per item of spec `deliverables` not built, grouped (each row names every item):
  **command** (a subcommand of the spec the command line lacks), **library** (per corner of
  the spec, the cells of `cells usable` not in a committed sample at that corner, or with
  a gate not recorded there: direct decks, CCS charge, capacitances, state leakage, and
  the shipped median where the corner ships a Liberty), **ring** (per ring cell and supply,
  the stage counts of `ring_stages` with no recorded closed ring, tPHL/tPLH/tau/f and
  OpenSTA period with their gates), **noise_margin** (per supply and temperature, the ring
  cells with no recorded VTC noise margins against the direct DC sweep), **report** (no
  `reports/<name>.md`), **fault** (a fault of spec `faults` with no recorded figure of it
  caught: failing on a value outside the tolerance on the arc it was planted on),
  **format** (no recorded reader figure of a file in it that OpenSTA reads with no
  warning), **kit** (per corner of a second kit, its cells not built, as library).

"Built" is decided from what the project holds, never from a list kept by hand: the
figures recorded in the build folder (by `bin/uscurve all` and by the test suite, which
records every gate it runs: the fixed sample's and the committed samples' cells, the rings,
the readers and each planted fault it catches), the committed samples and reports, and the
commands the command line has. `all` replaces the recorded figures with its own but keeps
the planted faults' (which it does not run). On a fresh clone nothing is recorded yet, so
every library corner, ring and fault shows as a row until `bin/uscurve test` or
`bin/uscurve all` has run. `all` ends with two lines, the verdicts over every figure and the
unmet list's counts, as the report gives them.

- **Arc classes** are cell x arc (pin and state, or a default group) x entry.
- **Against the shipped tables** (tt_025C_1v80) each of our states is compared with the
  kit's group of its pin and sense. The kit's tables were made at one state: the state
  whose four tables are closest (the smallest largest |median|) is the kit's state, and
  only it is gated; the other states and the default groups are reported (a state the kit
  did not characterise differs from its table by the cell's physics, up to 25 % on
  o21ai_2 B1).
- **Against direct decks**: one ngspice deck per cell and arc state at every off-grid point;
  OpenSTA times one instance per arc, the state tied by `set_case_analysis` and the side
  inputs' own arcs disabled, read through the path API. A default group is checked
  untied against the worst of its states.
- **CI** characterises a fixed sample afresh at 1.80 V (the corner that ships a Liberty) and
  at 0.60 V (one of the supplies that ship none): the spine, o21ai_2 (B1 in three states)
  and xnor2_1 (non-unate); the test suite sets `USCURVE_CORNERS` to those two. The committed
  samples are checked as they are (`tests/samples.test`): against direct decks at a fixed
  sample of off-grid points per arc, state and edge (the other four cells at 5 points where
  the suite characterises, all nine cells at 3 points at 1.20, 0.80 and 0.40 V, and the
  spine and xnor2_1 at 3 points at -40 and 125 C, ss_100C_1v60 and ff_n40C_1v95), with every
  cell's state leakage, the CCS charge of every vector, the same cells' capacitances, and
  their medians against the shipped tables at 1.80 V, ss and ff; every gate's figure is
  recorded, so the unmet list CI prints counts them as built. The rings run at all five
  supplies and at -40 and 125 C at 1.80 and 0.40 V on those libraries; at the other
  temperature corners (no Liberty committed) the VTCs and the closed rings run, and the
  period ratios and inversion supplies of `reports/corners.md` are checked against them.
  `tests/corners.test` characterises inv_2 at -41, -40, 125 and 126 C (the extrapolation
  flag each side of both ends), extracts at RC max and min with LVS, and runs the gmin
  check. The fresh sample's direct decks take a fixed sample of 40 off-grid points per cell
  and 12 index points (`USCURVE_DIRECT_POINTS`, evenly spread over each list; `bin/uscurve
  all` checks every one). The Liberty tools' tests (liberty, corpus, merge, compare) take
  under 3 minutes of it. `.ci/run` took 40 minutes in two clean-clone runs on 2 cores
  (taskset, empty HOME; tests/accuracy.test 16-17 of them, tests/samples.test 7), 2958
  tests; spec `ci_minutes` is 60.

## Tools and their limits, as found here

- OpenSTA: `report_dcalc` crashes under `ccs_ceff`; arrivals are read through the path API.
  `report_dcalc` lists every group of a pin pair whatever the case analysis, so the arc a
  tied state times is read through the path API. OpenSTA 3.1 merges at the output pin the
  slews of every group of the pin pair whatever the case analysis (xnor2_1 A with B tied
  high, 1.3 ns input: the pin slew is the `when : "!B"` group's 0.202 ns, the state's own
  0.051 ns): the direct gate reads a conditional arc's slew from its own group
  (`report_dcalc`, the group whose delay the path took), and ccs_ceff times each
  conditional arc on a copy of the library holding only its group of that pin pair.
  A tied side input's own arcs merge their slews there too, so every OpenSTA run here
  disables them (`set_disable_timing -from SIDE -to OUT`): nor2_1's ccs_ceff driver slew at
  1.80 V went from 6.31 % (an unmet row) to within 4.73 %.
  Its `ccs_ceff` far-end waveform is the driver's ramps through a one-pole Elmore response,
  which is why far-end slews miss (see the unmet list).
- Yosys: ABC's `map` refuses the 0.40 V library ("No genlib gates satisfy the limits
  criteria": its delays, tens of microseconds, exceed ABC's 10 us limit), so the Yosys check
  maps that library with ABC's `amap` and says so; the 1.80 V library maps with
  `+strash;map` and with Yosys's default `abc -liberty` script, which also maps the 0.40 V
  one. The default script fails ("ABC failed with status B") on a library without a
  buffer, which is why the library holds buf_2.
- Netgen compares the extracted cells with the kit's spice view (`ignore class c` for the
  parasitic capacitors); the CDL view names devices differently.

- OpenSTA 3.1 and `scaled_cell`: it pairs a scaled cell's arcs with its cell's by position
  (so `merge` requires the same timing groups in the same order) and keeps the cell's
  `when`s; a cell without its scaled cell is timed at that corner with the default tables,
  silently (inv_2 at 0.40 V: -118 ns after extrapolation), which `merge` refuses; and its
  power (leakage, the rails' voltages) stays the default cells' at every corner: a
  multi-corner file gives right delays but not power at a non-default corner.
- Tcl 8.6.16's `Tcl_Read` spins on a `zlib push gunzip` channel whose stream is cut short;
  the C parser reads through `Tcl_ReadChars`, as the `read` command does, which returns.
- OpenSTA crashes (segmentation fault) on a library whose CCS vectors of one timing group
  do not form a complete slew x load grid; ours always do (`tests/char.test` lib-ccs-1).

## Benchmarks

    bash bench/run.sh    # writes reports/bench.md

One run, the figures side by side, with the machine's core count: characterisation wall
time of the spine at both corners against the summed bare ngspice analysis time (one
worker), the speed-up of two workers over one, bytes per timing group of every cell,
Liberty parse seconds against Yosys and OpenSTA (`bench/parse.tcl`: the C parser and the
Tcl reference, medians of turns taken in one run, start-up subtracted; peak memory on the
71 MB ccsnoise file), and every Liberty file of the machine through both parsers, the
writer and OpenSTA (`bench/corpus.tcl`). Benchmarks are not tests: no test asserts a time.
