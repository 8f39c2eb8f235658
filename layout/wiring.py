"""Tank wiring capacitance of the drawn DCO, read from its extracted netlist.

Command bench `wiring` of signoff/dco.toml: signoff extracts the layout (capacitance
only) and passes the flat netlist as $SIGNOFF_NETLIST. This sums the extracted wiring
capacitors (Magic's Cw*/C* lines) on each tank node and prints, in fF:
    outp_ff, outn_ff  all wiring capacitance on OUTP and on OUTN (to every other net)
    pair_ff           the part between OUTP and OUTN
    gnd_ff            the part from OUTP and OUTN to VSS and VDD (sum of both nodes)
    tank_ff           the larger of outp_ff and outn_ff (the row's figure)
    asym_pct          |outp_ff - outn_ff| over their mean, in %
Exits 1 when the netlist is missing or holds no capacitor on a tank node.
"""
import os
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def farads(text):
    m = re.match(r"([-+\d.eE]+)([a-zA-Z]*)", text)
    return float(m.group(1)) * SCALE.get(m.group(2)[:1].lower(), 1.0)


def main():
    path = os.environ.get("SIGNOFF_NETLIST", sys.argv[1] if len(sys.argv) > 1 else "")
    if not path or not os.path.exists(path):
        print(f"wiring: no netlist at '{path}'", file=sys.stderr)
        return 1
    per = {"OUTP": 0.0, "OUTN": 0.0}
    pair = gnd = 0.0
    with open(path) as f:
        for line in f:
            if not line[:1] in "Cc":
                continue
            a, b, value = line.split()[1:4]
            c = farads(value) * 1e15
            for n in per:
                if n in (a, b):
                    per[n] += c
            if {a, b} == {"OUTP", "OUTN"}:
                pair += c
            elif {a, b} & {"OUTP", "OUTN"} and {a, b} & {"VSS", "VDD"}:
                gnd += c
    if not all(per.values()):
        print("wiring: no extracted capacitor on OUTP or OUTN", file=sys.stderr)
        return 1
    outp, outn = per["OUTP"], per["OUTN"]
    print(f"outp_ff = {outp:.2f}")
    print(f"outn_ff = {outn:.2f}")
    print(f"pair_ff = {pair:.2f}")
    print(f"gnd_ff = {gnd:.2f}")
    print(f"tank_ff = {max(outp, outn):.2f}")
    print(f"asym_pct = {200.0 * abs(outp - outn) / (outp + outn):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
