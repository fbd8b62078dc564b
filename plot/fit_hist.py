#!/usr/bin/env python3
"""Draws two checks of the analytic fit as histograms, two panels per device
class: the spread of each width's Ispec_sq about the median of its length
(invariant 4.2, limit ispec_sq_spread) and Gm UT/ID of the channel current at
the weak-inversion plateau against 1/n (invariant 4.3, limit weak_gmid_rel).

usage: fit_hist.py WIDTHS.tsv WEAK.tsv OUT.png --corner SECTION --temp C
           --limit ispec_sq_spread=V --limit weak_gmid_rel=V

WIDTHS.tsv is forge::fit::run's fit/fit_widths.tsv (columns model l_um w_um
corner temp_c ispec_sq_a median_a dev vt0_v worst_id_err verdict; one row
per width of a (model, length) fit group of two or more widths; dev =
ispec_sq_a / median_a - 1). WEAK.tsv is its fit/fit_weak.tsv (columns model
l_um w_um corner temp_c n_fit n_plateau gmut_plateau rel vgs_lo vgs_hi ic_hi
verdict; one row per width; rel = n_fit * gmut_plateau - 1). A width whose
sweep has no plateau has n_plateau, gmut_plateau, rel, vgs_lo, vgs_hi and
ic_hi "none" and verdict FAIL: it is counted in its panel, not drawn.

This script only draws: dev and rel are computed in Tcl, the limits are the
specification's, passed by the Tcl caller. The upper panel of each class is
dev with lines at -ispec_sq_spread and +ispec_sq_spread, the lower one rel
with lines at -weak_gmid_rel and +weak_gmid_rel; each panel marks its worst
point (largest |value|) with the device's model, W and L. A missing column, a
value that is neither a number nor (where allowed) "none", a row whose corner
or temperature is not among --corner and --temp, or a missing --limit is an
error naming the file, line and column. Several corners or temperatures: two
panels a device class, corner and temperature.
"""
import argparse
import sys

sys.dont_write_bytecode = True  # no plot/__pycache__ in the source tree
import forgeplot as fp  # noqa: E402

WCOLS = ("model", "l_um", "w_um", "corner", "temp_c", "ispec_sq_a", "median_a", "dev",
         "vt0_v", "worst_id_err", "verdict")
KCOLS = ("model", "l_um", "w_um", "corner", "temp_c", "n_fit", "n_plateau", "gmut_plateau",
         "rel", "vgs_lo", "vgs_hi", "ic_hi", "verdict")
# the columns of a width without a plateau: all "none" together
PLATEAU = ("n_plateau", "gmut_plateau", "rel", "vgs_lo", "vgs_hi", "ic_hi")


def read(path, cols, corners, temps, empty_ok=False):
    """The rows of PATH as dicts of text, each checked for its place and its
    W, L and temperature as numbers; one row a (model, L, W, corner, temp)."""
    fp.need_columns(path, cols)
    head, rows = fp.read_tsv(path, cols, empty_ok)
    out = []
    for n, r in enumerate(rows, start=2):
        d = {c: r[head.index(c)] for c in cols}
        for c in ("l_um", "w_um", "temp_c"):
            fp.cell(path, n, c, d[c])
        fp.check_words(path, n, "verdict", d["verdict"], ("PASS", "FAIL"))
        d["line"] = n
        out.append(d)
    fp.place_at(path, head, rows, corners, temps)
    fp.unique_rows(path, head, rows, ("model", "l_um", "w_um", "corner", "temp_c"))
    return out


def main(argv):
    fp.PROG = "fit_hist.py"
    p = argparse.ArgumentParser(prog="fit_hist.py", description=__doc__.split("\n")[0])
    p.add_argument("widths")
    p.add_argument("weak")
    p.add_argument("png")
    fp.common(p)
    args = p.parse_args(argv[1:])
    corners, temps = fp.corners_temps(args)
    lim = fp.limits(args, ["ispec_sq_spread", "weak_gmid_rel"])
    wpath, kpath = args.widths, args.weak

    # panel 1: dev of every width (a number, in %)
    spread = {}
    # a run whose lengths each have one width has no Ispec_sq spread to draw
    for d in read(wpath, WCOLS, corners, temps, empty_ok=True):
        n = d["line"]
        for c in ("ispec_sq_a", "median_a", "dev", "vt0_v"):
            fp.cell(wpath, n, c, d[c])
        fp.cell(wpath, n, "worst_id_err", d["worst_id_err"], ("none",))
        key = (d["model"], d["corner"], d["temp_c"])
        spread.setdefault(key, []).append(
            (100.0 * fp.cell(wpath, n, "dev", d["dev"]), d["w_um"], d["l_um"]))

    # panel 2: rel of every width with a plateau (in %); those without, counted
    weak, noplat = {}, {}
    for d in read(kpath, KCOLS, corners, temps):
        n = d["line"]
        fp.cell(kpath, n, "n_fit", d["n_fit"])
        vals = {c: fp.cell(kpath, n, c, d[c], ("none",)) for c in PLATEAU}
        key = (d["model"], d["corner"], d["temp_c"])
        nones = [c for c in PLATEAU if vals[c] is None]
        if nones and len(nones) != len(PLATEAU):
            have = [c for c in PLATEAU if vals[c] is not None]
            fp.fail(f"{kpath} line {n} column {nones[0]}: \"none\" beside a number in "
                    f"column {have[0]} (a width without a plateau has {' '.join(PLATEAU)} "
                    f"all \"none\")")
        if nones:
            if d["verdict"] != "FAIL":
                fp.fail(f"{kpath} line {n} column verdict: \"{d['verdict']}\" for a width "
                        f"without a plateau (expected FAIL: a check that cannot run fails)")
            noplat.setdefault(key, []).append((d["w_um"], d["l_um"]))
            weak.setdefault(key, [])
            continue
        weak.setdefault(key, []).append((100.0 * vals["rel"], d["w_um"], d["l_um"]))

    keys = sorted(set(spread) | set(weak))
    several = len({k[1:] for k in keys}) > 1
    subject = []
    for m in sorted({k[0] for k in keys}):
        ws = [q[1] for k in keys if k[0] == m for q in spread.get(k, []) + weak.get(k, [])]
        ls = [q[2] for k in keys if k[0] == m for q in spread.get(k, []) + weak.get(k, [])]
        ws += [q[0] for k in keys if k[0] == m for q in noplat.get(k, [])]
        ls += [q[1] for k in keys if k[0] == m for q in noplat.get(k, [])]
        subject.append(fp.device_text(m, ws, ls))
    st, wt = lim["ispec_sq_spread"][0], lim["weak_gmid_rel"][0]
    title = [f"Analytic charge-based fit: Ispec_sq of each width against the median of its "
             f"length, and Gm UT/ID of the channel current at the weak-inversion plateau "
             f"against 1/n | {fp.place(corners, temps)}",
             "devices: " + "; ".join(subject),
             f"judged: |Ispec_sq / median - 1| <= ispec_sq_spread {st} ({fp.pct(st)}) "
             f"(invariant 4.2, lengths of two or more widths); |n_fit Gm UT/ID - 1| <= "
             f"weak_gmid_rel {wt} ({fp.pct(wt)}) (invariant 4.3; a width without a plateau "
             f"fails and has no bar); worst width per device class marked"]
    fig, axes = fp.figure(2, len(keys), 5.2 * len(keys), 8.4)
    panels = (
        (spread, "ispec_sq_spread", st, lim["ispec_sq_spread"][1],
         "Ispec_sq / median of its length - 1 (%)", "widths", "#4477aa"),
        (weak, "weak_gmid_rel", wt, lim["weak_gmid_rel"][1],
         "n_fit * Gm UT/ID at the plateau - 1 (%)", "widths with a plateau", "#228833"),
    )
    for row, (data, name, text, value, xlabel, what, colour) in enumerate(panels):
        for ax, key in zip(axes[row], keys):
            pts = data.get(key, [])
            where = f", {key[1]} {key[2]} C" if several else ""
            head = f"{fp.short(key[0])}{where}"
            edge = 100.0 * value
            lost = noplat.get(key, []) if row == 1 else []
            vals = [q[0] for q in pts]
            if vals:
                edges = fp.lin_edges(vals, [-edge, edge], 20)
                label = f"{fp.short(key[0])} ({len(vals)} {what})"
                if lost:
                    label += f"; {len(lost)} without a plateau, not drawn"
                fp.side_by_side(ax, edges, [(label, vals, colour)])
            fp.limit_line(ax, -edge, name, text, f"limit {name} {text}: -{fp.pct(text)}", color="r")
            fp.limit_line(ax, edge, name, text, f"limit {name} {text}: +{fp.pct(text)}",
                          color="r", linestyle=":")
            lostnote = f", {len(lost)} without a plateau (no bar)" if row == 1 else ""
            if not vals:
                why = ("no width with a plateau" if row == 1 else
                       "no length of two or more widths: not checked")
                ax.set_title(f"{head}: {why}{lostnote}", fontsize=8)
                ax.set_xlim(-2 * edge, 2 * edge)
                ax.set_xlabel(xlabel)
                ax.set_ylabel("points per bin (count)")
                ax.legend(fontsize=7, loc="upper left")
                continue
            worst = fp.pick_worst(pts, lambda q: q[0], lambda q: (q[0], float(q[2]), float(q[1])))
            out = sum(1 for v in vals if abs(v) > edge)
            wtext = fp.device_text(key[0], [worst[1]], [worst[2]])
            ax.set_title(f"{head}: {out} of {len(vals)} beyond the limit{lostnote};\n"
                         f"worst {worst[0]:+.2f} % at {wtext}", fontsize=8)
            # the worst is marked above its bar (the count of its bin)
            counts = fp.numpy.histogram(vals, bins=edges)[0]
            k = int(fp.numpy.argmax(fp.numpy.histogram([worst[0]], bins=edges)[0]))
            fp.mark_worst(ax, worst[0], int(counts[k]) + 0.1,
                          f"worst {worst[0]:+.2f} %: {wtext}",
                          f"W {fp.um(worst[1])}, L {fp.um(worst[2])}")
            fp.finish_histogram(ax, xlabel, frac=1.0)
    fp.save(fig, args.png, title, [wpath, kpath], lim)


if __name__ == "__main__":
    main(sys.argv)
