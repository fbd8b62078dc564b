# Sample outputs of the main job: dfxtp_1, tt, 25 C

Copied from `build/run` of one run: `.ci/run` on a clean clone of commit
c0a947c, with an empty HOME and pinned to 2 cores (`taskset -c 0,1`). Its
`tests/flow.test` ran `bin/forge-inversion run -out build/run`. Section tt,
25 C, 1.80 V; the kit reference is `sky130_fd_sc_hd__tt_025C_1v80`. Files in
the detail column are named relative to the run folder.

| file | what it is |
|---|---|
| `check.txt` | `bin/forge-inversion check -out build/run`: every figure row (figure, measured, limit, verdict, detail) and the closing count; exit status 0 (no gate missed, no row missing or extra, the list of misses agrees) |
| `inputs.tsv` | the run's inputs, from which `check` derives the rows each step must write |
| `summary.txt` | the closing summary that the main job's `run` printed (steps and their times on 2 cores, rows passed per figure file, rows failed and not listed, listed misses, verdict), from `build/run-output.txt` of flow.test (the folder's own `summary.txt` is written again by flow.test's later runs of some steps into it) |
| `unmet.txt` | the list of unmet figures as `make test` printed it at the end of that CI run (paths made relative to the clone) |
| `table-vs-bsim4.md`, `.png` | the tables against direct BSIM4 (the kit's library, section tt) at unseen bias points, per device, and the histogram of error over bound |
| `fit.txt` | the fit step's lines: per length n, Ispec_sq, VT0, lambda_ck, n_plateau, lambda_c, k2 and the worst Id error; each other width's Ispec_sq and VT0; the Ispec_sq spread, the weak-inversion plateau and lambda_c against lambda_ck; per class the worst Id error |
| `fit_errors.png` | the charge-based fits' Id errors over IC 0.1..100, per device class |
| `fit_hist.png`, `fit_widths.tsv`, `fit_weak.tsv` | histograms of the Ispec_sq spread (each width against the median of its length) and of n Gm UT/ID - 1 at the channel current's weak-inversion plateau, per class; their rows |
| `gmid.png` | gm/ID against IC: the channel current down to its plateau (marked), the drain terminal's leakage-dominated points (hollow), the fitted curves, boundaries at IC 0.1 and 10 |
| `paper.txt` | the seed paper's common-source example recomputed |
| `replay-vs-transistor-dfxtp_1-{plain,extracted}.{tsv,png}` | table-model replay against transistor level: every value in ps, its bound and ratio, and the histogram |
| `kit-compare-dfxtp_1.{tsv,png}` | BSIM4 and table-model timing against the kit's tables, every value |
| `xcheck-dfxtp_1.tsv` | the replay (four variants) and the written Liberty against the independent clock-edge testbench, every value in ps |
| `dfxtp_1.lib` | the one-cell Liberty written from the extracted replay on table models |

Rows marked `MISS (listed)` in `check.txt` are figures of the fit step, each
named with its measured value in `etc/listed-misses.tsv`. They stand on the
list of unmet figures and do not fail the check (the specification, section
5.3). Waveforms, tables and run folders are not committed.
