#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_vco_tuning.py  VCO tuning curves from tuning.csv files
# ----------------------------------------------------------------------------
# usage: python3 tools/plot_vco_tuning.py PNG TITLE CSV[:LABEL] ...
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    rows = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            rows.setdefault(int(r["band"]), []).append((float(r["vctrl"]), float(r["freq_hz"])))
    if not rows:
        raise SystemExit("plot_vco_tuning: no rows in %s" % path)
    return rows


def main(argv):
    if len(argv) < 4:
        sys.stderr.write("usage: plot_vco_tuning.py PNG TITLE CSV[:LABEL] ...\n")
        return 2
    png, title, sets = argv[1], argv[2], argv[3:]
    fig, axes = plt.subplots(1, len(sets), figsize=(2.6 * len(sets) + 0.6, 3.2), dpi=80,
                             sharey=True, squeeze=False)
    cmap = plt.get_cmap("viridis")
    for ax, spec in zip(axes[0], sets):
        path, _, label = spec.partition(":")
        rows = read(path)
        nb = max(rows) + 1
        for b in sorted(rows):
            pts = sorted(rows[b])
            ax.plot([v for v, _ in pts], [f / 1e6 for _, f in pts], "-", lw=0.8,
                    color=cmap(b / max(nb - 1, 1)))
        for y in (400, 800):
            ax.axhline(y, color="0.4", lw=0.6, ls="--")
        ax.set_title(label or path, fontsize=8)
        ax.set_xlabel("VCTRL (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("f (MHz)", fontsize=8)
    axes[0][0].text(0.03, 0.97, "band 0 top, 31 bottom", transform=axes[0][0].transAxes,
                    fontsize=6, va="top")
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
