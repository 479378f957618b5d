#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_chain_noise.py  VCO current chain's frequency noise by source
# ----------------------------------------------------------------------------
# usage: python3 tools/plot_chain_noise.py PNG TITLE SCALE RAW:LABEL ... [--sources N]
# RAW: the chain.raw of benches/vco_chain_noise.sh (relative frequency noise);
# SCALE: Hz at which it is read (800e6). The first RAW's N largest sources
# at 1 MHz are drawn beside every RAW's total.
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_raw(path):
    with open(path) as f:
        lines = f.read().split("\n")
    names, i, npts, nvar = [], 0, None, None
    while not lines[i].startswith("Variables:"):
        if lines[i].startswith("No. Points:"):
            npts = int(lines[i].split(":")[1])
        if lines[i].startswith("No. Variables:"):
            nvar = int(lines[i].split(":")[1])
        i += 1
    for k in range(nvar):
        names.append(lines[i + 1 + k].split()[1])
    i += 1 + nvar
    if lines[i].strip() != "Values:":
        raise SystemExit("plot_chain_noise: no Values in %s" % path)
    tok = " ".join(lines[i + 1:]).split()
    if len(tok) != npts * (nvar + 1):
        raise SystemExit("plot_chain_noise: %s holds %d numbers, %d expected" % (path, len(tok), npts * (nvar + 1)))
    data = {n: [] for n in names}
    k = 0
    for _ in range(npts):
        k += 1
        for n in names:
            data[n].append(float(tok[k]))
            k += 1
    return names, data


def sources(names):
    # onoise vectors that are not a part (.1overf, _thermal, ...) of another
    cand = [n for n in names if n.startswith("onoise") and n != "onoise_spectrum"]
    full = set(cand)
    out = []
    for n in cand:
        part = any(n != m and n.startswith(m) and n[len(m)] in "._" for m in full)
        if not part:
            out.append(n)
    return out


def instance(vec):
    parts = vec[7:].split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and (parts[-1].startswith("msky130") or parts[-1] in ("rbody", "rhead")):
        parts = parts[:-1]
    return ".".join(parts)


def main(argv):
    args = [a for a in argv[1:]]
    nsrc = 5
    if "--sources" in args:
        k = args.index("--sources")
        nsrc = int(args[k + 1])
        del args[k:k + 2]
    if len(args) < 4:
        sys.stderr.write(__doc__ or "usage: plot_chain_noise.py PNG TITLE SCALE RAW:LABEL ...\n")
        return 2
    png, title, scale, sets = args[0], args[1], float(args[2]), args[3:]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    styles = ["-", "--", ":", "-."]
    for j, spec in enumerate(sets):
        path, _, label = spec.partition(":")
        names, d = read_raw(path)
        f = d["frequency"]
        ax.loglog(f, [x * scale for x in d["onoise_spectrum"]], styles[j % 4], color="k", lw=1.2,
                  label="total, " + (label or path))
        if j:
            continue
        # the first set's largest sources at 1 MHz, a resistor's head and body as one
        i1 = min(range(len(f)), key=lambda i: abs(math.log(f[i] / 1e6)))
        power = {}
        for n in sources(names):
            inst = instance(n)
            power.setdefault(inst, [0.0] * len(f))
            for i in range(len(f)):
                power[inst][i] += d[n][i] ** 2
        top = sorted(power, key=lambda k: power[k][i1], reverse=True)[:nsrc]
        cmap = plt.get_cmap("tab10")
        for c, inst in enumerate(top):
            ax.loglog(f, [math.sqrt(p) * scale for p in power[inst]], "-", lw=0.8, color=cmap(c),
                      label=inst.replace("xvco.", "") + ", " + (label or path))
    ax.axhline(35, color="0.4", lw=0.6, ls="--")
    ax.axvspan(1e6, 12.5e6, color="0.92", lw=0)
    ax.set_xlim(1e4, 1e8)
    ax.set_ylim(1, 400)
    ax.set_xlabel("offset frequency (Hz)", fontsize=8)
    ax.set_ylabel("frequency noise at %.0f MHz (Hz/rtHz)" % (scale / 1e6), fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2, loc="lower left")
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
