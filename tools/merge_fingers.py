#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extraction as one instance
# ----------------------------------------------------------------------------
# usage: python3 tools/merge_fingers.py IN.spice OUT.spice
#
# Magic writes each gate finger as its own device. Fingers of one model that
# share gate, bulk and the same two diffusion nets, with equal w and l, are
# one device with m = fingers: the same currents, charges and noise, one
# evaluation a time point instead of m. Their ad/as/pd/ps are averaged (the
# junction area and perimeter summed over the fingers stay the same); mult =
# m keeps the kit's mismatch at 1/sqrt(w l m). MIM units of one size on the
# same two plates merge alike. Every wiring capacitor, resistor and port is
# kept as written. Fails on a line it can't read.
import collections
import sys


def fail(msg):
    sys.exit(f"merge_fingers: {msg}")


def params(words, where):
    p = collections.OrderedDict()
    for w in words:
        if "=" not in w:
            fail(f"unparsed parameter '{w}' in: {where}")
        k, v = w.split("=", 1)
        p[k.lower()] = v
    return p


def main(argv):
    if len(argv) != 3:
        fail("usage: merge_fingers.py IN.spice OUT.spice")
    src, dst = argv[1], argv[2]
    try:
        text = open(src).read()
    except OSError as e:
        fail(str(e))
    lines = text.replace("\n+", " ").splitlines()
    out, groups, n_dev = [], collections.OrderedDict(), 0
    subckts = ends = 0
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt":
            subckts += 1
        if t and t[0].lower() == ".ends":
            ends += 1
        kit = [i for i, w in enumerate(t) if w.startswith("sky130_fd_pr__")]
        if not (t and t[0][0] in "Xx" and kit):
            out.append(line)
            continue
        i = kit[0]
        model, nodes, p = t[i], t[1:i], params(t[i + 1:], line)
        if "m" in p or "mult" in p:
            out.append(line)  # already multiplied: kept
            continue
        if "fet" in model:
            if len(nodes) != 4 or "w" not in p or "l" not in p:
                fail(f"a transistor without d g s b, w and l: {line}")
            d, g, s, b = nodes
            if s < d:  # diffusion nets in one order, areas with them
                d, s = s, d
                for a, c in (("ad", "as"), ("pd", "ps")):
                    p[a], p[c] = p.get(c, "0"), p.get(a, "0")
            key = ("fet", model, d, g, s, b, p["w"], p["l"])
        elif "cap_mim" in model:
            if len(nodes) != 2 or "w" not in p or "l" not in p:
                fail(f"a MIM without two plates, w and l: {line}")
            key = ("mim", model, nodes[0], nodes[1], p["w"], p["l"])
        else:
            out.append(line)  # resistors and others: kept
            continue
        n_dev += 1
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(p)
    if subckts != 1 or ends != 1:
        fail(f"{src}: {subckts} .subckt and {ends} .ends lines, one each expected")
    n = 0
    with open(dst, "w") as f:
        f.write(f"* {src} with its parallel fingers merged (tools/merge_fingers.py)\n")
        for o in out:
            if isinstance(o, str):
                f.write(o + "\n")
                continue
            n += 1
            ps = groups[o]
            mul = f" mult={len(ps)} m={len(ps)}" if len(ps) > 1 else ""
            if o[0] == "fet":
                _, model, d, g, s, b, w, l = o
                avg = {a: sum(float(q.get(a, 0)) for q in ps) / len(ps) for a in ("ad", "as", "pd", "ps")}
                f.write(f"XM{n} {d} {g} {s} {b} {model} ad={avg['ad']:.6g} pd={avg['pd']:.6g}"
                        f" as={avg['as']:.6g} ps={avg['ps']:.6g} w={w} l={l}{mul}\n")
            else:
                _, model, a, b, w, l = o
                f.write(f"XC{n} {a} {b} {model} w={w} l={l}{mul.replace(' mult=' + str(len(ps)), '')}\n")
    print(f"merge_fingers: {n_dev} transistors and MIM units in {n} instances ({dst})")


if __name__ == "__main__":
    main(sys.argv)
