#!/usr/bin/env python3
"""Histograms of the relative error of replayed CLK-to-Q figures against the
kit's Liberty tables (the specification, sections 5.4 and 5.6).

Reads the TSV written by forge::replay::write_kit_tsv (columns netlist,
models, cell, arc, edge, quantity, slew_ps, load_fF, ours_ps, kit_ps, rel) and
draws one panel per netlist kind and models: the relative errors of delay and
transition, with the median |rel| and the limit given on the command line
marked. Only draws: every number comes from the TSV.

usage: replay_kit_errors.py TSV PNG [KIND=LIMIT ...]
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: replay_kit_errors.py TSV PNG [KIND=LIMIT ...]")
    tsv, png = argv[1], argv[2]
    limits = {}
    for item in argv[3:]:
        kind, _, value = item.partition("=")
        limits[kind] = float(value)
    groups = {}
    with open(tsv, newline="") as f:
        for row in csv.DictReader(f, delimiter="\t"):
            key = (row["netlist"], row["models"])
            groups.setdefault(key, {}).setdefault(row["quantity"], []).append(float(row["rel"]))
    if not groups:
        sys.exit(f"{tsv}: no rows")
    keys = sorted(groups)
    fig, axes = plt.subplots(1, len(keys), figsize=(5 * len(keys), 3.6), squeeze=False)
    for ax, key in zip(axes[0], keys):
        data = groups[key]
        every = [abs(v) for vs in data.values() for v in vs]
        every.sort()
        n = len(every)
        median = every[n // 2] if n % 2 else 0.5 * (every[n // 2 - 1] + every[n // 2])
        lo = min(min(vs) for vs in data.values())
        hi = max(max(vs) for vs in data.values())
        span = max(hi - lo, 1e-3)
        bins = [lo - 0.05 * span + i * 1.1 * span / 16 for i in range(17)]
        for quantity in sorted(data):
            ax.hist([100 * v for v in data[quantity]], bins=[100 * b for b in bins],
                    alpha=0.6, label=f"{quantity} ({len(data[quantity])})")
        limit = limits.get(key[0])
        if limit is not None:
            for s in (-1, 1):
                ax.axvline(100 * s * limit, color="k", linestyle="--", linewidth=1)
        ax.set_title(f"{key[0]} netlist, {key[1]}: median |err| {100 * median:.1f}%"
                     + (f" (limit {100 * limit:.0f}%)" if limit is not None else ""),
                     fontsize=9)
        ax.set_xlabel("(ours - kit) / kit  [%]")
        ax.set_ylabel("count")
        ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


if __name__ == "__main__":
    main(sys.argv)
