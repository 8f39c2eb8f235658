# c2c: CML-to-CMOS buffer

**Purpose.** Turns the divider's 2.0 GHz CML pair into a rail-to-rail clock. Two
instances: the spine copy (drive=1) feeds `spine_gate`, which drives the 500 fF spine;
the ck2g copy (drive=0.5) clocks the TSPC chain (~20 fF). The spine and the feedback
share no driver.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD | supply | 1.2 V +-5 % | |
| VSS | ground | | |
| INP | in | 2.0 GHz CML | div2_ms OUTP |
| INN | in | 2.0 GHz CML | div2_ms OUTN |
| OUT | out | 2.0 GHz CMOS | rail to rail, in phase with INP |

Parameter `drive` scales only the output inverter (4u/8u x drive): 1 = spine copy
(load: spine_gate's CK input, ~50 fF), 0.5 = ck2g copy (20 fF).

## Sizing in a few lines

- Each CML phase goes through 63 fF (cap_cmim 6.5u x 6.5u) onto a 2u/4u inverter,
  biased at its switching threshold through 31 kOhm from a replica inverter (same W,
  input tied to output). The bias does not depend on the divider's common mode, and
  the inverter switches at the CML crossing, which sets the duty cycle. A resistor
  from the replica, not a feedback resistor, so there is no Miller division of the
  bias resistance (corner ~70 MHz).
- The replica has the input inverter's own size: a half-size replica sat 14 mV off
  the threshold and moved the duty by 1 %.
- 2u/4u, not 1u/2u: driven by only +-0.2 V around the threshold, the smaller
  inverter slewed too slowly at slow.
- The INN half drives the output (XN -> 2u/4u -> 4u/8u x drive); the INP half is a
  matching load for the divider only.
- 14 devices (2 caps, 2 rppd, 10 MOS).

## Bench and results

Bench `benches/clkpath.sp`, runs of 2026-12-20 (build/runs/clkpath_typ, _slow,
_fast), schematic, no mismatch. The spine duty is measured at the gate output
(duty_pct, in docs/blocks/spine_gate.md).

| figure | typ | slow | fast |
|---|---|---|---|
| power_c2c_spine_mw at 4.0 GHz | 0.43 | 0.34 | 0.56 |
| power_c2c_spine_mw at 3.3 / 4.9 GHz | 0.37 / 0.50 | 0.30 / 0.35 | 0.49 / 0.66 |
| power_c2c_ck2g_mw at 4.0 GHz | 0.28 | 0.23 | 0.39 |
| power_c2c_ck2g_mw at 3.3 / 4.9 GHz | 0.25 / 0.33 | 0.20 / 0.25 | 0.35 / 0.44 |

The spine copy uses far less than the plan's 2.5 mW because `spine_gate` drives the
500 fF spine (project notes, issue 4); the spine's CV^2f is in the gate's power.
The c2c outputs' own duty (printed by the development copy of the bench, not by
clkpath.sp) was 49.2 to 50.2 % at typ and slow for 3.3 and 4.0 GHz; the spine copy's
was 45.8 % at slow and 4.9 GHz (note `clkpath-spine-slow-4g9`).
Bench `fabric` (docs/blocks/fabric.md), slow, 30 mismatch samples, run of 2026-12-21 at
commit 71a794a, with the extracted DCO's 467 mV swing: the spine copy's output duty
50.70 % mean, sigma 5.44 % (the ck2g copy's 51.26 %, sigma 4.57 %); its input
capacitance at 2 GHz 17.81 fF; power 0.340 mW (spine copy) and 0.225 mW (ck2g copy).
The replica-biased input amplifies the threshold mismatch: the spine misses its row
(docs/notes/fabric-c2c-replica-mismatch.md; the recorded attempt c2c_sb, in that bench
alone, gives the spine copy's output sigma 0.16 %).
Not run: the real TSPC load.

## Design notes

- `docs/notes/clkpath-c2c-duty.md`: replica size, input inverter size and the
  removed cross-coupled pair.
- `docs/notes/clkpath-spine-slow-4g9.md`: the spine path at slow with a 4.9 GHz input.
