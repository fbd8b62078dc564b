#!/usr/bin/env python3
"""Draws gm/ID against the inversion coefficient, one panel per device model:
the channel (source-terminal) current from the top of the sweep down to its
lowest swept point, its weak-inversion plateau, the drain-terminal points
where leakage dominates, and the fitted curve, with the region boundaries
weak | moderate | strong drawn and labelled.

usage: gmid_plot.py POINTS.tsv MODEL.tsv OUT.png --corner SECTION --temp C
           --limit ic_weak_moderate=V --limit ic_moderate_strong=V

POINTS.tsv and MODEL.tsv are written by forge::gmid::run. POINTS.tsv: one
row a swept point, columns model l_um w_um corner temp_c vgs_v id_a ich_a
gm_s gmch_s ic ic_ch gm_over_id gm_over_ich fit_gm_over_id region channel
plateau, where ic = id_a / Ispec and gm_over_id = gm_s / id_a (the drain
terminal), ic_ch = ich_a / Ispec and gm_over_ich = gmch_s / ich_a (the
channel, source terminal), channel 1 where the point is channel-dominated
(0: drain or source leakage is more than leak_max of the channel current),
plateau 1 on the points of the weak-inversion plateau (specification,
section 4.3). MODEL.tsv: the fitted curves (model l_um corner temp_c ic
fit_gm_over_id). The two boundaries are the specification's limits, passed
by the Tcl caller.

Per device (model, L, W): the channel curve (ic_ch, gm_over_ich) as a line
with a marker on every swept point, in sweep order (vgs_v); its plateau
points ringed; the drain-terminal points (ic, gm_over_id) drawn hollow where
channel is 0 and not drawn where channel is 1 (there they equal the
channel's). A value that could not be formed is "nan" (or "none"): that point
is not drawn and is counted in the panel's title, as is a value that is not
positive (no place on the log axis). This script only draws. A missing column
(the file of the old column set without gmch_s, ic_ch and plateau too), a
value that is neither a number nor "nan" or "none", a channel or plateau
other than 0 or 1, or a row whose corner or temperature is not among
--corner and --temp is an error naming the file, line and column. Several
corners or temperatures: one panel a model, corner and temperature.
"""
import argparse
import math
import sys

sys.dont_write_bytecode = True  # no plot/__pycache__ in the source tree
import forgeplot as fp  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

PCOLS = ("model", "l_um", "w_um", "corner", "temp_c", "vgs_v", "id_a", "ich_a", "gm_s", "gmch_s",
         "ic", "ic_ch", "gm_over_id", "gm_over_ich", "fit_gm_over_id", "region", "channel",
         "plateau")
# the columns read as numbers ("nan" or "none": a value that could not be formed)
PNUM = ("vgs_v", "id_a", "ich_a", "gm_s", "gmch_s", "ic", "ic_ch", "gm_over_id", "gm_over_ich",
        "fit_gm_over_id")
MCOLS = ("model", "l_um", "corner", "temp_c", "ic", "fit_gm_over_id")
NOVALUE = ("nan", "none")


def drawable(x, y):
    """Both values formed and positive (x on a log axis, gm/ID above 0)."""
    return x is not None and y is not None and x > 0 and y > 0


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
    fp.need_columns(ppath, PCOLS)
    fp.need_columns(mpath, MCOLS)
    ph, prow = fp.read_tsv(ppath, PCOLS)
    mh, mrow = fp.read_tsv(mpath, MCOLS)
    fp.place_at(ppath, ph, prow, corners, temps)
    fp.place_at(mpath, mh, mrow, corners, temps)
    fp.unique_rows(ppath, ph, prow, ("model", "l_um", "w_um", "corner", "temp_c", "vgs_v"))

    # per device (model, corner, temp, L, W): its swept points
    devices = {}
    for n, r in enumerate(prow, start=2):
        d = {c: r[ph.index(c)] for c in PCOLS}
        for c in ("l_um", "w_um"):
            fp.cell(ppath, n, c, d[c])
        v = {c: fp.cell(ppath, n, c, d[c], NOVALUE) for c in PNUM}
        if v["vgs_v"] is None:
            fp.fail(f"{ppath} line {n} column vgs_v: \"{d['vgs_v']}\" is not a finite number "
                    f"(every swept point has its Vgs)")
        ch = fp.check_words(ppath, n, "channel", d["channel"], ("0", "1")) == "1"
        pl = fp.check_words(ppath, n, "plateau", d["plateau"], ("0", "1")) == "1"
        key = (d["model"], d["corner"], d["temp_c"], d["l_um"], d["w_um"])
        devices.setdefault(key, []).append((v["vgs_v"], v["ic_ch"], v["gm_over_ich"],
                                            v["ic"], v["gm_over_id"], ch, pl, n))
    curves = {}
    for n, r in enumerate(mrow, start=2):
        d = {c: r[mh.index(c)] for c in MCOLS}
        fp.cell(mpath, n, "l_um", d["l_um"])
        key = (d["model"], d["corner"], d["temp_c"], d["l_um"])
        curves.setdefault(key, []).append((fp.cell(mpath, n, "ic", d["ic"]),
                                           fp.cell(mpath, n, "fit_gm_over_id", d["fit_gm_over_id"])))
    for key, pts in curves.items():
        bad = [q for q in pts if q[0] <= 0]
        if bad:
            fp.fail(f"{mpath}: the curve of {' '.join(key)} has IC {bad[0][0]:g} (expected above 0, "
                    f"the axis is logarithmic)")

    # what is drawn of each device, in sweep order (vgs)
    chan, plat, drain, lost = {}, {}, {}, {}
    for key, pts in devices.items():
        pts.sort(key=lambda q: q[0])
        chan[key] = [(q[1], q[2]) for q in pts if drawable(q[1], q[2])]
        plat[key] = [(q[1], q[2]) for q in pts if q[6] and drawable(q[1], q[2])]
        drain[key] = [(q[3], q[4]) for q in pts if not q[5] and drawable(q[3], q[4])]
        lost[key] = (sum(1 for q in pts if not drawable(q[1], q[2])),
                     sum(1 for q in pts if not q[5] and not drawable(q[3], q[4])),
                     sum(1 for q in pts if q[6] and not drawable(q[1], q[2])))

    panels = sorted({k[:3] for k in devices} | {k[:3] for k in curves})
    several = len({k[1:] for k in panels}) > 1
    allic = ([q[0] for v in chan.values() for q in v] + [q[0] for v in drain.values() for q in v]
             + [q[0] for v in curves.values() for q in v])
    if not allic:
        fp.fail(f"{ppath} holds no point to draw")
    xlo = 10.0 ** math.floor(math.log10(min(min(allic), b1 / 10)))
    xhi = 10.0 ** math.ceil(math.log10(max(max(allic), b2 * 10)))
    subject = []
    for m in sorted({k[0] for k in panels}):
        ks = [k for k in devices if k[0] == m]
        subject.append(fp.device_text(m, [k[4] for k in ks], [k[3] for k in ks])
                       if ks else fp.short(m))
    t1, t2 = lim["ic_weak_moderate"][0], lim["ic_moderate_strong"][0]
    title = [f"gm/ID against IC = I / Ispec (Vsb 0, |Vds| = supply): the channel current "
             f"(source terminal) down to the lowest swept point, its weak-inversion plateau "
             f"(invariant 4.3), and the charge-based fit (eq. 19) | {fp.place(corners, temps)}",
             "devices: " + "; ".join(subject),
             f"boundaries: weak | moderate at ic_weak_moderate {t1}, moderate | strong at "
             f"ic_moderate_strong {t2}",
             "lines with marks: the channel's gm/I of each device; rings: its plateau points; "
             "hollow marks: the drain terminal where leakage dominates (where the channel "
             "dominates, the drain terminal's points equal the channel's and are not drawn)"]
    fig, axes = fp.figure(1, len(panels), 5.6 * len(panels), 7.4)
    cmap = fp.plt.get_cmap("tab10")
    marks = "os^vD<>ph*"
    for ax, pk in zip(axes[0], panels):
        # one colour a length (channel curve, drain points and fitted curve), one marker a width
        devs = sorted((k for k in devices if k[:3] == pk), key=lambda k: (float(k[3]), float(k[4])))
        lengths = sorted({k[3] for k in devs} | {k[3] for k in curves if k[:3] == pk}, key=float)
        colour = {l: cmap(i % 10) for i, l in enumerate(lengths)}
        for key in devs:
            widths = sorted({k[4] for k in devs if k[3] == key[3]}, key=float)
            mk = marks[widths.index(key[4]) % 10]
            dev = f"L {fp.um(key[3])} W {fp.um(key[4])}"
            pts = chan[key]
            ax.plot([q[0] for q in pts], [q[1] for q in pts], "-" + mk, ms=2.5, lw=0.8,
                    color=colour[key[3]], label=f"channel {dev}", gid=f"series:channel {dev}")
            if plat[key]:
                ax.plot([q[0] for q in plat[key]], [q[1] for q in plat[key]], "o", ms=7,
                        mfc="none", mec="k", mew=0.7, label="_plateau",
                        gid=f"series:plateau {dev}")
            if drain[key]:
                ax.plot([q[0] for q in drain[key]], [q[1] for q in drain[key]], mk, ms=3.5,
                        mfc="none", mew=0.6, color=colour[key[3]], label="_drain",
                        gid=f"series:drain terminal {dev}, leakage-dominated")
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
        ax.set_xlabel("IC = ID / Ispec (drain), Ich / Ispec (channel) (1)")
        ax.set_ylabel("gm / ID, gm_ch / Ich (1/V)")
        where = f", {pk[1]} {pk[2]} C" if several else ""
        withp = [k for k in devs if plat[k]]
        nop = [fp.device_text(k[0], [k[4]], [k[3]]) for k in devs if not plat[k]]
        low = [q[0] for k in devs for q in chan[k]]
        lines = [f"{fp.short(pk[0])}{where}: plateau on {len(withp)} of {len(devs)} devices "
                 f"({sum(len(plat[k]) for k in devs)} points)"
                 + (f"; lowest IC_ch {min(low):.3g}" if low else "; no channel point drawn")]
        if nop:
            lines.append("no plateau: " + "; ".join(nop))
        lc, ld, lp = (sum(lost[k][i] for k in devs) for i in range(3))
        if lc or ld:
            lines.append(f"not drawn (no value or not positive): {lc} channel, {ld} drain-terminal "
                         f"point(s)" + (f", {lp} of them on the plateau" if lp else ""))
        ax.set_title(";\n".join(lines), fontsize=8)
        y = ax.get_ylim()[1]
        for x, word in ((math.sqrt(xlo * b1), "weak"), (math.sqrt(b1 * b2), "moderate"),
                        (math.sqrt(b2 * xhi), "strong")):
            ax.text(x, 0.97 * y, word, ha="center", va="top", fontsize=8)
        handles, labels = ax.get_legend_handles_labels()
        keep = [(h, t) for h, t in zip(handles, labels) if not t.startswith("_")]
        if any(plat[k] for k in devs):
            keep.append((Line2D([], [], ls="none", marker="o", ms=7, mfc="none", mec="k", mew=0.7),
                         "weak-inversion plateau (channel)"))
        if any(drain[k] for k in devs):
            keep.append((Line2D([], [], ls="none", marker="o", ms=3.5, mfc="none", mew=0.6,
                                color="0.3"), "drain terminal: leakage-dominated"))
        ax.legend([h for h, _ in keep], [t for _, t in keep], fontsize=6, loc="upper center",
                  bbox_to_anchor=(0.5, -0.14), ncol=2)
    fp.save(fig, args.png, title, [ppath, mpath], lim)


if __name__ == "__main__":
    main(sys.argv)
