#!/usr/bin/env python3
"""Histograms of error / bound columns of a tab-separated report, one panel a
column, one series a device model (bars side by side), logarithmic x, with
the gate (error = bound, x = 1) drawn and labelled with the bound's limits.

usage: histogram.py REPORT.tsv OUT.png --what TEXT --ours TEXT --reference TEXT
           --corner SECTION --temp C --devices COLUMN
           --column COLUMN=QUANTITY:REL:ABS:UNIT [--column ...]
           --limit NAME=VALUE [--limit ...]

Each COLUMN holds |ours - reference| / bound, computed by the Tcl program
(this script only draws), with bound = max(REL x |QUANTITY reference|, ABS)
where REL and ABS name limits given by --limit (the specification's values,
from forge::spec::limit) and UNIT is the unit of ABS. The --devices column
holds "model:wW:lL:corner:temp" (W and L in um); each row's corner and
temperature must be among --corner and --temp. A missing column, a value that
is not a finite number, a negative error or a missing limit is an error.
"""
import argparse
import math
import sys

sys.dont_write_bytecode = True  # no plot/__pycache__ in the source tree
import forgeplot as fp  # noqa: E402


def main(argv):
    fp.PROG = "histogram.py"
    p = argparse.ArgumentParser(prog="histogram.py", description=__doc__.split("\n")[0])
    p.add_argument("tsv")
    p.add_argument("png")
    p.add_argument("--what", required=True, help="what is compared, for the title")
    p.add_argument("--ours", required=True, help="what is judged, e.g. table")
    p.add_argument("--reference", required=True, help="the reference's name, e.g. BSIM4")
    p.add_argument("--devices", required=True, help="the column naming each row's device")
    p.add_argument("--column", action="append", required=True,
                   metavar="COLUMN=QUANTITY:REL:ABS:UNIT")
    fp.common(p)
    args = p.parse_args(argv[1:])
    corners, temps = fp.corners_temps(args)
    cols = []
    for item in args.column:
        col, eq, rest = item.partition("=")
        parts = rest.split(":")
        if not eq or len(parts) != 4 or not all(parts) or not col:
            fp.fail(f"--column \"{item}\" is not COLUMN=QUANTITY:REL:ABS:UNIT")
        cols.append((col, *parts))
    need = sorted({c[2] for c in cols} | {c[3] for c in cols})
    lim = fp.limits(args, need)
    head, rows = fp.read_tsv(args.tsv, [args.devices] + [c[0] for c in cols])
    idev = head.index(args.devices)
    devs = []
    for n, r in enumerate(rows, start=2):
        f = r[idev].split(":")
        if len(f) != 5 or not f[1].startswith("w") or not f[2].startswith("l"):
            fp.fail(f"{args.tsv} line {n}: device \"{r[idev]}\" is not model:wW:lL:corner:temp")
        if f[3] not in corners:
            fp.fail(f"{args.tsv} line {n}: corner \"{f[3]}\" is not among --corner {args.corner}")
        if not any(fp.number(f[4], f"{args.tsv} line {n}: temperature") == float(t) for t in temps):
            fp.fail(f"{args.tsv} line {n}: temperature \"{f[4]}\" is not among --temp {args.temp}")
        devs.append((f[0], f[1][1:], f[2][1:]))
    models = sorted({d[0] for d in devs})
    subject = []
    for m in models:
        ws = [d[1] for d in devs if d[0] == m]
        ls = [d[2] for d in devs if d[0] == m]
        k = len({d for d in devs if d[0] == m})
        subject.append(f"{fp.short(m)} ({k}: W {fp.span(ws)}, L {fp.span(ls)})")
    ndev = len(set(devs))
    bounds = []
    for col, q, rel, ab, unit in cols:
        bounds.append(f"{q} max({rel} {lim[rel][0]} x |{q} {args.reference}|, "
                      f"{ab} {lim[ab][0]} {unit})")
    title = [f"{args.what}: error / bound | {fp.place(corners, temps)}",
             f"{ndev} devices: " + "; ".join(subject),
             "judged: error <= bound, bound " + "; ".join(bounds)]
    fig, axes = fp.figure(1, len(cols), 5.6 * len(cols), 4.4)
    cmap = fp.plt.get_cmap("tab10")
    for ax, (col, q, rel, ab, unit), bound in zip(axes[0], cols, bounds):
        i = head.index(col)
        vals = []
        for n, r in enumerate(rows, start=2):
            v = fp.number(r[i], f"{args.tsv} line {n}: column {col} \"{r[i]}\"")
            if v < 0:
                fp.fail(f"{args.tsv} line {n}: column {col} is negative ({r[i]}); expected |error| / bound")
            vals.append(v)
        edges = fp.log_edges(vals, 1.0)
        series = []
        for k, m in enumerate(models):
            vs = [v for v, d in zip(vals, devs) if d[0] == m]
            series.append((f"{fp.short(m)} ({len(vs)} points)", vs, cmap(k % 10)))
        fp.side_by_side(ax, edges, series, log=True)
        fp.limit_line(ax, 1.0, "bound", "1", f"error = bound: {bound}", color="r")
        w = max(range(len(vals)), key=lambda j: vals[j])
        m, wd, ld = devs[w]
        beyond = sum(1 for v in vals if v > 1.0)
        ax.set_title(f"{q}: {beyond} of {len(vals)} points beyond the bound; worst error/bound "
                     f"{vals[w]:.3g}\nat {fp.short(m)} W {fp.um(wd)} L {fp.um(ld)}", fontsize=8)
        fp.finish_histogram(ax, f"|{q} {args.ours} - {q} {args.reference}| / bound (1, log scale)")
    fp.save(fig, args.png, title, [args.tsv], lim)


if __name__ == "__main__":
    main(sys.argv)
