#!/usr/bin/env python3
"""Histogram of replayed vs transistor-level CLK-to-Q errors (the
specification, sections 5.2 and 5.6): each item's error divided by its bound
max(unseen_rel * |transistor level|, unseen_abs_s), so the gate is the line
at 1.

Reads the TSV written by forge::replay::write_compare_tsv (columns name,
quantity, a_ps, b_ps, error_ps, bound_ps, ratio, pass). Only draws.

usage: replay_compare.py TSV PNG
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: replay_compare.py TSV PNG")
    tsv, png = argv[1], argv[2]
    data = {}
    with open(tsv, newline="") as f:
        for row in csv.DictReader(f, delimiter="\t"):
            data.setdefault(row["quantity"], []).append(float(row["ratio"]))
    if not data:
        sys.exit(f"{tsv}: no rows")
    top = max(1.2, max(max(v) for v in data.values()) * 1.05)
    bins = [i * top / 20 for i in range(21)]
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for quantity in sorted(data):
        ax.hist(data[quantity], bins=bins, alpha=0.6, label=f"{quantity} ({len(data[quantity])})")
    ax.axvline(1.0, color="k", linestyle="--", linewidth=1)
    worst = max(max(v) for v in data.values())
    ax.set_title(f"replayed vs transistor level: worst error/bound {worst:.2f}", fontsize=9)
    ax.set_xlabel("|replayed - transistor level| / bound")
    ax.set_ylabel("count")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


if __name__ == "__main__":
    main(sys.argv)
