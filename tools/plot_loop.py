#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_loop.py  Lock transient plot from the loop bench
# ----------------------------------------------------------------------------
"""usage: python3 tools/plot_loop.py RUN_DIR PNG
  RUN_DIR: build/run/loop-CORNER (settle/loop_settle.dat, loop/phase.txt)
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_wrdata(path, names):
    with open(path) as f:
        head = f.readline().split()
        cols = [head.index(n) for n in names]
        rows = [line.split() for line in f]
    return [[float(r[c]) for r in rows] for c in [0] + cols]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    run, png = argv[1], argv[2]
    t, vc = read_wrdata(f"{run}/settle/loop_settle.dat", ["v(vctrl)"])
    errs = [float(line.split("=")[1]) for line in open(f"{run}/loop/phase.txt")
            if line.startswith("phase_err_ps =")]
    fig, (a, b) = plt.subplots(1, 2, figsize=(7.5, 2.8))
    a.plot([x * 1e6 for x in t[::20]], vc[::20], lw=0.8)
    a.set_xlabel("time (us)")
    a.set_ylabel("VCTRL (V)")
    a.set_title("settling run (loop_settle.sp)", fontsize=8)
    a.grid(alpha=0.3)
    # spur stretch: the last eight reference periods
    b.axvspan(len(errs) - 9, len(errs) - 1, color="0.9", label="spur stretch")
    b.plot(range(len(errs)), errs, "o-", ms=3)
    b.legend(fontsize=7, loc="upper right")
    b.axhline(0, color="k", lw=0.5)
    b.set_xlabel("reference cycle")
    b.set_ylabel("FB - REF (ps)")
    b.set_title("transistor run from lock (loop.sp)", fontsize=8)
    b.grid(alpha=0.3)
    fig.suptitle(f"climb-tile loop at 800 MHz, schematic, {run.rstrip('/').split('/')[-1]}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv)
