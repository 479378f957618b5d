#!/usr/bin/env python3
"""Plot a VCO tuning table (benches/vco.sh's tuning.csv) as frequency against
control voltage, one line per band, into a small PNG.

usage: python3 tools/plot_vco_tuning.py CSV PNG [TITLE]

CSV rows: band,vctrl,freq_hz (a header line of those names). The figure is
the schematic's, from the run that wrote the CSV; TITLE should name it.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) < 3:
        sys.stderr.write(__doc__)
        return 2
    rows = {}
    with open(argv[1], newline="") as f:
        for r in csv.DictReader(f):
            rows.setdefault(int(r["band"]), []).append((float(r["vctrl"]), float(r["freq_hz"])))
    if not rows:
        sys.stderr.write("plot_vco_tuning: no rows in %s\n" % argv[1])
        return 1
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=80)
    cmap = plt.get_cmap("viridis")
    nb = max(rows) + 1
    for b in sorted(rows):
        pts = sorted(rows[b])
        ax.plot([v for v, _ in pts], [f / 1e6 for _, f in pts], "-o", ms=2.0, lw=0.9,
                color=cmap(b / max(nb - 1, 1)))
    for y in (400, 800):
        ax.axhline(y, color="0.5", lw=0.6, ls="--")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (MHz)")
    ax.set_title(argv[3] if len(argv) > 3 else argv[1], fontsize=8)
    ax.text(0.02, 0.97, "band 0 (top) .. band %d (bottom)" % (nb - 1), transform=ax.transAxes,
            fontsize=7, va="top")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
