"""Merges the parallel devices of the DCO's extracted netlist, for simulation.

    python3 layout/merge.py build/extracted/dco.spice build/extracted/dco_merged.spice

Magic extracts every finger of a multi-finger MOS and every unit cell of the coarse
bank as a device of its own: 172 MOS, 132 rppd and 138 cap_cmim where the schematic
writes 60, 17 and 24 with ng= and m=. The devices of a group share all their nets (the
unit cells of a coarse bit share their switch nodes, docs/notes/dco-layout-binary-units.md),
so N of them in parallel are exactly one device with m = N, and the loop deck's cost,
most of it device evaluation (docs/notes/loop-bench-time.md), stays that of the
schematic. The output is the same circuit:
  - MOS with the same model, gate, bulk, the same pair of drain/source nets (either way
    round), the same W, L and flags: one instance with m = N, its drain and source
    areas and perimeters the mean over the group (a finger whose drain is the
    representative's source has ad/as and pd/ps swapped first), so the group's
    junction totals are kept;
  - cap_cmim with the same plates (top plate first, as drawn) and size, and rppd with
    the same ends, bulk and size: one instance with m = N;
  - the extracted wiring capacitors between the same two nets: one capacitor of their sum.
  - rfmode as in the schematic: signoff's extraction marks the core pairs' fingers
    rfmode=1 (the kit's RF network: more gate capacitance, less gate resistance), which
    the schematic gives only to the varactors (a MOS whose drain and source are one net);
    the core is drawn with the kit's standard generators (sg13_lv_nmos/pmos), so a MOS
    between two nets keeps rfmode 0 here, a varactor keeps its rfmode=1
    (docs/notes/dco-extracted-rfmode.md).
Comments and everything else pass through. The generated file is written under build/
and never committed; signoff/shrewdclock.toml names it as the dco's `extracted` netlist,
which signoff matches against the schematic.
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOM = ("ad", "as", "pd", "ps")


def _value(text):
    """A SPICE number with a scale suffix (p, u, f, n, m, k) as a float."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"merge.py: cannot read the number '{text}'")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = m.group(2).lower()
    if suffix not in scale:
        raise ValueError(f"merge.py: unknown scale '{suffix}' in '{text}'")
    return float(m.group(1)) * scale[suffix]


def _join_lines(text):
    """Continuation lines (+) joined to their line."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def merge(text):
    """Returns the merged netlist text and a count of (before, after) per device kind."""
    lines = _join_lines(text)
    groups = OrderedDict()     # key -> list of (nets, params)
    caps = OrderedDict()       # frozenset(nets) -> (n1, n2, sum F)
    order = []                 # output order: ('line', text) | ('group', key) | ('cap', key)
    counts = {}
    for line in lines:
        tok = line.split()
        if not tok or line.startswith("*") or tok[0].startswith("."):
            order.append(("line", line))
            continue
        name = tok[0]
        if name[0] in "Cc" and len(tok) == 4:
            n1, n2, val = tok[1], tok[2], _value(tok[3])
            key = frozenset((n1, n2))
            if key not in caps:
                caps[key] = [n1, n2, 0.0]
                order.append(("cap", key))
            caps[key][2] += val
            counts.setdefault("C", [0, 0])[0] += 1
            continue
        if name[0] in "Xx":
            pos = [t for t in tok[1:] if "=" not in t]
            params = OrderedDict(t.split("=", 1) for t in tok[1:] if "=" in t)
            model, nets = pos[-1], pos[:-1]
            if model in MOS and len(nets) == 4:
                d, g, s, b = nets
                if d != s:
                    params.pop("rfmode", None)
                rest = tuple((k, v) for k, v in params.items() if k not in GEOM and k != "m")
                key = (model, g, b, frozenset((d, s)), rest)
            elif model == "cap_cmim" and len(nets) == 2:
                key = (model, tuple(nets), tuple((k, v) for k, v in params.items() if k != "m"))
            elif model == "rppd" and len(nets) == 3:
                key = (model, frozenset(nets[:2]), nets[2],
                       tuple((k, v) for k, v in params.items() if k != "m"))
            else:
                order.append(("line", line))
                continue
            if "m" in params and _value(params["m"]) != 1:
                raise ValueError(f"merge.py: {name} already has m={params['m']}")
            if key not in groups:
                groups[key] = []
                order.append(("group", key))
            groups[key].append((nets, params))
            counts.setdefault(model, [0, 0])[0] += 1
            continue
        order.append(("line", line))

    out = []
    k_dev = 0
    for kind, item in order:
        if kind == "line":
            out.append(item)
        elif kind == "cap":
            n1, n2, val = caps[item]
            out.append(f"Cw{k_dev} {n1} {n2} {val:.6e}")
            k_dev += 1
            counts["C"][1] += 1
        else:
            members = groups[item]
            nets0, params0 = members[0]
            model = item[0]
            params = OrderedDict(params0)
            if model in MOS:
                d0 = nets0[0]
                sums = dict.fromkeys(GEOM, 0.0)
                for nets, p in members:
                    flip = nets[0] != d0
                    for a, b in (("ad", "as"), ("pd", "ps")):
                        va, vb = _value(p.get(a, "0")), _value(p.get(b, "0"))
                        if flip:
                            va, vb = vb, va
                        sums[a] += va
                        sums[b] += vb
                for g in GEOM:
                    if g in params0:
                        scale = 1e-12 if g in ("ad", "as") else 1e-6
                        unit = "p" if g in ("ad", "as") else "u"
                        params[g] = f"{sums[g] / len(members) / scale:.6g}{unit}"
            params["m"] = str(len(members))
            ptxt = " ".join(f"{k}={v}" for k, v in params.items())
            out.append(f"X{k_dev} {' '.join(nets0)} {model} {ptxt}")
            k_dev += 1
            counts[model][1] += 1
    return "\n".join(out) + "\n", counts


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    src, dst = Path(sys.argv[1]), Path(sys.argv[2])
    if not src.exists():
        print(f"merge.py: no extracted netlist {src} (run `make layout`)", file=sys.stderr)
        return 1
    text, counts = merge(src.read_text())
    head = (f"* generated by layout/merge.py from {src.name}: parallel devices merged "
            f"(m = N), parallel wiring capacitors summed; do not edit\n")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(head + text)
    for kind, (a, b) in counts.items():
        print(f"# {kind}: {a} -> {b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
