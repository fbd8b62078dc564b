#!/usr/bin/env python3
"""Histogram of replayed (table models) vs transistor-level (BSIM4) timing
errors of one cell on one netlist kind (the specification, sections 5.2 and
5.6): each item's error divided by its bound
max(unseen_rel * |transistor level|, unseen_abs_s), so the gate is the line
at 1. Delay and transition are side-by-side bars on a logarithmic x.

usage: replay_compare.py TSV PNG --cell CELL --netlist plain|extracted
           --corner SECTION --temp C
           --limit unseen_rel=V --limit unseen_abs_s=V

Reads the TSV written by forge::replay::write_compare_tsv (columns name,
quantity, a_ps, b_ps, error_ps, bound_ps, ratio, pass; a name is "CELL ARC
NETLIST EDGE QUANTITY slew=.. load=.."). Only draws: the ratios are the Tcl
program's, the limits the specification's, passed by the Tcl caller. A name
of another cell or netlist kind, a ratio that is not a finite number or a
missing limit is an error.
"""
import argparse
import sys

sys.dont_write_bytecode = True  # no plot/__pycache__ in the source tree
import forgeplot as fp  # noqa: E402


def main(argv):
    fp.PROG = "replay_compare.py"
    p = argparse.ArgumentParser(prog="replay_compare.py", description=__doc__.split("\n")[0])
    p.add_argument("tsv")
    p.add_argument("png")
    p.add_argument("--cell", required=True)
    p.add_argument("--netlist", required=True, choices=["plain", "extracted"])
    fp.common(p)
    args = p.parse_args(argv[1:])
    corners, temps = fp.corners_temps(args)
    lim = fp.limits(args, ["unseen_rel", "unseen_abs_s"])
    head, rows = fp.read_tsv(args.tsv, ("name", "quantity", "ratio"))
    data = {}
    arcs = set()
    worst = None
    for n, r in enumerate(rows, start=2):
        name, q = r[head.index("name")], r[head.index("quantity")]
        f = name.split()
        if len(f) < 3 or f[0] != args.cell or f[2] != args.netlist:
            fp.fail(f"{args.tsv} line {n}: item \"{name}\" is not of cell {args.cell}, "
                    f"{args.netlist} netlist")
        arcs.add(f[1])
        v = fp.number(r[head.index("ratio")], f"{args.tsv} line {n}: ratio")
        if v < 0:
            fp.fail(f"{args.tsv} line {n}: ratio {v} is negative; expected |error| / bound")
        data.setdefault(q, []).append(v)
        if worst is None or v > worst[0]:
            worst = (v, name)
    rel, ab = lim["unseen_rel"][0], lim["unseen_abs_s"][0]
    bound = (f"max(unseen_rel {rel} x |transistor level|, unseen_abs_s {ab} s = "
             f"{1e12 * lim['unseen_abs_s'][1]:g} ps)")
    title = [f"Replayed on table models vs transistor level (BSIM4): {args.cell} "
             f"{', '.join(sorted(arcs))}, {args.netlist} netlist | {fp.place(corners, temps)}",
             f"judged: |table models - transistor level| <= bound {bound}, worst point"]
    fig, axes = fp.figure(1, 1, 7.4, 4.8)
    ax = axes[0][0]
    every = [v for vs in data.values() for v in vs]
    edges = fp.log_edges(every, 1.0, per_decade=4)
    cmap = fp.plt.get_cmap("tab10")
    fp.side_by_side(ax, edges, [(f"{q} ({len(data[q])} points)", data[q], cmap(k % 10))
                                for k, q in enumerate(sorted(data))], log=True)
    fp.limit_line(ax, 1.0, "bound", "1", f"error = bound: {bound}", color="r")
    beyond = sum(1 for v in every if v > 1.0)
    ax.set_title(f"{beyond} of {len(every)} points beyond the bound; worst error/bound "
                 f"{worst[0]:.3g}:\n{worst[1]}", fontsize=7)
    fp.finish_histogram(ax, "|table models - transistor level| / bound (1, log scale)")
    fp.save(fig, args.png, title, [args.tsv], lim)


if __name__ == "__main__":
    main(sys.argv)
