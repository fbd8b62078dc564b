#!/usr/bin/env python3
"""Histograms of the relative error of replayed timing against the kit's
Liberty tables (the specification, sections 5.4 and 5.6), one panel a netlist
kind (plain, extracted) and models (bsim4: transistor level, tables: table
models), delay and transition as side-by-side bars, the limit on the median
|error| of the panel's netlist kind drawn at -limit and +limit and the
median itself at -median and +median.

usage: replay_kit_errors.py TSV PNG --cell CELL --corner SECTION --temp C
           --liberty NAME --limit kit_median_plain=V --limit kit_median_extracted=V
           --median NETLIST:MODELS=V [--median ...]

Reads the TSV written by forge::replay::write_kit_tsv (columns netlist,
models, cell, arc, edge, quantity, slew_ps, load_fF, ours_ps, kit_ps, rel).
Only draws: every number comes from the TSV or the command line (the limits
are the specification's and the medians the gate's figures, passed by the Tcl
caller). A row of another cell, a panel without its median, a median without
its panel, a value that is not a finite number or a missing limit is an
error.
"""
import argparse
import sys

sys.dont_write_bytecode = True  # no plot/__pycache__ in the source tree
import forgeplot as fp  # noqa: E402

MODELS = {"bsim4": "transistor level (BSIM4)", "tables": "table models"}


def main(argv):
    fp.PROG = "replay_kit_errors.py"
    p = argparse.ArgumentParser(prog="replay_kit_errors.py", description=__doc__.split("\n")[0])
    p.add_argument("tsv")
    p.add_argument("png")
    p.add_argument("--cell", required=True)
    p.add_argument("--liberty", required=True, help="the kit Liberty file compared against")
    p.add_argument("--median", action="append", default=[], metavar="NETLIST:MODELS=V")
    fp.common(p)
    args = p.parse_args(argv[1:])
    corners, temps = fp.corners_temps(args)
    lim = fp.limits(args, ["kit_median_plain", "kit_median_extracted"])
    medians = {}
    for item in args.median:
        key, eq, text = item.partition("=")
        nl, colon, models = key.partition(":")
        if not eq or not colon or not nl or not models:
            fp.fail(f"--median \"{item}\" is not NETLIST:MODELS=VALUE")
        if (nl, models) in medians:
            fp.fail(f"--median {key} is given twice")
        medians[(nl, models)] = (text, fp.number(text, f"--median {key} value \"{text}\""))
    head, rows = fp.read_tsv(args.tsv, ("netlist", "models", "cell", "arc", "quantity", "rel"))
    ix = {c: head.index(c) for c in ("netlist", "models", "cell", "arc", "quantity", "rel")}
    groups = {}
    arcs = set()
    for n, r in enumerate(rows, start=2):
        if r[ix["cell"]] != args.cell:
            fp.fail(f"{args.tsv} line {n}: cell \"{r[ix['cell']]}\" is not --cell {args.cell}")
        nl = r[ix["netlist"]]
        if f"kit_median_{nl}" not in lim:
            fp.fail(f"{args.tsv} line {n}: netlist \"{nl}\" is not plain or extracted")
        arcs.add(r[ix["arc"]])
        v = fp.number(r[ix["rel"]], f"{args.tsv} line {n}: rel \"{r[ix['rel']]}\"")
        groups.setdefault((nl, r[ix["models"]]), {}).setdefault(r[ix["quantity"]], []).append(100 * v)
    for key in groups:
        if key not in medians:
            fp.fail(f"no --median {key[0]}:{key[1]} for the panel of {key[0]} netlist, {key[1]} models")
    for key in medians:
        if key not in groups:
            fp.fail(f"--median {key[0]}:{key[1]}: {args.tsv} holds no row of it")
    order = {"plain": 0, "extracted": 1}
    keys = sorted(groups, key=lambda k: (order.get(k[0], 2), k[1]))
    nls = sorted({k[0] for k in keys}, key=lambda x: order.get(x, 2))
    mods = sorted({k[1] for k in keys})
    title = [f"Replayed timing vs the kit's Liberty tables ({args.liberty}): {args.cell} "
             f"{', '.join(sorted(arcs))} | {fp.place(corners, temps)}",
             "judged: median |(ours - kit) / kit| over delay and transition, rise and fall, "
             + ", ".join(f"<= kit_median_{nl} {lim['kit_median_' + nl][0]} "
                         f"({fp.pct(lim['kit_median_' + nl][0])}) on {nl} netlists" for nl in nls)]
    fig, axes = fp.figure(len(nls), len(mods), 6.4 * len(mods), 4.6 * len(nls))
    cmap = fp.plt.get_cmap("tab10")
    for i, nl in enumerate(nls):
        for j, models in enumerate(mods):
            ax = axes[i][j]
            if (nl, models) not in groups:
                ax.set_visible(False)
                continue
            data = groups[(nl, models)]
            name = f"kit_median_{nl}"
            text, value = lim[name]
            mtext, mval = medians[(nl, models)]
            every = [v for vs in data.values() for v in vs]
            keep = [-100 * value, 100 * value, -100 * mval, 100 * mval]
            edges = fp.lin_edges(every, keep, 24)
            fp.side_by_side(ax, edges, [(f"{q} ({len(data[q])} points)", data[q], cmap(k % 10))
                                        for k, q in enumerate(sorted(data))])
            fp.limit_line(ax, -100 * value, name, text, f"limit {name} {text}: -{fp.pct(text)}",
                          color="r")
            fp.limit_line(ax, 100 * value, name, text, f"limit {name} {text}: +{fp.pct(text)}",
                          color="r", linestyle=":")
            fp.limit_line(ax, -100 * mval, "median", mtext,
                          f"median |error| {mtext}: -{100 * mval:.1f} %", color="0.35",
                          linestyle="-.")
            fp.limit_line(ax, 100 * mval, "median", mtext,
                          f"median |error| {mtext}: +{100 * mval:.1f} %", color="0.35",
                          linestyle=(0, (1, 3)))
            ax.set_title(f"{nl} netlist, {MODELS.get(models, models)}: median |error| "
                         f"{100 * mval:.1f} %, limit {name} {text} ({fp.pct(text)})", fontsize=8)
            fp.finish_histogram(ax, "(ours - kit) / kit (%)", 0.7, 6.5, framealpha=1)
    fp.save(fig, args.png, title, [args.tsv], lim)


if __name__ == "__main__":
    main(sys.argv)
