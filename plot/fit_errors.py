#!/usr/bin/env python3
"""Draws the analytic fit's Id errors as one histogram per device class, with
the limit fit_id_rel drawn at -limit and +limit.

usage: fit_errors.py ERRORS.tsv OUT.png --corner SECTION --temp C
           --limit fit_id_rel=V --limit fit_ic_lo=V --limit fit_ic_hi=V

ERRORS.tsv is written by forge::fit::run (columns model l_um w_um corner
temp_c vgs_v ic id_a model_a rel_err; one row per table point inside the IC
window fit_ic_lo..fit_ic_hi of the check). This script only draws: the errors
are computed in Tcl; the limits are the specification's, passed by the Tcl
caller. A missing column, a value that is not a number, a row whose corner or
temperature is not among --corner and --temp, or whose IC is outside the
window is an error. Several corners or temperatures: one panel a device
class, corner and temperature.
"""
import argparse
import sys

sys.dont_write_bytecode = True  # no plot/__pycache__ in the source tree
import forgeplot as fp  # noqa: E402


def main(argv):
    fp.PROG = "fit_errors.py"
    p = argparse.ArgumentParser(prog="fit_errors.py", description=__doc__.split("\n")[0])
    p.add_argument("tsv")
    p.add_argument("png")
    fp.common(p)
    args = p.parse_args(argv[1:])
    corners, temps = fp.corners_temps(args)
    lim = fp.limits(args, ["fit_id_rel", "fit_ic_lo", "fit_ic_hi"])
    cols = ("model", "l_um", "w_um", "corner", "temp_c", "ic", "rel_err")
    head, rows = fp.read_tsv(args.tsv, cols)
    fp.check_place(args.tsv, head, rows, corners, temps)
    ix = {c: head.index(c) for c in cols}
    lo, hi = lim["fit_ic_lo"][1], lim["fit_ic_hi"][1]
    by = {}
    for n, r in enumerate(rows, start=2):
        err = fp.number(r[ix["rel_err"]], f"{args.tsv} line {n}: rel_err \"{r[ix['rel_err']]}\"")
        ic = fp.number(r[ix["ic"]], f"{args.tsv} line {n}: ic \"{r[ix['ic']]}\"")
        if not lo <= ic <= hi:
            fp.fail(f"{args.tsv} line {n}: IC {r[ix['ic']]} is outside the window "
                    f"fit_ic_lo {lim['fit_ic_lo'][0]} .. fit_ic_hi {lim['fit_ic_hi'][0]}")
        key = (r[ix["model"]], r[ix["corner"]], r[ix["temp_c"]])
        by.setdefault(key, []).append((100.0 * err, r[ix["w_um"]], r[ix["l_um"]], r[ix["ic"]]))
    keys = sorted(by)
    several = len({(k[1], k[2]) for k in keys}) > 1
    limtext = lim["fit_id_rel"][0]
    edge = 100.0 * lim["fit_id_rel"][1]
    subject = []
    for m in sorted({k[0] for k in keys}):
        pts = [q for k in keys if k[0] == m for q in by[k]]
        subject.append(fp.device_text(m, [q[1] for q in pts], [q[2] for q in pts]))
    title = [f"Analytic charge-based fit vs device tables: Id error for IC fit_ic_lo "
             f"{lim['fit_ic_lo'][0]} .. fit_ic_hi {lim['fit_ic_hi'][0]} | {fp.place(corners, temps)}",
             "devices: " + "; ".join(subject),
             f"judged: |Id model / Id table - 1| <= fit_id_rel {limtext} ({fp.pct(limtext)}), "
             f"worst point per device class"]
    fig, axes = fp.figure(1, len(keys), 5.2 * len(keys), 4.4)
    for ax, key in zip(axes[0], keys):
        pts = by[key]
        vals = [q[0] for q in pts]
        edges = fp.lin_edges(vals, [-edge, edge], 30)
        fp.side_by_side(ax, edges, [(f"{fp.short(key[0])} ({len(vals)} points)", vals, "#4477aa")])
        fp.limit_line(ax, -edge, "fit_id_rel", limtext,
                      f"limit fit_id_rel {limtext}: -{fp.pct(limtext)}", color="r")
        fp.limit_line(ax, edge, "fit_id_rel", limtext,
                      f"limit fit_id_rel {limtext}: +{fp.pct(limtext)}", color="r", linestyle=":")
        worst = max(pts, key=lambda q: abs(q[0]))
        where = f", {key[1]} {key[2]} C" if several else ""
        out = sum(1 for v in vals if abs(v) > edge)
        ax.set_title(f"{fp.short(key[0])}{where}: {out} of {len(vals)} points beyond the limit; "
                     f"worst {worst[0]:+.1f} %\nat W {fp.um(worst[1])} L {fp.um(worst[2])}, "
                     f"IC {float(worst[3]):.3g}", fontsize=8)
        fp.finish_histogram(ax, "Id model / Id table - 1 (%)")
    fp.save(fig, args.png, title, [args.tsv], lim)


if __name__ == "__main__":
    main(sys.argv)
