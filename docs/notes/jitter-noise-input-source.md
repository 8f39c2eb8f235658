# Noise sources: .noise stops on an input source without an AC value

**Seen.** The first frozen-edge noise deck of benches/noise_sources.py (divider chain,
typ, 2026-12-21) ran `noise v(clkfb) VDD dec 20 1e6 1e12` and stopped: "Warning: Noise
input source vdd has no AC value", "doAnalyses: ac input not found", "noise
simulation(s) aborted".

**Cause.** ngspice's `.noise` needs its input source to carry an AC value, even when only
the output noise (onoise) is used: it computes the gain to the output (for inoise) from
that source's AC drive.

**Fix.** `noise_deck` appends `AC 1` to the input source (the supply for an edge's
output noise; for the detector's input-referred noise, the REF pin's own DC source, which
also holds the pin at AC ground). The output noise does not depend on the choice.
