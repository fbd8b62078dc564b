#!/usr/bin/env python3
"""Draws the analytic fit's Id errors as one histogram per device class.

usage: fit_errors.py ERRORS.tsv OUT.png TITLE

ERRORS.tsv is written by forge::fit::run (columns model l_um w_um corner
temp_c vgs_v ic id_a model_a rel_err; one row per table point inside the IC
window of the check). This script only draws: the errors are computed in Tcl.
A missing column or a value that is not a number is an error.
"""
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    path, out, title = argv[1], argv[2], argv[3]
    with open(path) as f:
        head = f.readline().rstrip("\n").split("\t")
        rows = [line.rstrip("\n").split("\t") for line in f if line.strip()]
    for c in ("model", "rel_err"):
        if c not in head:
            sys.exit(f"fit_errors.py: {path} has no column {c}")
    im, ie = head.index("model"), head.index("rel_err")
    by = {}
    for n, r in enumerate(rows, start=2):
        try:
            by.setdefault(r[im], []).append(100.0 * float(r[ie]))
        except (ValueError, IndexError):
            sys.exit(f"fit_errors.py: {path} line {n}: rel_err is not a number")
    if not by:
        sys.exit(f"fit_errors.py: {path} holds no rows")
    models = sorted(by)
    fig, axes = plt.subplots(1, len(models), figsize=(4.6 * len(models), 3.6), squeeze=False)
    for ax, m in zip(axes[0], models):
        vals = by[m]
        ax.hist(vals, bins=30, color="#4477aa")
        ax.set_xlabel("model / table - 1 (%)")
        ax.set_ylabel("points")
        worst = max(vals, key=abs)
        ax.set_title(f"{m.replace('sky130_fd_pr__', '')}\nn={len(vals)} worst {worst:+.1f}%", fontsize=9)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main(sys.argv)
