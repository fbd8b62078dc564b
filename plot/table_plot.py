#!/usr/bin/env python3
"""Reads a forge-inversion device table (format "forge-inversion device table 2",
defined in lib/table/table.tcl) and draws Id against Vgs at each stored Vds for
Vsb = 0, and the gate charge against Vgs.

usage: table_plot.py TABLE.tbl OUT.png   (the PNG carries the metadata of forgeplot.py)
       table_plot.py TABLE.tbl --value COLUMN VGS VDS VSB   (prints one stored value)

The reader is read_table(); it checks the header line, the axes, the row
lengths, the row count, the closing "end" line and that every row sits on its
grid point.
"""
import sys


def read_table(path):
    with open(path) as f:
        lines = f.read().split("\n")
    if lines[0] != "# forge-inversion device table 2":
        raise ValueError(f"{path}: line 1 is not '# forge-inversion device table 2'")
    meta, axes, columns, rows = {}, {}, None, []
    state = "head"
    for n, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if state == "head":
            if line.startswith("axis "):
                f = line.split()
                vals = [float(v) for v in f[3:]]
                if len(vals) != int(f[2]):
                    raise ValueError(f"{path} line {n}: axis {f[1]} holds {len(vals)} values, expected {f[2]}")
                axes[f[1]] = vals
            elif line.startswith("columns "):
                columns = line.split()[1:]
            elif line == "data":
                state = "data"
            else:
                k, _, v = line.partition(" ")
                meta[k] = v
        elif state == "rest":
            if line == "end":
                state = "end"
        elif state == "data":
            if line.startswith("junction "):
                state = "rest"
                continue
            f = line.split()
            if len(f) != len(columns):
                raise ValueError(f"{path} line {n}: {len(f)} fields, expected {len(columns)}")
            rows.append([float(v) for v in f])
    if state != "end":
        raise ValueError(f"{path}: ends before its 'end' line (cut short?)")
    nv, nd, ns = (len(axes[a]) for a in ("vgs", "vds", "vsb"))
    if len(rows) != nv * nd * ns:
        raise ValueError(f"{path}: {len(rows)} rows, expected {nv * nd * ns}")
    k = 0
    for a in axes["vgs"]:
        for b in axes["vds"]:
            for c in axes["vsb"]:
                r = rows[k]
                if abs(r[0] - a) > 1e-9 or abs(r[1] - b) > 1e-9 or abs(r[2] - c) > 1e-9:
                    raise ValueError(f"{path}: row {k + 1} is not at ({a} {b} {c})")
                k += 1
    return meta, axes, columns, rows


def value(table, column, vgs, vds, vsb):
    meta, axes, columns, rows = table
    i = min(range(len(axes["vgs"])), key=lambda j: abs(axes["vgs"][j] - vgs))
    j = min(range(len(axes["vds"])), key=lambda j: abs(axes["vds"][j] - vds))
    k = min(range(len(axes["vsb"])), key=lambda j: abs(axes["vsb"][j] - vsb))
    nd, ns = len(axes["vds"]), len(axes["vsb"])
    return rows[(i * nd + j) * ns + k][columns.index(column)]


def main(argv):
    if len(argv) == 7 and argv[2] == "--value":
        t = read_table(argv[1])
        print(repr(value(t, argv[3], float(argv[4]), float(argv[5]), float(argv[6]))))
        return
    if len(argv) != 3:
        sys.exit(__doc__)
    sys.dont_write_bytecode = True  # no plot/__pycache__ in the source tree
    import forgeplot as fp
    fp.PROG = "table_plot.py"
    try:
        meta, axes, columns, rows = read_table(argv[1])
    except (OSError, ValueError, KeyError) as e:
        fp.fail(str(e))
    for k in ("model", "w_um", "l_um", "corner", "temp_c"):
        if k not in meta:
            fp.fail(f"{argv[1]}: the header has no \"{k}\" line")
    ns = len(axes["vsb"])
    k0 = min(range(ns), key=lambda j: abs(axes["vsb"][j]))
    fig, (row,) = fp.figure(1, 2, 11, 4.4)
    a1, a2 = row
    nd = len(axes["vds"])
    for j, vds in enumerate(axes["vds"]):
        if j % 3 and j != nd - 1:
            continue
        vg, idv, qg = [], [], []
        for i, vgs in enumerate(axes["vgs"]):
            r = rows[(i * nd + j) * ns + k0]
            vg.append(vgs)
            idv.append(abs(r[columns.index("id")]))
            qg.append(r[columns.index("qg")])
        a1.semilogy(vg, [max(v, 1e-16) for v in idv], label=f"Vds {vds:g} V",
                    gid=f"series:|Id| at Vds {vds:g} V")
        if abs(vds) == max(abs(v) for v in axes["vds"]):
            a2.plot(vg, qg, label=f"Vds {vds:g} V", gid=f"series:Qg at Vds {vds:g} V")
    a1.set_xlabel("Vgs (V)")
    a1.set_ylabel("|Id| (A, floor 1e-16)")
    a1.set_title(f"|Id| against Vgs at Vsb {axes['vsb'][k0]:g} V", fontsize=8)
    a1.legend(fontsize=6)
    a2.set_xlabel("Vgs (V)")
    a2.set_ylabel("Qg (C)")
    a2.set_title(f"gate charge against Vgs at Vsb {axes['vsb'][k0]:g} V", fontsize=8)
    a2.legend(fontsize=6)
    title = [f"Device table {meta['model']} W {fp.um(meta['w_um'])} L {fp.um(meta['l_um'])} | "
             f"corner {meta['corner']}, {meta['temp_c']} C",
             "not judged: the table's stored values (no limit applies; the table check is "
             "table-vs-bsim4.png)"]
    fp.save(fig, argv[2], title, [argv[1]], {})


if __name__ == "__main__":
    main(sys.argv)
