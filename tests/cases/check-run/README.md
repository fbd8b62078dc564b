# A main-job run's figures, for the tests of `check` (lib/flow/expected.test)

- `checks/*.tsv`: the figure files of `bin/forge-inversion run -out DIR`
  (dfxtp_1, section tt, 25 C: the embedded default), run with the code of
  the issue-7 fit (format-2 tables, forge::devparam's lambda_c) and
  `FORGE_JOBS=6`; copied unchanged (the run writes the Liberty file named in
  liberty.tsv relative to the run folder).
- `inputs.tsv`: the inputs of that run, as `run` wrote them to
  `DIR/inputs.tsv`.
- `listed-misses.tsv`: the list of misses by figure row for that run: its 28
  failing fit rows, each with the value the run measured (the same rows and
  values as `etc/listed-misses.tsv` when this copy was made).

The tests copy this folder to their temporary folder and change the copy.
When a step's figure rows change (a new row, another name, another count of
values in a detail), this copy is made again from a fresh run of the main job.
