Inputs of tests/plots.test: small files in the formats the Tcl program writes
for the plot scripts (plot/*.py), with made-up values, all different, at
corner ff, -40 C. They test the drawing and the PNG metadata only; no figure
of the project comes from them.

- table_check.tsv: forge::table::check_tables' report (plot/histogram.py)
- fit_errors.tsv: forge::fit::run's per-point Id errors (plot/fit_errors.py)
- gmid.tsv, gmid_model.tsv: forge::gmid::run's points and curves (plot/gmid_plot.py),
  with the channel columns gmch_s, ic_ch and the plateau flag
- gmid_old.tsv: the points in the column set before gmch_s, ic_ch and plateau
  (plot/gmid_plot.py must refuse it)
- fit_widths.tsv, fit_weak.tsv: forge::fit::run's per-width Ispec_sq spread and
  weak-inversion plateau check (plot/fit_hist.py); the worst width of each
  device class is the first row of that class; one width has no plateau
- replay_compare.tsv: forge::replay::write_compare_tsv, extracted netlist (plot/replay_compare.py)
- kit_compare.tsv: forge::replay::write_kit_tsv (plot/replay_kit_errors.py)
- table.tbl: a 4 x 3 x 2 device table of a made-up model (plot/table_plot.py)
