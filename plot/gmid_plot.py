#!/usr/bin/env python3
"""Draws gm/ID against the inversion coefficient, one panel per device model.

usage: gmid_plot.py POINTS.tsv MODEL.tsv OUT.png IC_WEAK_MODERATE IC_MODERATE_STRONG

POINTS.tsv and MODEL.tsv are written by forge::gmid::run: the table points
(columns model l_um w_um ic gm_over_id channel ...; "nan" where a value
cannot be formed, not drawn; channel 0 marks a point where drain or source
leakage is more than leak_max of the channel current, drawn hollow) and the fitted curves (model l_um ic fit_gm_over_id). The two
boundaries are passed in by the Tcl program from the specification's limits.
This script only draws. A missing column or a value that is neither a number
nor "nan" is an error.
"""
import math
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path, need):
    with open(path) as f:
        head = f.readline().rstrip("\n").split("\t")
        rows = [line.rstrip("\n").split("\t") for line in f if line.strip()]
    for c in need:
        if c not in head:
            sys.exit(f"gmid_plot.py: {path} has no column {c}")
    return head, rows


def num(path, n, text):
    try:
        return float(text)
    except ValueError:
        sys.exit(f"gmid_plot.py: {path} line {n}: \"{text}\" is not a number")


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__)
    ppath, mpath, out = argv[1], argv[2], argv[3]
    b1, b2 = float(argv[4]), float(argv[5])
    ph, prow = read(ppath, ("model", "l_um", "w_um", "ic", "gm_over_id", "channel"))
    mh, mrow = read(mpath, ("model", "l_um", "ic", "fit_gm_over_id"))
    series = {}
    for n, r in enumerate(prow, start=2):
        ic = num(ppath, n, r[ph.index("ic")])
        g = num(ppath, n, r[ph.index("gm_over_id")])
        if math.isnan(ic) or math.isnan(g) or ic <= 0 or g <= 0:
            continue
        ch = r[ph.index("channel")]
        if ch not in ("0", "1"):
            sys.exit(f"gmid_plot.py: {ppath} line {n}: channel \"{ch}\" is not 0 or 1")
        key = (r[ph.index("model")], r[ph.index("l_um")], r[ph.index("w_um")])
        series.setdefault(key, []).append((ic, g, ch == "1"))
    curves = {}
    for n, r in enumerate(mrow, start=2):
        key = (r[mh.index("model")], r[mh.index("l_um")])
        curves.setdefault(key, []).append((num(mpath, n, r[mh.index("ic")]),
                                           num(mpath, n, r[mh.index("fit_gm_over_id")])))
    models = sorted({k[0] for k in series} | {k[0] for k in curves})
    if not models:
        sys.exit(f"gmid_plot.py: {ppath} holds no point to draw")
    fig, axes = plt.subplots(1, len(models), figsize=(5.2 * len(models), 4.2), squeeze=False)
    cmap = plt.get_cmap("tab10")
    marks = "os^vD<>ph*"
    for ax, m in zip(axes[0], models):
        # one colour a length (table points and fitted curve), one marker a width
        lengths = sorted({k[1] for k in series if k[0] == m} | {k[1] for k in curves if k[0] == m},
                         key=float)
        colour = {l: cmap(i % 10) for i, l in enumerate(lengths)}
        for key in sorted(k for k in series if k[0] == m):
            pts = sorted(series[key])
            widths = sorted({k[2] for k in series if k[0] == m and k[1] == key[1]}, key=float)
            mk = marks[widths.index(key[2]) % 10]
            on = [p for p in pts if p[2]]
            off = [p for p in pts if not p[2]]
            ax.plot([p[0] for p in on], [p[1] for p in on], mk,
                    ms=2.5, color=colour[key[1]], label=f"table L {key[1]} W {key[2]}")
            if off:
                ax.plot([p[0] for p in off], [p[1] for p in off], mk, ms=2.5, mfc="none",
                        mew=0.5, color=colour[key[1]])
        for key in sorted(k for k in curves if k[0] == m):
            pts = sorted(curves[key])
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "-", lw=1.0,
                    color=colour[key[1]], label=f"fit L {key[1]} (eq. 19)")
        for b in (b1, b2):
            ax.axvline(b, color="0.4", ls="--", lw=0.8)
        ax.set_xscale("log")
        ax.set_xlim(1e-6, 1e3)
        ax.set_xlabel("IC = ID / Ispec")
        ax.set_ylabel("gm / ID (1/V)")
        ax.set_title(m.replace("sky130_fd_pr__", ""), fontsize=9)
        y = ax.get_ylim()[1]
        ax.text(math.sqrt(1e-6 * b1), 0.97 * y, "weak", ha="center", va="top", fontsize=8)
        ax.text(math.sqrt(b1 * b2), 0.97 * y, "moderate", ha="center", va="top", fontsize=8)
        ax.text(math.sqrt(b2 * 1e3), 0.97 * y, "strong", ha="center", va="top", fontsize=8)
        ax.legend(fontsize=6, loc="lower left", title="hollow: leakage-dominated", title_fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main(sys.argv)
