#!/usr/bin/env python3
"""Small PNG plots of the bias, pump and PFD benches (schematic figures).

usage:
  python3 tools/plot_bias_cp_pfd.py pfd PNG TABLE:LABEL [TABLE:LABEL ...]
      TABLE: a pfd_table.txt written by benches/pfd.sh (ph_ps up_on_ps
      dn_on_ps overlap_ps q_fC per line); plots (UP - DN) on-time and the
      pump's net charge per cycle against phase error, near zero.
  python3 tools/plot_bias_cp_pfd.py ir PNG CSV
      CSV rows: what,x,ir_cp_ua,ir_vco_ua with what = temp or vdd (x in C or
      V); plots IR_CP and IR_VCO against temperature and supply.
  python3 tools/plot_bias_cp_pfd.py cp PNG LOG:LABEL [LOG:LABEL ...]
      LOG: a run.log of benches/cp.sp; plots the up/down mismatch against
      the trim code at VL, Vmid and VH.
Each title names the benches and corners; the figures are the schematic's.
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
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    for spec in specs:
        path, label = spec.split(":", 1)
        up, dn = {}, {}
        with open(path) as f:
            for line in f:
                p = line.split()
                if p and p[0] in ("DCUP", "DCDN"):
                    (up if p[0] == "DCUP" else dn)[(int(p[2]), p[4])] = float(p[6])
        if len(up) != 96 or len(dn) != 96:
            raise SystemExit("plot: %s holds %d up and %d down points, not 96" % (path, len(up), len(dn)))
        for v, mk in (("0.32", "v"), ("0.5", "o"), ("0.68", "^")):
            codes = list(range(32))
            mm = [200 * (up[(c, v)] - dn[(c, v)]) / (up[(c, v)] + dn[(c, v)]) for c in codes]
            ax.plot(codes, mm, mk + "-", ms=2.5, lw=0.8, label="%s, OUT %s VDD" % (label, v))
    ax.axhline(5, color="k", lw=0.6, ls=":")
    ax.axhline(-5, color="k", lw=0.6, ls=":")
    ax.set_xlabel("trim code")
    ax.set_ylabel("up/down mismatch (%)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.suptitle("benches/cp.sp, schematic", fontsize=9)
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
