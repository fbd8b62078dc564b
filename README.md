# forge-inversion

Device data to size sky130_fd_sc_hd sequential cells from, before a whole
flip-flop is simulated, and the proof that the data is right:

- look-up tables of Id, terminal gm, gds, gmb and terminal charges of every
  (model, W, L) a cell's kit netlist uses, swept with the kit's BSIM4 models in
  ngspice;
- charge-based (EKV / BSIM6-core) parameters n, Ispec_sq, VT0, lambda_ck per
  device model and length, and gm/ID against the inversion coefficient;
- the cells replayed in ngspice with every transistor replaced by a Verilog-A
  table model (compiled by OpenVAF), compared with the transistor-level run and
  with the kit's own Liberty tables;
- a one-cell Liberty from that replay, which OpenSTA reads and Yosys maps onto.

Every number the project writes comes from its own ngspice runs. The
specification is `../shared/spec/SPEC.md`; its tables `limits.tsv`,
`corners.tsv` and `scope.tsv` sit beside it.

## Two commands

On a fresh machine of this workplace (Debian 13 with ngspice, OpenVAF,
OpenSTA, Yosys, Magic and `$PDK_ROOT/sky130A`), each of these does all set-up
(installs the Debian packages it needs, builds the C++ extension) and then:

    make run     # the main job on the embedded default: dfxtp_1, section tt, 25 C, into out/
    make test    # every test; prints the list of unmet figures and "N passed, N failed"

`.ci/run` runs `make test` after `apt-get update` and the package installs.
`make run OUT=DIR` puts the main job elsewhere; `FORGE_JOBS=N` sets how many
ngspice runs go at once (default: the number of cores).

Release 1 on the user's own cells and corners is one command (after `make
ext`); the full release-1 set, every device of the seven first cells and
every fit length at all ten sky130A corner rows, is

    bin/forge-inversion characterise -cells etc/first-cells.txt -corners all -out DIR

and `make release1 OUT=DIR` runs the same. `make test` runs a fixed sample
of it (below, "Release 1 at every corner row").

## Commands

`bin/forge-inversion help` lists them; `bin/forge-inversion help CMD` shows one.

| command | what it does |
|---|---|
| `characterise -cells FILE\|LIST -corners all\|SECTION:TEMP,... -out DIR ?-devices MODEL:W:L,...? ?-steps LIST? ?-listed FILE?` | release 1 on the user's inputs: tables, table check, fits, gm/ID and the corner checks of every (model, W, L) the cells use and the fits' other lengths, at every corner row asked; one line a table as `tables` prints it; `DIR/reports/release1.md` |
| `tables -cells dfxtp_1 -corner tt -temp 25 -out DIR` | device tables of every (model, W, L) the cells use; one line a table: `<model> <W um> <L um> <corner> <temp C> <file>` |
| `eval -table FILE -vgs V -vds V -vsb V` | `id <A> gm <S> gds <S> qg <C>` from one table (real terminal differences; negative for a pfet in use) |
| `check-tables -out DIR` | tables against direct BSIM4 runs at unseen bias points (section 5.1) |
| `fit -out DIR ?-cells LIST? ?-tables DIR? ?-corner S? ?-temp C?`, `gmid` (the same flags), `paper` | charge-based fits and their checks; gm/ID against IC; the seed paper's common-source example. The device set is that of the cells asked (default dfxtp_1): their devices, the fits' other lengths at each model's smallest width and the extra widths at L 0.15, at `-corner`/`-temp` (default tt, 25 C). Tables come from `-tables DIR` (a device without one is an error naming it; other tables there are not fitted), else from `DIR/tables`, swept there when missing (cached by deck hash). Their first output line says what they fit. |
| `devparam -out DIR ?-cells LIST? ?-corner S? ?-temp C?` | per device: its BSIM4 bin, Leff, u0 and vsat at the temperature as ngspice reports them, lambda_c (eq. 5), the altermod check of those values and BSIM4's parameter check of the bin |
| `extract -cells dfxtp_1 -out DIR` | the cell extracted with Magic from the kit's layout (wiring capacitance, ad/as/pd/ps) |
| `measure -cells dfxtp_1 -out DIR -models bsim4\|tables -netlist plain\|extracted\|all` | one replay variant, one row a point |
| `replay -cells dfxtp_1 -corner tt -temp 25 -out DIR` | all replay variants, the table models against transistor level, both against the kit's tables |
| `liberty -out DIR` | the one-cell Liberty, read by OpenSTA, mapped by Yosys, compared with transistor level; its pin capacitances read back and compared with an independent measurement and with the kit |
| `run ?-out DIR? ?-steps LIST?` | every step on the default: `tables tablechk fit gmid replay kit liberty xcheck`; writes `DIR/inputs.tsv`, prints each step's results when it ends and a closing summary (`DIR/summary.txt`); exit 1 when a step or a gate row failed |
| `check -out DIR ?-listed FILE?` | one row a figure: name, measured, limit, verdict, detail; non-zero exit when a gate misses, a row is missing or extra, or the list of misses disagrees with the run |
| `unmet ?-out DIR?` | the list of unmet figures |

Every file or folder flag (`-out`, `-tables`, `-table`, `-listed`, ...) may be
relative to the working folder; the shared flag parser makes it absolute
before any run folder is made.

Bad input (a cell not in the kit netlist, an empty cell list, a corner
section the model library lacks, a temperature outside -40..125 C, a missing
kit file, a garbled table header or axis value, `-out` naming a file or a
read-only folder) stops with an error that names it and what was expected,
a non-zero exit, no Tcl stack trace and nothing written. `-cells` takes
commas and/or spaces, with or without the `sky130_fd_sc_hd__` prefix, for
every command. Before any ngspice run or folder, `replay`, `measure`,
`liberty` and `run` (with a replay step) check that each cell has a
testbench and the corner pair a kit Liberty, and name the choices there are
(today dfxtp_1; tt:25, tt:100, ss:100, ss:-40, ff:-40, ff:100); a `-corner`
error lists the sections or pairs that work with the command given. A stack
trace is printed only for an internal fault.

## What a run prints and leaves

- **Progress** goes to stderr while the work goes: one line a finished
  ngspice run (`forge-inversion: ngspice 3 of 21: table
  sky130_fd_pr__nfet_01v8 w0.42 l0.15 tt 25 C (7.5 s)`), fit or gm/ID group
  (`fit 2 of 14: ...`), and a line as each step of `run` starts and ends.
  Runs made before are counted in one line (`ngspice: 44 of 44 runs done
  before ...`, `tables: 21 of 21 in DIR/tables made before ...`).
- **Results** go to stdout: each step's lines as soon as the step ends
  (`== fit (8.8 s)` and its lines), so a step that fails leaves the
  results and the files of the steps before it.
- **The summary** closes `run` on stdout and in `DIR/summary.txt`: the steps
  done with their times (or the step that failed, its error, and the steps
  not run), per figure file the rows passed of the rows (gate, or fit
  figures, which may be listed), the gate rows that failed by name, the
  listed misses, any problem with the figures (a missing or extra row), the
  verdict and its exit status, and where the outputs are. `run` (and so
  `make run`) exits 1 when a step failed, a gate row failed or the figures
  are not those of the inputs, else 0.
- **Disk.** Every ngspice run has its own folder under `DIR/runs/` (or
  `DIR/xcheck/runs/`), named by the hash of its deck: `deck.sp`,
  `.spiceinit` and `run.sh` reproduce it, `rc` and `ngspice.out` are its exit
  status and log, the measured values are the files it wrote. A run that
  names its value files (the device sweeps, the table check's direct runs,
  the `devparam` runs)
  keeps each line of its log at its first two occurrences once it passed,
  with a last line counting the rest (a device sweep's log is some 8000
  lines of the same few analysis messages); runs whose values are read
  from the log keep it whole. A failed run keeps everything and gets no done mark.
  A device sweep's job also writes its table in its worker after the run
  (`lib/table/convert.tcl`, its output in `post.out`); the sweeping process
  moves it to `DIR/tables/` when its deck hash is the job's, and converts
  the run itself otherwise. One
  flat copy of the model section, `DIR/kit/flat_SECTION.lib`, serves the
  sweeps and the transistor-level replay. The main job of the CI run below
  (`build/run`) left 111 MB: tables 30 MB, run folders 66 MB.

## Gates and how they are judged

Every step writes figure rows to `OUT/checks/<file>.tsv` (figure, measured,
limit, verdict, detail). `check` judges a run as a whole:

- **Expected rows.** From the run's inputs (`OUT/inputs.tsv`: cells, corner,
  temperature, steps) it derives every row each step must write: the
  (model, W, L) of the tables, the fit groups and lengths, the replay arcs and
  variants, the kit's input pins, the count of points or values each row must
  state. A missing or extra file or row, a row that cannot be read, a measured
  value of the wrong form or a count that differs fails, naming the row
  (`forge::flow::expected_rows`; a step registers its rows with
  `forge::flow::expect`).
- **Listing by figure row.** A list of misses (figure, measured, reason)
  names single figure rows that miss and stand on the list of unmet figures
  with their measured value: `etc/listed-misses.tsv` for the main job,
  `etc/listed-misses-release1-ci.tsv` for the CI sample of `characterise`,
  `etc/listed-misses-release1.tsv` for the full release-1 set (the default
  of `characterise`, and of `check` on a run of it). Only rows of the fit
  step (`fit_id`, `fit_class`, `ispec_sq`, `weak_gmid`, `lambda_c`: the
  specification, section 5.3) and the three kinds of the corner checks that
  judge the kit's own data (`vt0_temp`, which a failed fit leaves unjudged;
  `skew`, a finding against the library's own words; `id_order`, which a
  kit bin that BSIM4's parameter check refuses breaks) can be listed; a row of an accuracy gate
  can never be listed, whatever name it is given. A failing row that is not
  listed fails; a listed row that passes, has another value, or is absent
  fails. An entry of a corner row the run does not have is left out of that
  run's judging (the release-1 list serves runs of some of its rows).
  `check` prints `MISS (listed)` only on a listed row. `tools/list-misses
  RUN WHAT` prints a run's failing listable rows as a list, each reason made
  from its row's detail; no command writes it into `etc/`: a commit of
  its own does, once its rows are read.
- **The accuracy gates** (a miss fails `check`, `tests/flow.test` and CI):
  table-vs-bsim4 (section 5.1, at every corner row a run has),
  the corner check `ut_temp` (below),
  replay-vs-transistor (5.2), kit-median (5.4),
  the Liberty rows (OpenSTA read, Yosys map, header, functions, tables
  against transistor level, capacitance read back and against an
  independent measurement), and xcheck (the replay and the Liberty against a
  second, independently written transistor-level testbench).
- **Independent references.** The table check's direct runs load the kit's
  `combined/sky130.lib.spice` with the section (`.lib FILE tt`), not the
  project's flat copy that the sweeps load, all tables' runs through one
  job list (`lib/kit/kit.test` shows that the library and the flat copy
  give the same Id at 4 bias points each of an nfet and a pfet). xcheck
  (`lib/xcheck/`, `templates/xcheck/`) runs one clock edge from a settled
  state set with `.ic`, writes the waveform and reads the crossings in its
  own Tcl code, with its own ramp and transition conversion; it is compared
  at 3 points of each arc (a grid corner, the grid centre, one point off the
  grid). Pin capacitance is read back from the written Liberty and compared
  with a charge-integral deck on the kit's library
  (`templates/flow/pincap_charge.sp`), and reported against the kit's
  value per pin (a reported figure, not a gate: the specification sets no
  capacitance limit).
- **Corner checks** (issue 8; invariants the project adds to the
  specification's section 4, judged by `characterise`'s `corners` step,
  `lib/corners/`, on the fit step's parameter files and the tables):
  1. the thermal voltage and the fitted parameters follow temperature in
     the physical direction at each section: `ut_temp:SECTION`, every UT the
     fits used equals k T / q with T in kelvin within 1e-6 relative and
     rises with temperature (a gate); `vt0_temp:MODEL:W:L:SECTION`, |VT0| of
     every device's own fit falls at each step up in temperature, over the
     section's corner rows (listable: a failed fit at one temperature leaves
     it unjudged, measured `none`);
  2. at one temperature and the same bias (|Vgs| = |Vds| = 0.9 V, Vsb 0,
     on every row's grid), |Id| orders ss < tt < ff for both polarities:
     `id_order:MODEL:W:L:TEMP`, measured min(|Id tt|/|Id ss|, |Id ff|/|Id tt|),
     which must exceed 1 (at -40 C and 100 C, where the three sections
     have rows; listable, since it judges the kit's bins: a miss not on the
     list fails);
  3. sf and fs: `skew:MODEL:W:L:SECTION:TEMP`, |Id| against tt's at the same
     bias, judged against the model library's own header words for the
     section (`* sf --- Slow N/Fast P device, ...`): a disagreement fails and
     stands listed as a finding, written as measured.
- **Bounded runs.** Every ngspice run is bounded by counts set in one place
  (`forge::ngspice::bounds`: iteration limits in its `.spiceinit`, a
  `stop after` of 200000 time points in its control section); a run that meets
  a bound fails naming its folder, the deck kept beside its log, nothing
  read from it. ngspice's adaptive gmin and source stepping has no count of
  its own (the table-model decks need it), so a 30-minute wall-clock guard
  per run stays as the last resort; a run it stops fails.

## Layout

- `bin/forge-inversion`: the program (Tcl 8.6).
- `lib/<package>/`: one Tcl package a concern, each with its `.test` file:
  `cli` (the shared flag parser), `spec` (the code's copy of the limits and
  corner pairs, compared with the specification by `tests/spec.test`), `kit`,
  `deck` (templates), `ngspice` (run folders keyed by the deck hash, run
  bounds), `table`, `fit`, `gmid`, `netlist`, `veriloga`, `replay`,
  `liberty`, `checks`, `unmet`, `corners` (the corner checks of release 1
  as figure rows on values the caller gathers: VT0 and UT against
  temperature, |Id| ordering ss < tt < ff, sf and fs against the model
  library header's words; no command of its own), `flow` (the main job and
  its summary, the preflight, the expected rows and the `check` command;
  `characterise.tcl`: release 1 on the user's cells and corner rows, its
  report), `xcheck` (the
  independent clock-edge testbench), `progress` (the progress lines on
  stderr; it has no test file of its own: `ngspice.test` 3.x and `flow.test`
  0.3-0.4 read its lines).
- `ext/`: the C++ Tcl extension `forgenum` (Eigen): C2 cubic spline and
  multilinear table interpolation, the Levenberg-Marquardt fitter and the
  charge-based model equations. Numerics only. Plain Makefile, no
  `-march=native`.
- `templates/`: SPICE deck, Verilog-A, Magic, OpenSTA and Yosys templates with
  `{{NAME}}` placeholders.
- `plot/`: Python scripts that only draw (matplotlib).
- `tests/`: `all.tcl` (runs every `.test`; a file whose per-test verdicts
  cannot be read fails), flow, gate-edge (`gates.test`), fault, interval,
  runner, command-line (every command with relative paths), errors (each
  ordinary error: its message, no stack trace, nothing written, no ngspice)
  and plot (`plots.test`: the titles, units, limit lines and bars each PNG
  says it drew, read from its text chunks) tests; `characterise.test` (the
  user's inputs of `characterise`, its expected rows and list of misses, no
  ngspice) and `release1.test` (its CI sample at the ten rows);
  `tests/cases/` holds inputs the project writes, `tests/faults/` the
  planted faults as patches (`fault_copy.tcl` applies one to a copy of the
  code).
- `tools/`: `bench-tables` (the device-table sweep's cost: a device set swept
  cold, default the release-1 set at the ten sky130A rows, against the DC
  floor of the same points; figures, no verdict), `fit_study.tcl` (the fit's
  alternatives on a folder of tables), `list-misses` (a run's failing
  listable rows as a list of misses, each reason made from its row, to be
  read before a commit puts it into `etc/`), `install-deps`, `test.sh`.
- `etc/`: `scope-tests.tsv` (which passing tests, and which figure rows,
  show a scope row built), the lists of misses (figure rows that miss and
  stand on the list, with their measured values: `listed-misses.tsv` of the
  main job, `listed-misses-release1-ci.tsv` of the CI sample,
  `listed-misses-release1.tsv` of the full release-1 set), `finds.tsv`,
  `first-cells.txt` (the specification's section 2, the full set's cell
  list).
- `build/`: `test-results.tsv` (file, test, verdict) and `test-files.tsv`
  (file, total, read, status) of the last test run; the main job of
  `tests/flow.test` in `build/run`, the CI sample of `tests/release1.test`
  in `build/release1`.
- `reports/`: the committed reports of named runs: `dfxtp_1-tt-25/` (the
  main job of a CI run), `release1-first-cells/` (the full release-1 set).

## Formats

**Device table** (`*.tbl`, "forge-inversion device table 2"): text; a header
of `key value` lines (model, polarity, w_um, l_um, kit, corner, temp_c, vdd,
freq_hz, deck_hash, sign), three `axis` lines (vgs, vds, vsb, ascending), the
columns `vgs vds vsb id is gm gds gmb qg qd qs qb cgg gmis`, one row a bias point
(vgs outer, vsb innermost), then a junction block (charge per um2 of drain
area and per um of drain perimeter beyond W, against V(d)-V(b)). Voltages are
real terminal differences, so pfet tables are negative throughout; currents
are into the terminal. gm, gds, gmb and gmis (d is/d vgs, the source
terminal's: the channel's gate transconductance where the drain terminal
carries leakage) are terminal derivatives (through the
kit subcircuit's series resistances), from small-signal runs; charges are
integrated from the small-signal capacitance matrix. The header comment of
`lib/table/table.tcl` is the full definition; `forge::table::read` reads it
in Tcl and the format is plain whitespace-separated text for Python.

Grid (nfet at 1.8 V; pfet the mirror): vgs -0.4..1.8 V in 50 mV steps, vds
0, 10, 25, 50, 75, 100 mV, 0.15..0.3 V, then 0.1 V steps to the supply, vsb
0..1.8 V in seven steps. One ngspice session a device and corner
(`templates/sweep/device.sp`) holds 21 copies of the device, three a vsb,
each with the unit small-signal source on its gate, drain or bulk; one
small-signal run a (vgs, vds) solves them all, its operating point kept for
the currents, and one `wrdata` line writes them (`points.txt`). The run
folder is named by the SHA-256 of the deck, so a second run starts no
ngspice.

**Fit parameters** (`*.fit`, "forge-inversion fit parameters 2"): `key value`
lines per device model and length (n, Ispec_sq, VT0, lambda_ck of the
reference width, n_plateau, lambda_c with its inputs, k2, `failed no` or the
reason), `width W key value` lines of each width's own Ispec_sq and VT0, then
one row a point (drain and channel current, both gm, IC, model current,
error, judged/fitted flags); defined in `lib/fit/fit.tcl`. Beside them
`fit_widths.tsv` (each width's Ispec_sq against the median of its length)
and `fit_weak.tsv` (each width's plateau against 1/n).

**Verilog-A table models**: one module a table; the form (C2 cubic B-splines
of the shaped channel current and the terminal charges, drain/source swap,
junction charge scaled by ad/as/pd/ps) is written at the top of
`templates/veriloga/table_model.va`.

**Liberty**: one file a cell, with the kit header's units and thresholds,
pg_pin, ff, pin and timing groups as the kit defines them, tables from the
replay on table models of the extracted netlist.

## Figures

Every figure below comes from one run: `.ci/run` (that is `make test`, whose
`tests/flow.test` runs `bin/forge-inversion run -out build/run`) on a clean
clone of commit c0a947c with an empty HOME, pinned to 2 cores with
`taskset -c 0,1`; section tt, 25 C, 1.80 V; the kit reference
`sky130_fd_sc_hd__tt_025C_1v80`. The whole of `.ci/run` took 22 min 24 s
there (1344 s; limit `ci_minutes` 60; 16 min 30 s before this issue, whose
CI sample of `characterise` adds about 5 minutes), its main job 233 s over
its eight steps (182 ngspice runs, 80 of them the `devparam` runs of the
fit); it ended `1364 passed, 0 failed`, with 28 listed misses in the main
job (all fit rows), 71 in the CI sample of `characterise`, and 447 rows on
the list of unmet figures. The commits after c0a947c change only this README,
`reports/` and the title of the list's listed group. Against the CI run of
f50aff4, quoted here before: every figure row of the fit step is the same;
the new sweep deck moves the tables' charges within 5e-5 of their range
(`lib/table/table.tcl`, MEASURED), and so the replay, Liberty and xcheck
figures in their fourth or fifth digit (replay-vs-transistor plain 0.108433
to 0.108443, extracted 0.0304769 to 0.0304832; every figure quoted below is
this run's). `bin/forge-inversion check -out
build/run` prints every row with its detail; its output, the run's closing
summary, the fit step's lines, the list of unmet figures as `make test`
printed it, the reports, plots and the Liberty of that run are in
`reports/dfxtp_1-tt-25/` (`check.txt` holds every figure quoted here).

**Tables against direct BSIM4 (section 5.1, a gate).** 21 tables (the 8
(model, W) of dfxtp_1 and 2 more of the other first cells at L 0.15, and
the fits' other lengths at W 0.42 and 0.36), 40 unseen bias points each
(seed 130); the direct runs load the kit's `combined/sky130.lib.spice`
with section tt. Worst error over bound (bound: 5% or 1 nA, 1 nA/V): Id
0.0217 (pfet_01v8_hvt W 0.42 L 1.00), gm 0.0316 (pfet_01v8_hvt W 0.42
L 2.00); at the devices of the first cells (L 0.15) at most 0.0092 (Id)
and 0.0126 (gm), both nfet_01v8 W 0.42. Report and histogram:
`table-vs-bsim4.{md,png}`.

**Fits (sections 3.2, 4.2, 4.3, 5.3; listed by figure row when missed,
not gates).** Each length's smallest width (the reference) is fitted with
n, Ispec_sq, VT0 and lambda_ck free; every other width with n and lambda_ck
held at the reference's, its own Ispec_sq and VT0. The fitted points are
those with IC from 0.01 to 100, two residuals a point: ln Id (eqs. 1, 15)
and ln(Gm UT/ID) against eq. 19 / n. The Id error is judged over IC
0.1..100 of every width. The weak-inversion check (invariant 4.3) takes
Gm UT/ID of the channel (source-terminal) current, from the tables' gmis
column, at its plateau: the lowest three consecutive swept points that
agree within 1%. lambda_c comes from eq. 5 with the u0, vsat and Leff that
ngspice reports for the reference width's bin (`devparam`), each checked by
altering the bin to them (the drain current agrees within 1e-6, while u0 x 2
and vsat x 2 move it), with k2 = lambda_c / lambda_ck. Values at tt 25 C:

| model | L (um) | worst Id error, IC 0.1..100 (limit 10%) | n fitted | n at the plateau, reference width (holds to IC) | weak check, worst width (5%) | lambda_c (eq. 5) | lambda_ck | k2 |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | +5.7% (w0.65:vgs0.8) | 1.76 | 1.44 (0.00048) | +22.3% | 0.0673 | 1.2 | 0.056 |
| nfet_01v8 | 0.18 | +4.0% (w0.42:vgs0.75) | 1.7 | 1.2 (0.00028) | +41.3% | 0.0444 | 0.442 | 0.1 |
| nfet_01v8 | 0.25 | -1.5% (w0.42:vgs0.8) | 1.73 | 1.5 (0.00047) | +15.3% | 0.0335 | 0.453 | 0.074 |
| nfet_01v8 | 0.50 | -4.8% (w0.42:vgs0.8) | 1.64 | 1.55 (0.0016) | +5.8% | 0.0145 | 0.232 | 0.063 |
| nfet_01v8 | 1.00 | -5.7% (w0.42:vgs0.8) | 1.63 | 1.52 (0.0011) | +7.2% | 0.007 | 0.176 | 0.04 |
| nfet_01v8 | 2.00 | -6.3% (w0.42:vgs0.8) | 1.6 | 1.51 (0.0026) | +6.2% | 0.00488 | 0.146 | 0.033 |
| special_nfet_01v8 | 0.15 | +5.3% (w0.39:vgs0.75) | 1.71 | 1.4 (0.00081) | +21.8% | 0.0796 | 1.4 | 0.057 |
| special_nfet_01v8 | 0.17 | +4.8% (w0.36:vgs0.75) | 1.65 | 1.26 (0.00083) | +31.3% | 0.054 | 0.494 | 0.11 |
| pfet_01v8_hvt | 0.15 | +4.5% (w1.00:vgs0.85) | 2.3 | 1.31 (6.4e-06) | +75.3% | 0.00568 | 0.456 | 0.012 |
| pfet_01v8_hvt | 0.18 | -2.0% (w0.42:vgs1.0) | 2.27 | 1.31 (1e-05) | +73.1% | 0.00322 | 0.384 | 0.0084 |
| pfet_01v8_hvt | 0.25 | -2.1% (w0.42:vgs1.05) | 2.28 | 1.32 (7.4e-06) | +73.2% | 0.00274 | 0.409 | 0.0067 |
| pfet_01v8_hvt | 0.50 | +1.9% (w0.42:vgs0.95) | 2.02 | 1.53 (0.00016) | +32.0% | 0.00496 | 0.17 | 0.029 |
| pfet_01v8_hvt | 1.00 | +2.3% (w0.42:vgs1.0) | 2.03 | 1.44 (5.2e-05) | +40.9% | 0.00961 | 0.187 | 0.051 |
| pfet_01v8_hvt | 2.00 | -2.0% (w0.42:vgs1.2) | 1.82 | 1.47 (0.00024) | +23.5% | 0.00319 | 0.0891 | 0.036 |

Ispec_sq of the widths at L 0.15 lies within -1.6% (nfet_01v8), -1.9%
(pfet_01v8_hvt) and -0.3% (special_nfet_01v8) of their median (limit 10%).
The Id error passes at every length; the per-class worst values are -6.3%,
+5.3% and +4.5%. What that costs: n is the slope Id needs through moderate
inversion, not the plateau's. The channel's Gm UT/ID stays within 5% of its
plateau only up to IC 6e-6..3e-3, so the weak-inversion check misses at
every length (+5.8% to +75%). Eq. 15's lambda_ck also takes up the kit's
mobility reduction with gate field, so k2 is 0.0067..0.11, below the 1 that
eq. 12c requires. These 28 rows (14 `weak_gmid`, 14 `lambda_c`) stand in
`etc/listed-misses.tsv`, each with its figures. `fit_hist.png` shows the
histograms of the Ispec_sq spread and of the weak-inversion check per class,
and `fit_errors.png` the Id error. `gmid.png` shows gm/ID against IC: the
channel curve down to the plateau (marked), the drain terminal's
leakage-dominated points (hollow), the fitted curve, and the boundaries at
IC 0.1 and 10. A fit that does not converge, stops at a bound of the
fitter, or whose VT0 leaves the swept range is a failed fit with its reason,
never a result. At ss 100 C and ff -40 C, on the fixed sample of
`tests/fit_corners.test`, these cases occur:

- nfet_01v8 and special_nfet_01v8 at L 0.15, ff -40 C, do not converge. With
  lambda_ck held, the cost falls from 1 to 1000: the points follow eq. 15's
  velocity-saturated limit.
- pfet_01v8_hvt W 0.42 L 0.5 at ss stops at lambda_ck 0 and has no plateau.
  BSIM4's parameter check refuses its bin (Dsub and Pclm out of range); the
  kit's `.spiceinit` turns that check off.

The plateau's Gm UT/ID there agrees with central differences of the source
current from operating points within 1%. The fits of the whole device set at
every corner row are the full release-1 set's (below, "Release 1 at every
corner row"): nfet_01v8 L 0.15 at ss 100 C misses by 15.2% at W 0.64, and
pfet_01v8_hvt L 0.15 at ff -40 C by 10.7% at W 1.00; those misses, the
refused bin and the non-converging fits stand on the list of unmet figures
by device and corner, each with its value (`etc/listed-misses-release1.tsv`;
they were finds of `etc/finds.tsv` before). `tools/fit_study.tcl DIR` prints the other point
sets, residuals, starts and width groupings the fit was weighed against, on
any folder of tables; the figures of that comparison, and the run that made
them, are in `lib/fit/fit.tcl` (MEASURED).

**The seed paper's common-source example (section 6).** The printed figures
do not agree with each other: w IC / ell = 1.41 x 6.3 = 8.883 against the
printed idb 8.78 (-1.16%). lambda_ck solved from (ICopt, wopt) is 0.4556, from
(ICopt, idbopt) 0.4510. At 0.4556 the minimum of idb is 8.7793, which is the
printed idbopt 8.78 to its rounding, but it falls at IC 5.413, not at the
printed 6.3. idb stays within 1% of the minimum for IC 4.76..6.22 and is
1.18% above it at 6.3. ICopt 6.3 would need lambda_ck 0, where the minimum
falls at IC 6.32 (`paper.txt`).

**Replay of dfxtp_1 on table models (sections 3.4, 5.2, a gate).** CLK->Q
rise and fall, delay and transition, at 3 clock slews x 3 loads from the
kit's indices (53.1, 122.5, 282.3 ps; 3.43, 9.00, 23.6 fF) and 2 points off
that grid: 44 values a netlist. Table models against the transistor-level
run of the same netlist (bound: 5% or 2 ps): worst error over bound 0.108
on the plain netlist (fall delay 201.5 against 202.6 ps at 53.1 ps,
9.00 fF) and 0.0305 on the extracted one (fall delay 318.4 against
318.9 ps at 53.1 ps, 3.43 fF); every value in
`replay-vs-transistor-dfxtp_1-{plain,extracted}.tsv`.

**Against the independent testbench (sections 5.2, 9; a gate).** xcheck's
one-edge runs on the kit's library, at 282.3 ps / 23.6 fF, 122.5 ps /
9.00 fF and the off-grid 80.7 ps / 14.6 fF, rise and fall, delay and
transition (12 values a row), against (bound: 5% or 2 ps):

| compared | worst error over bound |
|---|---|
| replay, plain netlist, BSIM4 | 0.0214 (rise delay 270.7 against 270.4 ps) |
| replay, plain netlist, table models | 0.109 |
| replay, extracted netlist, BSIM4 | 0.0184 |
| replay, extracted netlist, table models | 0.0371 |
| the written Liberty, interpolated at the point | 0.0776 (fall delay 369.8 against 371.2 ps) |

Every value: `xcheck-dfxtp_1.tsv`. The kit header's
`slew_derate_from_library` is 1.0, so a derate error in the replay's ramp
conversion cannot show on this kit's tables; `lib/xcheck/xcheck.test`
(xcheck-1.8) compares the two conversions on a header with derate 0.5.

**Against the kit's tables (section 5.4, a gate).** Median |relative error|
over the 44 delay and transition values:

| netlist | BSIM4 | table models | limit |
|---|---|---|---|
| plain (kit netlist as shipped) | 21.6% | 21.8% | 25% |
| extracted with Magic from the kit's layout | 4.7% | 4.5% | 10% |

Taken apart (the `medians:` of each row's detail in `check.txt`), the plain
netlist's delays are 32.3% (BSIM4) and 32.6% (table models) off at the
median and its transitions 10.1% and 10.0%; the extracted netlist's delays
4.7% and 4.5%, transitions 8.4% and 8.5%. The gate is the median over delay
and transition together, as section 5.4 states it; the plain delays alone
would miss 25%. The plain netlist has no wiring capacitance and no diffusion
areas.

**Liberty (section 3.5).** `dfxtp_1.lib`: OpenSTA reads it with no error or
warning; Yosys maps a 4-bit register onto 4 dfxtp_1; units, thresholds, ff
group, pg_pins, related_pin, timing_type and timing_sense equal the kit's;
its tables against transistor level (extracted, BSIM4): worst error over
bound 0.0305 on its grid and 0.189 off it (read through the Liberty's
bilinear interpolation). Input capacitance, read back from the written file
(equal to the values measured within 1.64e-10, relative): CLK 2.037 fF,
D 1.829 fF (pincap runs on table models); against the independent
charge-integral runs on the kit's library, worst error over bound 0.0148 (D
rise, 1.828 against 1.830 fF; bound 5%, no absolute term). Against the
kit's values (a reported figure, not a gate): CLK +13.5% (kit 1.794 fF; rise
+8.5%, fall +19.0%), D +9.0% (kit 1.678 fF). The project counts the charge
until the pin's node has settled, which makes rise and fall equal; the
charge drawn during the input ramp alone gives CLK 1.696 fF (-5.5%) and
D 1.645 fF (-2.0%). The kit's file does not say how its values were
measured.

**Planted faults (section 8; `tests/faults.test`, every run).** Each is a
patch applied with `patch --fuzz=0` to a copy; each test names the row that
catches it and checks by how much, against values recomputed from the
unpatched copy of the same run, and each has a control on the same device,
arc or row that passes:

The values are those of the fault copies that run left in
`build/tmp/faults/` (figure files, and the table-check scripts run again
there):

| fault | caught by | measured (control) |
|---|---|---|
| 1 thermal voltage from Celsius | `fit_id` nfet_01v8 L 0.15 (a failed fit: n stops at the fitter's bound 10) | worst Id error +116% (+5.7%) |
| 2 n dropped from Gspec | the same row | worst Id error +40% (+5.7%) |
| 3 pfet Vds sign reversed | table check, pfet_01v8_hvt W 0.42 L 0.15 | Id 7.3e5, gm 8.0e4 times the bound (0.0049, 0.012) |
| 4 rise and fall swapped | `liberty-vs-transistor` grid / off | 27.8 / 25.6 (0.0305 / 0.189) |
| 5 a unit off by 1000 | the same rows | 2.00e4 / 2.01e4 |
| 6 a wrong timing sense | `liberty-functions` | 1 difference: timing_sense positive_unate, kit non_unate (0) |
| 7 one transistor's length doubled | table check, nfet_01v8 W 0.42 L 0.15 | Id 19.1, gm 12.7 times the bound (0.0092, 0.0126) |

Beside these: `tests/interval.test` plants an interval error (evaluation in
the knot interval before the point's) in the C++ spline, the Liberty
read-back and the Verilog-A model, and each fails its interpolation tests
(the Tcl look-up fails under the spline patch, which it calls);
`lib/xcheck/xcheck.test` plants a transition scaled by 5/3 in the replay's
conversion, which xcheck catches at more than 5 times its bound.

## Release 1 at every corner row

`characterise` runs release 1 (sections 1, 3.1-3.3, 4, 5.1, 5.3, 5.6, 10)
on the cells and corner rows asked. Its device set is that of the fits
(`forge::fit::cells_devices`): every (model, W, L) the cells' kit netlists
use, each model's other fit lengths at its smallest width, and the extra
width of special_nfet_01v8; `-devices` takes a sample of it. Each corner
row's supply is its section's in `corners.tsv`. All rows' sweeps go through
one job list; then the table check of every table made, the fits and gm/ID
of each row (`DIR/fit/SECTION_TEMP/`, `DIR/gmid/SECTION_TEMP/`, each with
its own histograms and plots), and the corner checks across rows. Every
figure row names its corner row (`...:SECTION:TEMP`; `vt0_temp` its
section, `id_order` its temperature). `DIR/reports/release1.md` holds a
matrix device x corner row of the table check (worst error over bound, Id
and gm), per class and row the fits' figures (the class's worst Id error,
fitted n and plateau n over its lengths and widths, the worst Ispec_sq
spread, the failed fits), the corner-check rows, every listed miss by
device and corner with its value, and a histogram of the table check per
row (`table-vs-bsim4-SECTION_TEMP.png`); `release1-tables.tsv` and
`release1-fits.tsv` hold every value of those tables. Bad input (a cell not
in the netlists, a list file that is missing, unreadable, a folder or names
no cell, a section the library lacks such as `nokit`, one without a supply
in `corners.tsv`, a temperature outside -40..125 C, an empty list, a device
not of the cells, an unknown step) stops with an error naming it before any
ngspice run and before anything is written; tables already in `DIR` are
kept and reused (cached by deck hash; `tests/characterise.test`,
`tests/errors.test` err-7.1).

**What CI runs and what only the full command does.** `make test`
(`tests/release1.test`) runs `characterise` on a fixed sample at all ten
sky130A rows, tables written afresh into `$FORGE_BUILD/release1`:
nfet_01v8 W 0.42 and 0.65 and pfet_01v8_hvt W 0.42 and 1.00, all at L 0.15
(two widths a model, so that Ispec scaling is judged at every row), cell
list `tests/cases/release1/cells.txt` (dfxtp_1 and dlxtp_1, a file with a
comment); 40 tables, the table check at every row (a gate), the fits with
their checks, gm/ID, the corner checks, and the run judged against
`etc/listed-misses-release1-ci.tsv`. tt 25 C in full stays the main job's
(`tests/flow.test`). Only `make release1` (the full set: the seven first
cells, 22 devices, 220 tables) covers the other lengths (0.18..2 um), the
other widths at L 0.15 and special_nfet_01v8 at every row; its figures below
come from one such run, not from CI, and its misses stand in
`etc/listed-misses-release1.tsv`, which the list of unmet figures reads
(the entries that CI's runs do not hold with the same value stand there as
measured by that run).

In the CI run quoted under Figures (2 cores), the sample took 260 s: tables
56.3 s (40 sweeps, written afresh), table check 113.7 s, fits 54.6 s (with
their 160 `devparam` runs), gm/ID 23.5 s, corner checks 12.5 s. Its 80 table
rows passed at every row (a gate); 41 of its 100 fit rows and 21 of its 33
corner rows passed, the other 71 stand listed with their values
(`etc/listed-misses-release1-ci.tsv`). `tests/release1.test` also compares
the currents the corner checks used with direct operating points of the
kit's library (r1-3.5, r1-3.6), and plants a fault that exchanges the ss and
ff rows in the corner checks (`tests/faults/sections-swapped.patch`, r1-5.1):
every `id_order` row then fails at the value the exchanged currents give.

**The full release-1 set** (`make release1`, that is `bin/forge-inversion
characterise -cells etc/first-cells.txt -corners all -out DIR`, at commit
2b893bb on this workplace's 8-core machine; not a CI run): 22 devices at
the ten rows, 220 tables. Its report, figure rows and histograms are in
`reports/release1-first-cells/` (`release1.md`, made by that run; the
figures below are its). The run's closing verdict: PASS, 440 of 440 table
rows passed, 380 fit and corner rows listed
(`etc/listed-misses-release1.tsv`), no other row failed, no problem with
the figures.

- **Tables against direct BSIM4 (section 5.1, a gate at every row).** Every
  one of the 440 rows passes. Worst error over bound a row, Id / gm:
  tt 25 0.0217 / 0.0316, tt 100 0.0155 / 0.0335, ss 100 0.0277 / 0.0384,
  ss -40 0.0964 / 0.170, ff -40 0.127 / 0.139, ff 100 0.0731 / 0.0794,
  tt -40 0.0737 / 0.141, tt 125 0.0169 / 0.0392, sf 25 0.0361 / 0.0536,
  fs 25 0.0695 / 0.100 (the devices: `release1.md`).
- **Fits (sections 3.2, 4.2, 4.3, 5.3; listed when missed).** The class's
  worst Id error over IC 0.1..100 stays within fit_id_rel 0.10 at every row
  but three: nfet_01v8 at ss 100 C (+15.2%, W 0.64 L 0.15 with the
  reference width's n and lambda_ck) and ss -40 C (+10.7%, W 0.64), and
  pfet_01v8_hvt at ff -40 C (-10.7%, W 1.00). Fits that do not converge
  (the points follow eq. 15's velocity-saturated limit: with lambda_ck held
  the cost falls from 1 to 1000): nfet_01v8 L 0.15 at tt 100, tt 125,
  ff -40 and ff 100 C; special_nfet_01v8 L 0.15 at tt -40, tt 100,
  tt 125, ff -40, ff 100 and sf 25 C, and L 0.17 at ff -40 and ff 100 C.
  pfet_01v8_hvt L 0.5 at ss fails at both temperatures (lambda_ck at its
  bound 0): its bin, x1:phighvt_model.45, is one BSIM4's parameter check
  refuses (Dsub and Pclm negative), which the kit's `.spiceinit` runs
  anyway. Ispec_sq of the widths at L 0.15 lies within 10% of the median at
  every row but pfet_01v8_hvt at ff 100 C (15.3%). The weak-inversion check
  misses at 136 of 140 (length, row), and k2 = lambda_c / lambda_ck is below
  1 at all 126 whose fit converged (the other 14 have no k2), as at tt 25 C
  (above: the fit's n is the slope Id needs
  through moderate inversion; eq. 15's lambda_ck takes up the kit's
  mobility reduction).
- **Corner checks.** `ut_temp`: every section passes, the worst deviation
  of UT from k T / q 1.7e-11. `vt0_temp`: |VT0| falls with temperature for
  53 of the 66 (device, section) with two temperatures or more (the least
  fall: nfet_01v8 W 0.42 L 0.25 at tt, 0.654495 V at 100 C to 0.654383 V at
  125 C, -4.5e-6 V/K); the other 13 cannot be judged, a fit at one of their
  temperatures having failed (above). `id_order`: ss < tt < ff holds at
  -40 C and 100 C for 42 of 44 (device, temperature); pfet_01v8_hvt W 0.42
  L 0.5 breaks it at both (at -40 C: ss 3.57 uA, tt 3.16 nA, ff 7.65 nA at
  |Vgs| = |Vds| = 0.9 V), the refused bin above; the table check passes
  there, so the tables follow the kit's model. `skew`, a finding: the
  tables make sf's nfets faster than tt (|Id| at 0.9 V 1.26-2.19 times
  tt's for nfet_01v8, 2.66-3.36 for special_nfet_01v8) and its pfets slower
  (0.12-0.35 times), and fs the reverse (nfet_01v8 0.29-0.77, special_nfet
  0.099-0.19, pfet_01v8_hvt 3.06-4.41 times); the model library's header
  calls sf "Slow N/Fast P" and fs "Fast N/Slow P". All 44 rows disagree
  with those words and stand listed with their values. (At |Vgs| = |Vds| =
  0.9 V, W 0.42 L 0.15, 25 C: nfet_01v8 tt 12.87, sf 28.22, fs 3.74 uA;
  pfet_01v8_hvt 1.025, 0.127, 4.273 uA. The direct runs of
  `tests/release1.test` r1-3.5 and r1-3.6 confirm the tables' currents of
  ss, tt and ff at -40 C within 5% and their order.)
- **Time.** Cold, on 8 cores: tables 80 s, table check 173 s, fits 130 s
  (with their `devparam` runs), gm/ID 87 s, corner checks 69 s; 9 min in
  all (this was before the tables were written by the workers; the sweep
  alone is now 94 s, below). Run again on its own folder at 2b893bb (every
  ngspice run cached but two model checks): 7 min 12 s, the steps after the
  sweep reading and fitting 220 tables in one Tcl process.

**The sweep's cost (issue 8, item 6; reported, not a gate).**
Not from the CI run: `tools/bench-tables -jobs 8` at commit c0a947c on
this workplace's 8-core machine, nothing else running. The full release-1
set, 22 devices at the ten sky130A rows (220 tables, 1729112 bias points),
swept cold into a new folder: 88.8 s wall (the goal: under 2 minutes on 8
cores). Each job is the ngspice run and then, in the same worker, the table
file (`lib/table/convert.tcl`): 590.1 CPU s in all, 2.68 s a table and
341 us a bias point; the sweeping process (decks, hashes, moving the
tables) 15.1 CPU s more, 2.75 core-seconds a table in all. The DC floor,
measured in the same run: plain `.dc` sweeps of the same points of
nfet_01v8 and pfet_01v8_hvt W 0.42 L 0.15 at tt 25 C, with the sweep's
library copy and options, each run timed as the sweep's are: 51.4 us a
point (the lower of two forms of the sweep; the runs' start, the library
read and one operating point, 0.23 s of each). The per-point cost is 6.64
times the floor (6.81 with the sweeping process's share: the goal was 10);
with the start of every run taken off both sides it is 14.0 times, since
each small-signal run solves its operating point afresh where a `.dc`
sweep starts each point from the last. Swept again into the same folder:
4.57 s, no ngspice run. Before this issue a table took 16-22 core-seconds
(one operating point and three small-signal runs a point, some 25 `let`
statements each); what the time goes to, before and after, is in
`lib/table/table.tcl` (MEASURED). Before the workers wrote the tables, the
sweeping process wrote every one itself (0.5 s a table, 114 CPU s): this
set took 127.1 s on 8 cores (the sweep as merged at c146b36). No speed figure is judged
by a test.

## What is not done

The list of unmet figures holds every scope row not built, every figure
missed and every find, one row a fact. No release is cut while it holds a
row. `make test` prints it after the tests; `bin/forge-inversion unmet`
prints the same list from what `make test` left in `$FORGE_BUILD` (else
`build/`): the verdicts `test-results.tsv` and `test-files.tsv`, and the
runs `run/` (the main job, judged with `etc/listed-misses.tsv`) and
`release1/` (the CI sample of `characterise`, with
`etc/listed-misses-release1-ci.tsv`) that have `checks/` (`-out RUN` reads
another run, with `-listed FILE`); the entries of
`etc/listed-misses-release1.tsv`, the full release-1 set that `make test`
does not run, stand on it too, as that run measured them (`-standing FILE`
names another such list). Without test results it fails and says to run
`make test`. How to read it:

- Its first line counts the rows: `unmet figures: T (not built: N, missed:
  N, listed: N, finds: N)`; the next two name the test results (how many
  verdicts of how many test files, and when they were written), the runs
  it read with their lists of misses (or that there was none) and the
  standing list.
- Then the groups, in this order, each under a title with its count and in
  columns ID, KIND, MEASURED, LIMIT and what is lacking (or why the row
  stands), the last one on one line of its own length:
  **not built**: scope rows no test shows yet (`no test shows it: ...`);
  **missed**: first each figure row that missed its limit, with its
  measured value and limit, then each scope row whose tests did not pass
  (`its test flow-2.1 (flow.test) failed`, `... did not run`) or whose
  figure rows missed: it names them (`its figure rows are listed misses
  (each a row below): ...`) and never repeats their values, which stand
  once, on the figure row's own line;
  **listed**: the figure rows on a run's list of misses that the run
  measured with the listed value, with limit and reason (a listed row whose
  value differs is a miss, under missed, saying both values), then the
  standing list's entries that no run read holds with the same value,
  their reason saying which run measured them;
  **finds**: `etc/finds.tsv`, a measured text too long for its column
  standing at the head of the reason.
- `-tsv FILE` writes the same rows as TSV (group, id, kind, measured,
  limit, lacking); `make test` writes `$FORGE_BUILD/unmet.tsv`.
- A scope row that the map (`etc/scope-tests.tsv`) ties to a test without a
  verdict in a file whose verdicts were all read, or to a figure pattern
  that matches no row of the run, is an **error of the map**: a last group,
  counted at the top; the command fails, and `make test` counts each as one
  more failure in its last line `N passed, N failed` (a list that cannot be
  made counts as one).

In short (the CI run quoted under Figures: 447 rows; not built 25, missed
27 scope rows whose figure rows are listed, listed 390, finds 5):

- not built: the other six first cells' arcs and extracted netlists
  (dfrtp_4, sdfxtp_1, edfxtp_1, dlxtp_1, dlclkp_2, sdlclkp_4), whole timed
  paths, the CharLib peer comparison, sg13g2 and the formats and checks of
  the third release that need them; every sky130A corner row is now shown
  (the main job at tt 25 C, the CI sample of `characterise` at all ten);
- listed: the main job's 28 fit rows at tt 25 C (the weak-inversion check
  and k2 at every length); the CI sample's 71 rows (fits and corner checks
  at its devices and rows: `etc/listed-misses-release1-ci.tsv`); and the
  full release-1 set's 380 rows, as measured by `make release1`
  (`etc/listed-misses-release1.tsv`), each standing once where a CI run
  holds the same row with the same value. Their kinds: the weak-inversion
  check and k2 at nearly every (length, row); fits that do not converge at
  the velocity-saturated limit (short nfets hot or fast); three class
  misses of the Id limit (nfet_01v8 at ss 100 and -40 C, pfet_01v8_hvt at
  ff -40 C) and one of Ispec scaling (pfet_01v8_hvt at ff 100 C); VT0
  against temperature where a fit failed; pfet_01v8_hvt L 0.5's refused
  bin at ss, which breaks ss < tt < ff; and every sf and fs row, which
  disagree with the library's words;
- five finds (`etc/finds.tsv`): the replay deck stops ("timestep too
  small") at the rounded kit point 282.3 ps / 23.6 fF on the plain netlist,
  while the kit's exact value runs; ngspice's adaptive gmin and source
  stepping is bounded by no count of its own (the table-model decks need
  it), so a 30-minute wall-clock guard per run is the last resort there;
  the interpolation tests catch an interval error through the first and
  last intervals only: inside a C2 spline a one-interval shift changes the
  value by about as much as the interpolation error itself; and dfxtp_1's
  replay at the kit's other Liberty rows, which is not issue 8's: at
  ss 100 C it misses both kit-median gates (plain 0.3328 and 0.3346 against
  0.25, extracted 0.1155 and 0.1165 against 0.10), at ff -40 C it stops at
  its first points (a fall transition of 18.96 ps, under ten of its
  maximum time steps).

Also said plainly: rise and fall swapped in the pin capacitances cannot show
on dfxtp_1, whose rise and fall values are equal by the project's definition
(charge to settling); `lib/flow/pincap.test` catches the swap on made-up
values.
