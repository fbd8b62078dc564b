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

## Commands

`bin/forge-inversion help` lists them; `bin/forge-inversion help CMD` shows one.

| command | what it does |
|---|---|
| `tables -cells dfxtp_1 -corner tt -temp 25 -out DIR` | device tables of every (model, W, L) the cells use; one line a table: `<model> <W um> <L um> <corner> <temp C> <file>` |
| `eval -table FILE -vgs V -vds V -vsb V` | `id <A> gm <S> gds <S> qg <C>` from one table (real terminal differences; negative for a pfet in use) |
| `check-tables -out DIR` | tables against direct BSIM4 runs at unseen bias points (section 5.1) |
| `fit -out DIR`, `gmid -out DIR`, `paper` | charge-based fits and their checks; gm/ID against IC; the seed paper's common-source example |
| `extract -cells dfxtp_1 -out DIR` | the cell extracted with Magic from the kit's layout (wiring capacitance, ad/as/pd/ps) |
| `measure -cells dfxtp_1 -out DIR -models bsim4\|tables -netlist plain\|extracted\|all` | one replay variant, one row a point |
| `replay -cells dfxtp_1 -corner tt -temp 25 -out DIR` | all replay variants, the table models against transistor level, both against the kit's tables |
| `liberty -out DIR` | the one-cell Liberty, read by OpenSTA, mapped by Yosys, compared with transistor level |
| `run ?-out DIR?` | every step above on the default |
| `check -out DIR` | one row a figure: name, measured, limit, verdict; non-zero exit if a gate missed or a step is missing |
| `unmet ?-out DIR?` | the list of unmet figures |

Bad input (a cell not in the kit netlist, a corner section the model library
lacks, a temperature outside -40..125 C, a missing kit file, a garbled table)
stops with an error that names it, a non-zero exit and nothing written.

## Layout

- `bin/forge-inversion`: the program (Tcl 8.6).
- `lib/<package>/`: one Tcl package a concern, each with its `.test` file:
  `cli` (the shared flag parser), `spec` (the code's copy of the limits and
  corner pairs, compared with the specification by `tests/spec.test`), `kit`,
  `deck` (templates), `ngspice` (run folders keyed by the deck hash), `table`,
  `fit`, `gmid`, `netlist`, `veriloga`, `replay`, `liberty`, `checks`,
  `unmet`, `flow` (the main job and the `check` command).
- `ext/`: the C++ Tcl extension `forgenum` (Eigen): C2 cubic spline and
  multilinear table interpolation, the Levenberg-Marquardt fitter and the
  charge-based model equations. Numerics only. Plain Makefile, no
  `-march=native`.
- `templates/`: SPICE deck, Verilog-A, Magic, OpenSTA and Yosys templates with
  `{{NAME}}` placeholders.
- `plot/`: Python scripts that only draw (matplotlib).
- `tests/`: `all.tcl` (runs every `.test`), flow, fault and command-line tests;
  `tests/cases/` holds inputs the project writes, `tests/faults/` the planted
  faults as patches.
- `etc/`: `scope-tests.tsv` (which passing tests show a scope row built),
  `listed-misses.tsv` (failing tests kept in, standing on the unmet list),
  `finds.tsv`.

## Formats

**Device table** (`*.tbl`, "forge-inversion device table 1"): text; a header
of `key value` lines (model, polarity, w_um, l_um, kit, corner, temp_c, vdd,
freq_hz, deck_hash, sign), three `axis` lines (vgs, vds, vsb, ascending), the
columns `vgs vds vsb id is gm gds gmb qg qd qs qb cgg`, one row a bias point
(vgs outer, vsb innermost), then a junction block (charge per um2 of drain
area and per um of drain perimeter beyond W, against V(d)-V(b)). Voltages are
real terminal differences, so pfet tables are negative throughout; currents
are into the terminal. gm, gds and gmb are terminal derivatives (through the
kit subcircuit's series resistances), from small-signal runs; charges are
integrated from the small-signal capacitance matrix. The header comment of
`lib/table/table.tcl` is the full definition; `forge::table::read` reads it
in Tcl and the format is plain whitespace-separated text for Python.

Grid (nfet at 1.8 V; pfet the mirror): vgs -0.4..1.8 V in 50 mV steps, vds
0, 10, 25, 50, 75, 100 mV, 0.15..0.3 V, then 0.1 V steps to the supply, vsb
0..1.8 V in seven steps. One ngspice control-script session a device and
corner loops over every point; the run folder is named by the SHA-256 of the
deck, so a second run starts no ngspice.

**Fit parameters** (`*.fit`, "forge-inversion fit parameters 1"): `key value`
lines per device model and length; defined in `lib/fit/fit.tcl`.

**Verilog-A table models**: one module a table; the form (C2 cubic B-splines
of the shaped channel current and the terminal charges, drain/source swap,
junction charge scaled by ad/as/pd/ps) is written at the top of
`templates/veriloga/table_model.va`.

**Liberty**: one file a cell, with the kit header's units and thresholds,
pg_pin, ff, pin and timing groups as the kit defines them, tables from the
replay on table models of the extracted netlist.

## Figures

RESULTS_PLACEHOLDER

## What is not done

The list of unmet figures (`make test` prints it; `bin/forge-inversion unmet`
prints it from the last test run) holds every scope row not built and every
figure missed, each with its measured value and reason. No release is cut
while it holds a row.
