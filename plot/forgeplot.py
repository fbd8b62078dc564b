"""Shared parts of forge-inversion's plot scripts (plot/*.py): the options
every plot takes, side-by-side histogram bars, limit lines, and the PNG text
metadata that says what was drawn. Python only draws: every number comes
from the TSV the Tcl program wrote or from the command line (the limits are
the specification's, passed by the Tcl caller from forge::spec::limit).

Options common to the plots:
  --corner SECTION[,SECTION...]  model-library section(s) of the data
  --temp C[,C...]                temperature(s) in C
  --limit NAME=VALUE             a limit of the specification, repeated

The PNG carries three tEXt chunks (ASCII):
  Title        the figure's title on one line (parts joined by " | ")
  Source       the file(s) drawn
  Description  one fact a line, fields separated by tabs:
    limit   NAME  VALUE                       a limit the plot is judged by
    axes    I  title   TEXT                   (I counts panels from 1)
    axes    I  xlabel  TEXT
    axes    I  ylabel  TEXT
    axes    I  xscale  linear|log
    axes    I  line    NAME  VALUE  X  INLEGEND  LABEL
                 a vertical line at data x = X drawn for limit NAME = VALUE;
                 INLEGEND 1 if LABEL is in the panel's legend
    axes    I  bars    SERIES  N  L1:R1,L2:R2,...  C1,C2,...
                 the bars of one series: N points binned, each bar's left
                 and right edge in data units and its count
    axes    I  series  SERIES  KIND  N           points or curve of N points
Everything in the Description is read back from the drawn artists, not from
what the script meant to draw.
"""
import math
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402,F401  (scripts use forgeplot.plt)
import matplotlib.ticker  # noqa: E402
import numpy  # noqa: E402

PROG = "plot"


def fail(msg):
    sys.exit(f"{PROG}: {msg}")


def common(parser):
    """Adds --corner, --temp, --limit to an argparse parser."""
    parser.add_argument("--corner", required=True,
                        help="model-library section(s), comma-separated")
    parser.add_argument("--temp", required=True, help="temperature(s) in C, comma-separated")
    parser.add_argument("--limit", action="append", default=[], metavar="NAME=VALUE",
                        help="a limit of the specification (forge::spec::limit NAME)")


def corners_temps(args):
    """--corner and --temp as lists; a temperature that is not a number is an error."""
    corners = [c for c in args.corner.split(",") if c]
    temps = [t for t in args.temp.split(",") if t]
    if not corners:
        fail(f"--corner \"{args.corner}\" names no section")
    if not temps:
        fail(f"--temp \"{args.temp}\" names no temperature")
    for t in temps:
        number(t, f"--temp value \"{t}\"")
    return corners, temps


def number(text, what):
    try:
        v = float(text)
    except ValueError:
        fail(f"{what} is not a number")
    if not math.isfinite(v):
        fail(f"{what} is not a finite number")
    return v


def limits(args, need):
    """--limit NAME=VALUE items as {name: (text, value)}; every name of NEED
    must be given, and no other."""
    out = {}
    for item in args.limit:
        name, eq, text = item.partition("=")
        if not eq or not name or not text:
            fail(f"--limit \"{item}\" is not NAME=VALUE")
        if name in out:
            fail(f"--limit {name} is given twice")
        out[name] = (text, number(text, f"--limit {name} value \"{text}\""))
    missing = [n for n in need if n not in out]
    if missing:
        fail(f"missing --limit {', '.join(missing)} (expected {' '.join(need)})")
    extra = [n for n in out if n not in need]
    if extra:
        fail(f"--limit {', '.join(extra)} is not a limit of this plot (expected {' '.join(need)})")
    return out


def place(corners, temps):
    """'corner tt, 25 C' (several: 'corners tt, ss; 25 C, 100 C')."""
    c = ("corner " if len(corners) == 1 else "corners ") + ", ".join(corners)
    return f"{c}, {', '.join(t + ' C' for t in temps)}"


def read_tsv(path, need, empty_ok=False):
    """(header, rows) of a TSV; a missing column or a short row is an error,
    and so is a file without rows unless empty_ok."""
    try:
        with open(path) as f:
            head = f.readline().rstrip("\n").split("\t")
            rows = [line.rstrip("\n").split("\t") for line in f if line.strip()]
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    for c in need:
        if c not in head:
            fail(f"{path} has no column {c} (expected {' '.join(need)})")
    for n, r in enumerate(rows, start=2):
        if len(r) != len(head):
            fail(f"{path} line {n}: {len(r)} fields, expected {len(head)}")
    if not rows and not empty_ok:
        fail(f"{path} holds no rows")
    return head, rows


def check_place(path, head, rows, corners, temps, ccol="corner", tcol="temp_c"):
    """Every row's corner and temperature must be among those passed."""
    ic, it = head.index(ccol), head.index(tcol)
    for n, r in enumerate(rows, start=2):
        if r[ic] not in corners:
            fail(f"{path} line {n}: corner \"{r[ic]}\" is not among --corner {','.join(corners)}")
        if not any(float(r[it]) == float(t) for t in temps):
            fail(f"{path} line {n}: temperature \"{r[it]}\" is not among --temp {','.join(temps)}")


def short(model):
    return model.replace("sky130_fd_pr__", "")


def um(v):
    """A W or L in um as written in the TSV ('0.42' -> '0.42 um')."""
    return f"{v} um"


def span(values):
    """'0.42 um' or '0.42..1.00 um' of W or L strings."""
    vs = sorted(set(values), key=float)
    return um(vs[0]) if len(vs) == 1 else f"{vs[0]}..{vs[-1]} um"


def pct(text):
    """'0.10' -> '10 %' (a relative limit in percent, for labels)."""
    return f"{100 * float(text):g} %"


def limit_line(ax, x, name, text, label, **style):
    """A vertical line at X drawn for limit NAME (value TEXT), in the legend as LABEL."""
    kw = dict(color="k", linestyle="--", linewidth=1.0)
    kw.update(style)
    return ax.axvline(x, label=label, gid=f"limit:{name}={text}", **kw)


def log_edges(values, upto, per_decade=2):
    """Bin edges, logarithmic, from the decade below the smallest positive
    value to the decade above max(values, UPTO); zeros go into the first bin."""
    pos = [v for v in values if v > 0]
    lo = math.floor(math.log10(min(pos))) if pos else math.floor(math.log10(upto)) - 3
    hi = math.ceil(math.log10(max(max(values), upto) * 1.0001))
    if hi <= lo:
        hi = lo + 1
    n = (hi - lo) * per_decade
    return [10.0 ** (lo + k / per_decade) for k in range(n + 1)]


def lin_edges(values, keep, nbins):
    """NBINS+1 equal bins over the values and the x positions KEEP."""
    lo = min(min(values), min(keep))
    hi = max(max(values), max(keep))
    pad = 0.05 * max(hi - lo, 1e-9)
    lo, hi = lo - pad, hi + pad
    return [lo + k * (hi - lo) / nbins for k in range(nbins + 1)]


def side_by_side(ax, edges, series, log=False):
    """Histogram bars of several series that do not hide each other: each bin
    is split into one slot a series (in log space on a log axis), 90% of the
    bin used. SERIES: list of (label, values, colour). Zeros on a log axis are
    counted in the first bin (the label says so); a value outside the edges
    is an error (every point is drawn)."""
    ns = len(series)
    lo_e, hi_e = edges[0], edges[-1]
    for k, (label, vals, colour) in enumerate(series):
        vs = list(vals)
        if log:
            zeros = sum(1 for v in vs if v == 0)
            vs = [lo_e if v == 0 else v for v in vs]
            if zeros:
                label = f"{label}; {zeros} exact zeros in the first bin"
        out = [v for v in vs if not (lo_e <= v <= hi_e)]
        if out:
            fail(f"series {label}: {len(out)} values outside the bins {lo_e:g}..{hi_e:g}")
        counts, _ = numpy.histogram(vs, bins=edges)
        if int(counts.sum()) != len(vs):
            fail(f"series {label}: {int(counts.sum())} of {len(vs)} values binned")
        lefts, widths = [], []
        for a, b in zip(edges[:-1], edges[1:]):
            if log:
                la, lb = math.log10(a), math.log10(b)
                s = 0.9 * (lb - la) / ns
                l0 = 10.0 ** (la + 0.05 * (lb - la) + k * s)
                r0 = 10.0 ** (la + 0.05 * (lb - la) + (k + 1) * s)
            else:
                s = 0.9 * (b - a) / ns
                l0 = a + 0.05 * (b - a) + k * s
                r0 = l0 + s
            lefts.append(l0)
            widths.append(r0 - l0)
        ax.bar(lefts, counts, width=widths, align="edge", color=colour, label=label,
               gid=f"series:{len(vs)}")
    if log:
        ax.set_xscale("log")
    ax.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))


def headroom(ax, frac=0.45):
    """Room above the tallest bar for the legend."""
    lo, hi = ax.get_ylim()
    ax.set_ylim(lo, hi * (1 + frac))


def finish_histogram(ax, xlabel, frac=0.45, fontsize=7, **legend):
    """The x label given, counts on y, room above the bars, the legend upper left."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel("points per bin (count)")
    headroom(ax, frac)
    ax.legend(fontsize=fontsize, loc="upper left", **legend)


def device_text(model, ws, ls):
    """"nfet_01v8 (W 0.42..0.65 um, L 0.15 um)": a model and the spans of its W and L."""
    return f"{short(model)} (W {span(ws)}, L {span(ls)})"


def describe(fig, limits_used):
    """The Description lines of FIG, read back from its artists."""
    out = [f"limit\t{n}\t{t}" for n, (t, _) in sorted(limits_used.items())]
    for i, ax in enumerate(fig.axes, start=1):
        if not ax.get_visible() or not ax.has_data():
            continue
        legend = ax.get_legend()
        texts = {t.get_text() for t in legend.get_texts()} if legend else set()
        out.append(f"axes\t{i}\ttitle\t{flat(ax.get_title())}")
        out.append(f"axes\t{i}\txlabel\t{flat(ax.get_xlabel())}")
        out.append(f"axes\t{i}\tylabel\t{flat(ax.get_ylabel())}")
        out.append(f"axes\t{i}\txscale\t{ax.get_xscale()}")
        for ln in ax.lines:
            gid = ln.get_gid() or ""
            if gid.startswith("limit:"):
                name, _, text = gid[6:].partition("=")
                x = ln.get_xdata()[0]
                inl = 1 if ln.get_label() in texts else 0
                out.append(f"axes\t{i}\tline\t{name}\t{text}\t{x:.12g}\t{inl}\t{flat(ln.get_label())}")
            elif gid.startswith("series:"):
                kind = "curve" if ln.get_linestyle() not in ("None", "none", "") else "points"
                out.append(f"axes\t{i}\tseries\t{flat(gid[7:])}\t{kind}\t{len(ln.get_xdata())}")
        for c in ax.containers:
            geo = ",".join(f"{p.get_x():.12g}:{p.get_x() + p.get_width():.12g}" for p in c.patches)
            counts = ",".join(f"{p.get_height():g}" for p in c.patches)
            n = (c.patches[0].get_gid() or "series:?").split(":", 1)[1] if c.patches else "0"
            out.append(f"axes\t{i}\tbars\t{flat(c.get_label())}\t{n}\t{geo}\t{counts}")
    return "\n".join(out)


def flat(text):
    return " ".join(str(text).replace("\t", " ").split("\n")).strip()


def figure(nrows, ncols, width, height):
    """A figure of panels (constrained layout: room for the title and legends)."""
    return plt.subplots(nrows, ncols, figsize=(width, height), squeeze=False,
                        layout="constrained")


def save(fig, out, title, sources, limits_used):
    """Sets the figure title (lines of TITLE), writes OUT with the metadata."""
    for part in title:
        if not part.isascii():
            fail(f"title part \"{part}\" is not ASCII")
    width = int(fig.get_figwidth() * 16)
    fig.suptitle("\n".join(textwrap.fill(part, width) for part in title), fontsize=9)
    meta = {"Title": " | ".join(title), "Source": " ".join(sources),
            "Description": describe(fig, limits_used)}
    if not meta["Description"].isascii():
        fail("the description of the drawn figure is not ASCII")
    fig.savefig(out, dpi=110, metadata=meta)


def need_columns(path, need):
    """Fails, naming the file, line 1 and the column, if the header of PATH
    lacks a column of NEED (read_tsv then reads the rows)."""
    try:
        with open(path) as f:
            head = f.readline().rstrip("\n").split("\t")
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    for c in need:
        if c not in head:
            fail(f"{path} line 1: no column {c} (expected {' '.join(need)})")


def cell(path, n, col, text, words=()):
    """The number in column COL of line N of PATH; one of WORDS (such as
    "none" or "nan", the file's word for a value that could not be formed)
    gives None. Anything else is an error naming the file, line and column."""
    if text in words:
        return None
    try:
        v = float(text)
    except ValueError:
        v = None
    if v is None or not math.isfinite(v):
        want = "a finite number" + "".join(f" nor \"{w}\"" for w in words)
        fail(f"{path} line {n} column {col}: \"{text}\" is {'neither ' if words else 'not '}{want}")
    return v


def place_at(path, head, rows, corners, temps, ccol="corner", tcol="temp_c"):
    """check_place naming the column: every row's corner and temperature
    (a number) must be among those passed."""
    ic, it = head.index(ccol), head.index(tcol)
    for n, r in enumerate(rows, start=2):
        if r[ic] not in corners:
            fail(f"{path} line {n} column {ccol}: \"{r[ic]}\" is not among --corner {','.join(corners)}")
        t = cell(path, n, tcol, r[it])
        if not any(t == float(x) for x in temps):
            fail(f"{path} line {n} column {tcol}: \"{r[it]}\" is not among --temp {','.join(temps)}")


def check_words(path, n, col, text, words):
    """Column COL of line N must hold one of WORDS."""
    if text not in words:
        fail(f"{path} line {n} column {col}: \"{text}\" is not {' or '.join(words)}")
    return text


def unique_rows(path, head, rows, key):
    """Each value of the columns KEY appears on one line only."""
    ix = [head.index(c) for c in key]
    seen = {}
    for n, r in enumerate(rows, start=2):
        k = tuple(r[i] for i in ix)
        if k in seen:
            fail(f"{path} line {n}: {' '.join(key)} \"{' '.join(k)}\" again (first on line {seen[k]})")
        seen[k] = n


def pick_worst(items, value, order):
    """The item of largest |value(item)|; items of equal |value| are told
    apart by order(item) (the largest wins), never by their row order."""
    return max(items, key=lambda q: (abs(value(q)), order(q)))


def mark_worst(ax, x, y, text, note):
    """A marker at (X, Y), the worst point of a panel, in the legend as TEXT
    (the series TEXT of one point in the Description), and NOTE written
    beside it. Draw it before the legend is made."""
    ax.plot([x], [y], "v", color="k", ms=5, label=text, gid=f"series:{flat(text)}")
    lo, hi = ax.get_xlim()
    right = (x - lo) > 0.5 * (hi - lo)
    ax.annotate(note, (x, y), xytext=(-4 if right else 4, 8), textcoords="offset points",
                ha="right" if right else "left", va="bottom", fontsize=6,
                arrowprops=dict(arrowstyle="-", color="k", lw=0.5))
