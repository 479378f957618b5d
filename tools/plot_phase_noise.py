#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py  Output phase noise by source from pn.csv
# ----------------------------------------------------------------------------
# usage: python3 tools/plot_phase_noise.py PNG TITLE PN_CSV
# PN_CSV: build/bin/jitter total's pn.csv (benches/jitter.sh), dBc/Hz.
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path, newline="") as f:
        rows = [r for r in csv.reader(line for line in f if not line.startswith("#"))]
    if len(rows) < 3 or rows[0][0] != "freq_hz" or "total" not in rows[0]:
        raise SystemExit("plot_phase_noise: %s is not a pn.csv" % path)
    head, body = rows[0], rows[1:]
    try:
        cols = {h: [float(r[i]) for r in body] for i, h in enumerate(head)}
    except (ValueError, IndexError):
        raise SystemExit("plot_phase_noise: a garbled row in %s" % path)
    return head, cols


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: plot_phase_noise.py PNG TITLE PN_CSV\n")
        return 2
    png, title, path = argv[1:]
    head, cols = read(path)
    f = cols["freq_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for h in head[1:]:
        if h in ("total", "vco_free_running"):
            continue
        ax.semilogx(f, cols[h], lw=1.0, label=h)
    ax.semilogx(f, cols["vco_free_running"], "k--", lw=1.0, label="VCO free-running")
    ax.semilogx(f, cols["total"], "k-", lw=1.8, label="total at the output")
    ax.set_xlabel("offset from 800 MHz, Hz")
    ax.set_ylabel("L(f), dBc/Hz")
    ax.set_ylim(-170, max(-40, max(cols["total"]) + 10))
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, loc="lower left", ncol=2)
    fig.tight_layout()
    fig.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
