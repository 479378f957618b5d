#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_bias_cp_pfd.py  Plots of the bias, pump and PFD benches
# ----------------------------------------------------------------------------
"""usage:
  plot_bias_cp_pfd.py pfd PNG TABLE:LABEL ...   (benches/pfd.sh tables)
  plot_bias_cp_pfd.py ir PNG CSV                (what,x,ir_cp_ua,ir_vco_ua)
  plot_bias_cp_pfd.py cp PNG CSV:LABEL ...      (benches/cp.sh pump tables)
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    rows = []
    with open(path) as f:
        for line in f:
            p = line.split()
            if len(p) != 5:
                raise SystemExit("plot: bad line in %s: %r" % (path, line))
            rows.append([float(x) for x in p])
    if not rows:
        raise SystemExit("plot: empty table %s" % path)
    return rows


def pfd(png, specs):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=90)
    for spec in specs:
        path, label = spec.split(":", 1)
        rows = [r for r in read_table(path) if abs(r[0]) <= 100]
        ph = [r[0] for r in rows]
        a1.plot(ph, [r[1] - r[2] for r in rows], "o-", ms=3, label=label)
        a2.plot(ph, [r[4] for r in rows], "o-", ms=3, label=label)
    a1.plot([-100, 100], [-100, 100], "k:", lw=0.8, label="ideal")
    a1.set_xlabel("phase error, FB late (ps)")
    a1.set_ylabel("UP - DN on-time (ps)")
    a2.set_xlabel("phase error, FB late (ps)")
    a2.set_ylabel("net charge per cycle (fC), trim 15")
    for a in (a1, a2):
        a.grid(True, lw=0.3)
        a.legend(fontsize=7)
    fig.suptitle("benches/pfd.sp (pfd + cp + bias), schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


def ir(png, path):
    data = {"temp": [], "vdd": []}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            data[r["what"]].append((float(r["x"]), float(r["ir_cp_ua"]), float(r["ir_vco_ua"])))
    if not data["temp"] or not data["vdd"]:
        raise SystemExit("plot: %s needs temp and vdd rows" % path)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=90)
    for a, key, xl in ((a1, "temp", "temperature (C), 1.8 V"), (a2, "vdd", "VDD (V), 27 C")):
        d = sorted(data[key])
        a.plot([x[0] for x in d], [x[1] for x in d], "o-", ms=3, label="IR_CP")
        a.plot([x[0] for x in d], [x[2] for x in d], "s-", ms=3, label="IR_VCO")
        a.set_xlabel(xl)
        a.set_ylabel("current (uA)")
        a.grid(True, lw=0.3)
        a.legend(fontsize=7)
    fig.suptitle("benches/bias.sp at tt, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


def cp(png, specs):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.4, 3.2), dpi=90)
    for spec in specs:
        path, label = spec.split(":", 1)
        rows = []
        with open(path, newline="") as f:
            for r in csv.DictReader(line for line in f if not line.startswith("#")):
                rows.append(r)
        if len(rows) < 32 * 3:
            raise SystemExit("plot: %s holds %d rows, not a whole pump table" % (path, len(rows)))
        irs = sorted({float(r["ir_up_a"]) for r in rows})
        for ir_a, ls in ((irs[0], "-"), (irs[-1], "--")):
            for v, mk in (("0.32", "v"), ("0.68", "^")):
                pts = sorted((int(r["code"]), float(r["iup_a"]), float(r["idn_a"])) for r in rows
                             if float(r["ir_up_a"]) == ir_a and abs(float(r["vfrac"]) - float(v)) < 1e-6)
                a1.plot([p[0] for p in pts], [200 * (p[1] - p[2]) / (p[1] + p[2]) for p in pts],
                        mk + ls, ms=2.5, lw=0.8, label="%s, IR %.1f uA, OUT %s VDD" % (label, ir_a * 1e6, v))
        for ir_a, ls in ((irs[0], "-"), (irs[-1], "--")):
            pts = sorted((int(r["code"]), float(r["iup_a"]), float(r["idn_a"]), float(r["ir_up_a"])) for r in rows
                         if float(r["ir_up_a"]) == ir_a and abs(float(r["vfrac"]) - 0.5) < 1e-6)
            a2.plot([p[0] for p in pts], [(p[1] + p[2]) / 2 / (p[3] / 4 * (p[0] + 1)) for p in pts],
                    "o" + ls, ms=2.5, lw=0.8, label="%s, IR %.1f uA" % (label, ir_a * 1e6))
    for y in (5, -5):
        a1.axhline(y, color="k", lw=0.6, ls=":")
    a1.axvspan(-0.5, 7.5, color="0.9", lw=0)
    a1.set_xlabel("trim code (shaded: not used)")
    a1.set_ylabel("up/down mismatch (%)")
    a2.set_xlabel("trim code")
    a2.set_ylabel("Icp / ((IR/4)(code+1)) at Vmid")
    for a in (a1, a2):
        a.grid(True, lw=0.3)
        a.legend(fontsize=5, ncol=1)
    fig.suptitle("benches/cp.sp, IR from a PMOS mirror, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


def main(argv):
    if len(argv) < 4:
        sys.stderr.write(__doc__)
        return 2
    kind, png, rest = argv[1], argv[2], argv[3:]
    if kind == "pfd":
        pfd(png, rest)
    elif kind == "ir":
        ir(png, rest[0])
    elif kind == "cp":
        cp(png, rest)
    else:
        sys.stderr.write(__doc__)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
