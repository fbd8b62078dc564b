#!/usr/bin/env python3
"""Draws gm/ID against the inversion coefficient, one panel per device model,
with the region boundaries weak | moderate | strong drawn and labelled.

usage: gmid_plot.py POINTS.tsv MODEL.tsv OUT.png --corner SECTION --temp C
           --limit ic_weak_moderate=V --limit ic_moderate_strong=V

POINTS.tsv and MODEL.tsv are written by forge::gmid::run: the table points
(columns model l_um w_um corner temp_c ic gm_over_id channel ...; "nan" where
a value cannot be formed, not drawn; channel 0 marks a point where drain or
source leakage is more than leak_max of the channel current, drawn hollow)
and the fitted curves (model l_um corner temp_c ic fit_gm_over_id). The two
boundaries are the specification's limits, passed by the Tcl caller. This
script only draws. A missing column, a value that is neither a number nor
"nan", or a row whose corner or temperature is not among --corner and --temp
is an error. Several corners or temperatures: one panel a model, corner and
temperature.
"""
import argparse
import math
import sys

sys.dont_write_bytecode = True  # no plot/__pycache__ in the source tree
import forgeplot as fp  # noqa: E402


def num(path, n, text):
    try:
        return float(text)
    except ValueError:
        fp.fail(f"{path} line {n}: \"{text}\" is not a number")


def main(argv):
    fp.PROG = "gmid_plot.py"
    p = argparse.ArgumentParser(prog="gmid_plot.py", description=__doc__.split("\n")[0])
    p.add_argument("points")
    p.add_argument("model")
    p.add_argument("png")
    fp.common(p)
    args = p.parse_args(argv[1:])
    corners, temps = fp.corners_temps(args)
    lim = fp.limits(args, ["ic_weak_moderate", "ic_moderate_strong"])
    b1, b2 = lim["ic_weak_moderate"][1], lim["ic_moderate_strong"][1]
    ppath, mpath = args.points, args.model
    ph, prow = fp.read_tsv(ppath, ("model", "l_um", "w_um", "corner", "temp_c", "ic", "gm_over_id",
                                   "channel"))
    mh, mrow = fp.read_tsv(mpath, ("model", "l_um", "corner", "temp_c", "ic", "fit_gm_over_id"))
    fp.check_place(ppath, ph, prow, corners, temps)
    fp.check_place(mpath, mh, mrow, corners, temps)
    series = {}
    for n, r in enumerate(prow, start=2):
        ic = num(ppath, n, r[ph.index("ic")])
        g = num(ppath, n, r[ph.index("gm_over_id")])
        if math.isnan(ic) or math.isnan(g) or ic <= 0 or g <= 0:
            continue
        ch = r[ph.index("channel")]
        if ch not in ("0", "1"):
            fp.fail(f"{ppath} line {n}: channel \"{ch}\" is not 0 or 1")
        key = (r[ph.index("model")], r[ph.index("corner")], r[ph.index("temp_c")],
               r[ph.index("l_um")], r[ph.index("w_um")])
        series.setdefault(key, []).append((ic, g, ch == "1"))
    curves = {}
    for n, r in enumerate(mrow, start=2):
        key = (r[mh.index("model")], r[mh.index("corner")], r[mh.index("temp_c")],
               r[mh.index("l_um")])
        curves.setdefault(key, []).append((num(mpath, n, r[mh.index("ic")]),
                                           num(mpath, n, r[mh.index("fit_gm_over_id")])))
    panels = sorted({k[:3] for k in series} | {k[:3] for k in curves})
    if not panels:
        fp.fail(f"{ppath} holds no point to draw")
    several = len({k[1:] for k in panels}) > 1
    allic = [q[0] for v in series.values() for q in v] + [q[0] for v in curves.values() for q in v]
    xlo = 10.0 ** math.floor(math.log10(min(min(allic), b1 / 10)))
    xhi = 10.0 ** math.ceil(math.log10(max(max(allic), b2 * 10)))
    subject = []
    for m in sorted({k[0] for k in panels}):
        ks = [k for k in series if k[0] == m]
        subject.append(fp.device_text(m, [k[4] for k in ks], [k[3] for k in ks])
                       if ks else fp.short(m))
    t1, t2 = lim["ic_weak_moderate"][0], lim["ic_moderate_strong"][0]
    title = [f"gm/ID against IC = ID / Ispec (Vsb 0, |Vds| = supply): device tables and "
             f"the charge-based fit (eq. 19) | {fp.place(corners, temps)}",
             "devices: " + "; ".join(subject),
             f"boundaries: weak | moderate at ic_weak_moderate {t1}, moderate | strong at "
             f"ic_moderate_strong {t2}; hollow marks: leakage-dominated points"]
    fig, axes = fp.figure(1, len(panels), 5.6 * len(panels), 6.6)
    cmap = fp.plt.get_cmap("tab10")
    marks = "os^vD<>ph*"
    for ax, pk in zip(axes[0], panels):
        # one colour a length (table points and fitted curve), one marker a width
        lengths = sorted({k[3] for k in series if k[:3] == pk} | {k[3] for k in curves if k[:3] == pk},
                         key=float)
        colour = {l: cmap(i % 10) for i, l in enumerate(lengths)}
        for key in sorted((k for k in series if k[:3] == pk), key=lambda k: (float(k[3]), float(k[4]))):
            pts = sorted(series[key])
            widths = sorted({k[4] for k in series if k[:4] == key[:4]}, key=float)
            mk = marks[widths.index(key[4]) % 10]
            name = f"table L {fp.um(key[3])} W {fp.um(key[4])}"
            on = [q for q in pts if q[2]]
            off = [q for q in pts if not q[2]]
            ax.plot([q[0] for q in on], [q[1] for q in on], mk, ms=2.5, color=colour[key[3]],
                    label=name, gid=f"series:{name}")
            if off:
                ax.plot([q[0] for q in off], [q[1] for q in off], mk, ms=2.5, mfc="none",
                        mew=0.5, color=colour[key[3]], gid=f"series:{name}, leakage-dominated")
        for key in sorted((k for k in curves if k[:3] == pk), key=lambda k: float(k[3])):
            pts = sorted(curves[key])
            name = f"fit L {fp.um(key[3])} (eq. 19)"
            ax.plot([q[0] for q in pts], [q[1] for q in pts], "-", lw=1.0,
                    color=colour[key[3]], label=name, gid=f"series:{name}")
        fp.limit_line(ax, b1, "ic_weak_moderate", t1, f"ic_weak_moderate {t1}: weak | moderate",
                      color="0.3")
        fp.limit_line(ax, b2, "ic_moderate_strong", t2, f"ic_moderate_strong {t2}: moderate | strong",
                      color="0.3", linestyle=":")
        ax.set_xscale("log")
        ax.set_xlim(xlo, xhi)
        ax.set_xlabel("IC = ID / Ispec (1)")
        ax.set_ylabel("gm / ID (1/V)")
        where = f", {pk[1]} {pk[2]} C" if several else ""
        ax.set_title(f"{fp.short(pk[0])}{where}", fontsize=9)
        y = ax.get_ylim()[1]
        for x, word in ((math.sqrt(xlo * b1), "weak"), (math.sqrt(b1 * b2), "moderate"),
                        (math.sqrt(b2 * xhi), "strong")):
            ax.text(x, 0.97 * y, word, ha="center", va="top", fontsize=8)
        ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2)
    fp.save(fig, args.png, title, [ppath, mpath], lim)


if __name__ == "__main__":
    main(sys.argv)
