#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one instance each.

    python3 tools/merge_parallel.py IN.spice OUT.spice

IN is a flat extracted subcircuit as `signoff extract` writes it (build/extracted/CELL.spice:
one .subckt, kit transistors and MIM capacitors as X lines, parasitic capacitors as C lines).
The drawn ring core has every wide device as fingers (a 22 um pair as eight 2.75 um fingers,
a bank capacitor as 2 x 2 um units), so its extraction holds three times the schematic's
transistors; a transient evaluates each of them at every step.

Fingers are merged when they are the same kit device with the same W and L, gate and body,
and the same two channel nodes (either way round: source and drain may be swapped between
fingers); MIM units when they have the same top and bottom plates and size. The merged
instance carries m = k (ngspice multiplies the device k times) and mult = k for a transistor,
mf = k for a MIM (the kit's mismatch terms scale their sigma by 1/sqrt(W L mult) and
1/sqrt(w l mf), so a merged instance draws the sigma of the whole device, as the k fingers'
mean would). Each channel node keeps its diffusion: the merged instance's ad, pd (as, ps) are
the sum over the fingers of the area and perimeter they put on that node, divided by k, so
ngspice's k-fold instance puts exactly the extracted junction area and perimeter on each node.
Parasitic capacitors and the input's leading comment lines (`signoff extract`'s "CELL,
extracted by Magic", which the benches' notes read) pass through unchanged. The result is a
generated file (a comment line says so) and is not committed.

Fails (exit 1, nothing written) on a missing or empty input, a line it cannot parse, a device
it does not know, an instance that already has a multiplier, or no .subckt.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
CAP_VALUE = re.compile(r"^[0-9.eE+-]+[fpna]?$")


class NetlistError(Exception):
    pass


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _params(tokens: list[str], line: str) -> dict[str, str]:
    out: dict[str, str] = {}
    for tok in tokens:
        if "=" not in tok:
            raise NetlistError(f"not a parameter: {tok!r} in {line!r}")
        key, value = tok.split("=", 1)
        key = key.lower()
        if not value or key in out:
            raise NetlistError(f"an empty or repeated parameter {key!r} in {line!r}")
        out[key] = value
    return out


def _num(params: dict[str, str], key: str, line: str) -> float:
    if key not in params:
        raise NetlistError(f"no {key}= in {line!r}")
    try:
        return float(params[key])
    except ValueError as exc:
        raise NetlistError(f"{key}={params[key]!r} is not a number in {line!r}") from exc


def _fmt(value: float) -> str:
    return f"{value:.6g}"


def merge(text: str, source: str = "the input") -> tuple[str, dict[str, int]]:
    """Returns the merged netlist and counts: fets_in, fets_out, mims_in, mims_out, caps."""
    if not text.strip():
        raise NetlistError(f"{source} is empty")
    header: str | None = None
    fets: dict[tuple, dict] = {}
    mims: dict[tuple, dict] = {}
    caps: list[str] = []
    order: list[tuple[str, tuple]] = []
    counts = {"fets_in": 0, "fets_out": 0, "mims_in": 0, "mims_out": 0, "caps": 0}
    ended = False
    lead: list[str] = []   # the input's own comment lines before its .subckt, kept on top
    for line in _logical_lines(text):
        s = line.strip()
        if not s or s.startswith("*"):
            if s and header is None:
                lead.append(s)
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            if header is not None:
                raise NetlistError(f"a second .subckt in {source}: {s!r}")
            header = s
            continue
        if low.startswith(".ends"):
            if header is None or ended:
                raise NetlistError(f"an .ends without its .subckt in {source}")
            ended = True
            continue
        if header is None or ended:
            raise NetlistError(f"a line outside the subcircuit in {source}: {s!r}")
        tokens = s.split()
        kind = low[0]
        if kind == "c":
            if len(tokens) != 4 or not CAP_VALUE.match(tokens[3]):
                raise NetlistError(f"not a capacitor line: {s!r}")
            caps.append(s)
            counts["caps"] += 1
            continue
        if kind != "x":
            raise NetlistError(f"an element this tool does not know: {s!r}")
        positional = [t for t in tokens[1:] if "=" not in t]
        params = _params([t for t in tokens[1:] if "=" in t], s)
        if any(k in params for k in ("m", "mult", "mf", "nf")):
            raise NetlistError(f"an instance with a multiplier already: {s!r}")
        if not positional:
            raise NetlistError(f"no model in {s!r}")
        model = positional[-1]
        nodes = positional[:-1]
        if FET.match(model):
            if len(nodes) != 4:
                raise NetlistError(f"a transistor needs d g s b: {s!r}")
            d, g, src, b = nodes
            w, ln = _num(params, "w", s), _num(params, "l", s)
            area = {"ad": _num(params, "ad", s), "pd": _num(params, "pd", s),
                    "as": _num(params, "as", s), "ps": _num(params, "ps", s)}
            extra = set(params) - {"w", "l", "ad", "pd", "as", "ps"}
            if extra:
                raise NetlistError(f"parameters this tool does not merge ({sorted(extra)}): {s!r}")
            key = (model, g, b, frozenset((d, src)), params["w"], params["l"])
            counts["fets_in"] += 1
            if key not in fets:
                fets[key] = {"d": d, "s": src, "g": g, "b": b, "model": model, "w": w,
                             "l": ln, "k": 0, "area": {}, "perim": {}}
                order.append(("fet", key))
            entry = fets[key]
            entry["k"] += 1
            for node, a, p in ((d, area["ad"], area["pd"]), (src, area["as"], area["ps"])):
                entry["area"][node] = entry["area"].get(node, 0.0) + a
                entry["perim"][node] = entry["perim"].get(node, 0.0) + p
        elif MIM.match(model):
            if len(nodes) != 2:
                raise NetlistError(f"a MIM capacitor needs its two plates: {s!r}")
            extra = set(params) - {"w", "l"}
            if extra:
                raise NetlistError(f"parameters this tool does not merge ({sorted(extra)}): {s!r}")
            _num(params, "w", s), _num(params, "l", s)
            key = (model, nodes[0], nodes[1], params["w"], params["l"])
            counts["mims_in"] += 1
            if key not in mims:
                mims[key] = {"k": 0}
                order.append(("mim", key))
            mims[key]["k"] += 1
        else:
            raise NetlistError(f"a device this tool does not know ({model}): {s!r}")
    if header is None:
        raise NetlistError(f"no .subckt in {source}")
    if not ended:
        raise NetlistError(f"no .ends in {source}")

    out = lead + [f"* generated by tools/merge_parallel.py from {source}: parallel fingers "
                  "merged (m, mult/mf); do not edit", header]
    n = 0
    for kind, key in order:
        if kind == "fet":
            e = fets[key]
            k = e["k"]
            d, src = e["d"], e["s"]
            if d == src:   # both channel ends on one node (a shorted dummy): split it evenly
                ad = as_ = e["area"][d] / (2 * k)
                pd = ps = e["perim"][d] / (2 * k)
            else:
                ad, as_ = e["area"][d] / k, e["area"][src] / k
                pd, ps = e["perim"][d] / k, e["perim"][src] / k
            mult = f" m={k} mult={k}" if k > 1 else ""
            out.append(f"X{n} {d} {e['g']} {src} {e['b']} {e['model']} ad={_fmt(ad)} "
                       f"pd={_fmt(pd)} as={_fmt(as_)} ps={_fmt(ps)} w={key[4]} l={key[5]}{mult}")
            counts["fets_out"] += 1
        else:
            k = mims[key]["k"]
            mult = f" m={k} mf={k}" if k > 1 else ""
            out.append(f"X{n} {key[1]} {key[2]} {key[0]} l={key[4]} w={key[3]}{mult}")
            counts["mims_out"] += 1
        n += 1
    out.extend(caps)
    out.append(".ends")
    return "\n".join(out) + "\n", counts


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: merge_parallel.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    src, dst = Path(argv[1]), Path(argv[2])
    try:
        if not src.is_file():
            raise NetlistError(f"no input netlist {src}")
        text, counts = merge(src.read_text(), str(src))
    except NetlistError as exc:
        print(f"merge_parallel: {exc}", file=sys.stderr)
        return 1
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    print(f"merge_parallel: {src} -> {dst}: transistors {counts['fets_in']} -> "
          f"{counts['fets_out']}, MIM units {counts['mims_in']} -> {counts['mims_out']}, "
          f"{counts['caps']} wiring capacitors kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
