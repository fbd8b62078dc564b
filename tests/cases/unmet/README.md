# A small list of unmet figures, for lib/unmet/unmet.test

Written for the tests, not made by a run of the kit: a scope of 7 rows, a map
of 4 of them, the test results and the figure rows of one made-up run.

- `scope.tsv`: the specification's columns (id, kind, item, release,
  section); 3 rows no map entry names (corner:tt:100, corner:ss:-40,
  arc:cell_b:CLK->Q).
- `scope-tests.tsv`: the map. table:dev_a:w1 by t-1 (passed) and the figure
  rows of dev_a W 1; fit:dev_a:l1 by t-3 (failed) and the fit rows of dev_a
  L 1; corner:tt:25 by t-2 (passed) and every row at tt 25; figure:gm-ok by
  t-1, t-2 and the gm rows (which pass).
- `forge_build/`: a folder as `make test` leaves $FORGE_BUILD (named so
  that .gitignore's build/ does not hide it): `test-results.tsv` and
  `test-files.tsv` as tests/all.tcl writes them (t.test ran, t-1 and t-2
  passed, t-3 failed), and the run `run/`.
- `forge_build/run/checks/`: two figure files. table-vs-bsim4:id:dev_a:w1:tt:25
  misses (1.7 over a limit of 1) and is not listed: it is named by two scope
  rows (table:dev_a:w1, corner:tt:25) and must stand once on the list.
  fit_id and lambda_c of dev_a L 1 miss and are listed.
- `listed-misses.tsv`: those two fit rows with the values the run measured.
- `finds.tsv`: one find.

The list it makes: not built 3, missed 4 (the figure row, then
table:dev_a:w1, fit:dev_a:l1, corner:tt:25), listed 2, finds 1; figure:gm-ok
is shown and off the list.
- `listed-misses-release1.tsv`: an empty standing list (the header only),
  given with -standing so that the project's own full release-1 list does
  not enter the case.
