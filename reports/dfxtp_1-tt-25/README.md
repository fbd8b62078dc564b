# Sample outputs of the main job: dfxtp_1, tt, 25 C

Copied from `build/run` of one run: `.ci/run` on a clean clone of commit
85bf55b, with an empty HOME and pinned to 2 cores (`taskset -c 0,1`). Its
`tests/flow.test` ran `bin/forge-inversion run -out build/run`. Section tt,
25 C, 1.80 V; the kit reference is `sky130_fd_sc_hd__tt_025C_1v80`.

| file | what it is |
|---|---|
| `check.txt` | `bin/forge-inversion check -out build/run`: every figure row; its exit status (0: no gate missed) |
| `table-vs-bsim4.md`, `.png` | the tables against direct BSIM4 at unseen bias points, per device, and the histogram of error over bound |
| `fit_errors.png` | the charge-based fits' Id errors |
| `gmid.png` | gm/ID against IC, boundaries at IC 0.1 and 10 |
| `paper.txt` | the seed paper's common-source example recomputed |
| `replay-vs-transistor-dfxtp_1-{plain,extracted}.png` | table-model replay against transistor level, error over bound |
| `kit-compare-dfxtp_1.png` | BSIM4 and table-model timing against the kit's tables |
| `dfxtp_1.lib` | the one-cell Liberty written from the extracted replay on table models |

Rows marked `MISS (listed)` in `check.txt` are figures of the fit step. They
stand on the list of unmet figures and do not fail the check (the
specification, section 5.3). Waveforms, tables and run folders are not
committed.
