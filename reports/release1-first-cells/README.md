# The full release-1 set: the first cells at the ten sky130A corner rows

Made by one run, on this workplace's 8-core machine, not by CI:

    bin/forge-inversion characterise -cells etc/first-cells.txt -corners all -out DIR

at commit 2b893bb (DIR a folder under /tmp, whose tables an earlier run of the
same command had made, at commit 87ff024 with changes not yet committed and
the same sweep deck, so the same deck hashes; the
table check's direct runs and the `devparam` runs were found cached, every
fit, gm/ID and corner check was made again). Its verdict: PASS (exit 0);
the 380 fit and corner rows that miss stand in
`etc/listed-misses-release1.tsv`, each with this run's value.

- `release1.md`: the run's report, as `characterise` wrote it: the table
  check as a matrix device x corner row, the fits per class and row, the
  corner checks, every listed miss by device and corner, and its
  histograms (`table-vs-bsim4-SECTION_TEMP.png`, here beside it). The
  fits' histograms it names as `fit/SECTION_TEMP/fit_hist.png` are here as
  `fit_hist-SECTION_TEMP.png`; the run's `fit_errors.png` and `gmid.png` of
  each row are not copied.
- `release1-tables.tsv`, `release1-fits.tsv`: every value of those tables
  (each length's fit: n, n at the plateau, VT0, lambda_ck, worst Id error,
  the failure's reason).
- `checks-table-vs-bsim4.tsv`, `checks-fit.tsv`, `checks-corners.tsv`: the
  run's figure rows (figure, measured, limit, verdict, detail).
- `corners-values.tsv`: the values the corner checks used: each device's
  VT0 and UT at each row (from its fit) and its Id at |Vgs| = |Vds| = 0.9 V,
  Vsb 0 (from its table).
- `summary.txt`, `inputs.tsv`, `paper.txt`: the closing summary, the inputs
  as recorded, the seed paper's example.
