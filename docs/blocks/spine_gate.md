# spine_gate: clock gate and spine driver

**Purpose.** Opens the fabric spine only at lock (design review R12): a latch,
transparent while CK is low, captures EN; Q = CK AND EN_latched. EN must settle
before CK rises. An EN edge just before CK's rise cuts a short pulse on the spine, and
lock, loss of lock and SPINE_FORCE are not timed to CK. Its output inverter drives the
500 fF spine, so this block is the spine driver (project notes, issue 4).

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD | supply | 1.2 V +-5 % | |
| VSS | ground | | |
| CK | in | 2.0 GHz CMOS | from the spine's c2c |
| EN | in | logic level | full swing; 1 opens the gate (lock, or the register override) |
| Q | out | 2.0 GHz CMOS | the fabric clock into the 500 fF spine |

## Sizing in a few lines

- Latch: local CK inverter, transmission gate (on while CK low), forward inverter
  and a clocked feedback inverter (on while CK high), so the latched enable stays
  static with CK stopped. Minimum sizes: EN settles within the 250 ps low phase.
  The latched enable ENL is the latch node through two inverters, so an EN edge that
  passes the latch just before CK rises reaches the NAND after CK is high.
- NAND(CK, ENL) with CK on the device next to the output; 12u NMOS in series,
  14u PMOS; then the driver 27u / 48u (fan-out ~4 into 500 fF).
- Duty: the NAND's PMOS and the driver's NMOS set the rise/fall balance. (8u, 16u)
  gave +2 % at typ, (10u, 20u) -3 %; the chosen sizes match the rising and falling
  delays (CK to Q) to ~1 ps at typ and slow (111 ps typ, 154 ps slow).
- Power: the spine's CV^2f is 0.5 pF x 1.2^2 V^2 x 2 GHz = 1.44 mW; the measured
  2.1 mW at typ adds the driver's gate (~130 fF), the NAND and short-circuit current.
  The plan's 0.2 mW for this block was written before it became the spine driver.
- 18 MOS (fingers with ng=, no parallel instances).

## Bench and results

Bench `benches/clkpath.sp`, EN = 1, runs of 2026-12-24 at commit 05841d6 (c2c's gain
pairs; build/runs/clkpath_typ, _slow, _fast), schematic, no mismatch, duty at VDD/2 on
the spine node:

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| f_out_ghz (4.0 GHz in) | 2.00000 | 1.99999 | 2.00000 | |
| duty_pct (4.0 GHz in) | 49.94 | 49.96 | 49.91 | 50 +- 2 at slow |
| duty_pct_3g3 | 49.96 | 49.98 | 49.90 | |
| duty_pct_4g9 | 49.93 | 49.91 | 49.86 | |
| f_out_ghz_4g9 | 2.44999 | 2.44999 | 2.44999 | |
| power_gate_mw (4.0 GHz in) | 2.10 | 1.83 | 2.35 | |
| power_gate_mw_3g3 / _4g9 | 1.74 / 2.55 | 1.54 / 2.10 | 1.94 / 2.88 | |

With the former replica-biased c2c the path was marginal at slow and 4.9 GHz
(docs/notes/clkpath-spine-slow-4g9.md).
Bench `fabric` (docs/blocks/fabric.md), EN = 1, slow, 30 mismatch samples, run of
2026-12-24 at commit 05841d6: spine duty 49.93 % +- 3 x 0.52 % (row fabric_duty, 48 to
52 %: met on the schematic; the gate's own mismatch alone gave 0.37 % sigma in a
diagnostic run with c2c_sb driving it, docs/notes/fabric-c2c-replica-mismatch.md); rise
85.4 ps and fall 70.6 ps (20-80 %), power 1.832 mW. Bench `clock_path`
(signoff/crossings.toml) at ss, -40 C, 1.14 V, from the extracted DCO: 100 full-swing
edges in 200 DCO periods, -0.024 to 1.166 V, 50.007 %.
EN toggling, the run of issue 29 (typ, slow, fast; EN from a kit sg13g2_buf_1 toggled
at 12 phases of CK, CK from the spine copy of c2c driven by a 2 GHz CML pair through
1 kOhm, Q into 500 fF): fails at every corner, with a high pulse on the spine far
shorter than half a period.
Not run: the extracted spine.

## Design notes

- `docs/notes/clkpath-gate-duty.md`: the driver ratio that sets the duty.
