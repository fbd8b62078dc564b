#!/usr/bin/env python3
"""Draws histograms of error columns of a tab-separated report.

usage: histogram.py REPORT.tsv OUT.png TITLE COLUMN [COLUMN ...]

Each COLUMN holds an error already computed by the Tcl program (this script
only draws). A missing column or a value that is not a number is an error.
"""
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(argv):
    if len(argv) < 5:
        sys.exit(__doc__)
    path, out, title, cols = argv[1], argv[2], argv[3], argv[4:]
    with open(path) as f:
        head = f.readline().rstrip("\n").split("\t")
        rows = [line.rstrip("\n").split("\t") for line in f if line.strip()]
    for c in cols:
        if c not in head:
            sys.exit(f"histogram.py: {path} has no column {c}")
    fig, axes = plt.subplots(1, len(cols), figsize=(4.5 * len(cols), 3.6), squeeze=False)
    for ax, c in zip(axes[0], cols):
        i = head.index(c)
        vals = []
        for n, r in enumerate(rows, start=2):
            try:
                vals.append(float(r[i]))
            except (ValueError, IndexError):
                sys.exit(f"histogram.py: {path} line {n}: column {c} is not a number")
        ax.hist(vals, bins=30, color="#4477aa")
        ax.set_xlabel(c)
        ax.set_ylabel("points")
        ax.set_title(f"{c} (n={len(vals)})", fontsize=9)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main(sys.argv)
