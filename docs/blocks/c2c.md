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

Parameter `drive` scales only the output inverter (4.2u/8u x drive): 1 = spine copy
(load: spine_gate's CK input, ~50 fF), 0.5 = ck2g copy (20 fF).

## Sizing in a few lines

- Five inverters from INN to OUT: a gain pair, a second gain pair, the output stage.
  Each pair is AC-coupled and biased through a resistor from its first inverter's own
  output, so that inverter switches about its own threshold whatever the divider's
  common mode and whatever the stage before it; no inverter compares its input's mean
  with another inverter's threshold.
- Why pairs: at ss, -40 C and 1.14 V an inverter biased at its threshold gains only
  ~1.6 at 2 GHz (docs/notes/c2c-cold-gain.md). The second inverter of
  each pair is DC-coupled (its threshold is the first's, to its mismatch) and half
  size (1u/2u): the light load keeps each stage's gain. By the second pair's output the
  clock is rail to rail at every corner and at that crossing.
- Input: 63 fF (cap_cmim 6.5u x 6.5u) onto a 2u/4u inverter, ~52 kOhm (rppd, 200
  squares) from its output; 1u/2u slewed too slowly at slow. The INP half is the same
  input stage with no load of its own, a matching load for the divider.
- Couplings of the second pair and the output stage: 54 fF (6u x 6u) each; resistors
  ~52 kOhm and ~21 kOhm (the output's: a rail-to-rail output gives its loop little
  gain, so it settles at R x C, ~1.4 ns).
- Output stage: 4.2u/8u x drive. Its mean is held at its own threshold, so a
  rail-to-rail OUT has a duty of about threshold / VDD: the NMOS's width is the duty
  trim (4u put the spine at 50.3 to 50.5 %, 4.2u at 49.9 to 50.0 %, spine_gate's
  share included).
- 20 devices (4 cap_cmim, 4 rppd, 12 MOS).

## Bench and results

Bench `fabric` (docs/blocks/fabric.md: div2_ms from the ideal 467 mV source, both c2c
copies, spine_gate into 500 fF), schematic, commit 05841d6, 2026-12-24,
`signoff sim signoff/shrewdclock.toml fabric --corner C --samples 0` (the crossing with
`--corner slow --at temp=-40`):

| figure | typ | slow | fast | ss, -40 C, 1.14 V |
|---|---|---|---|---|
| spine copy's output duty (duty_c2c_pct) | 50.00 % | 49.66 % | 50.37 % | 49.65 % |
| ck2g copy's output duty (duty_ck2g_pct) | 50.16 % | 50.07 % | 50.53 % | 49.95 % |
| spine duty after spine_gate (duty_pct) | 49.98 % | 49.91 % | 50.03 % | 49.99 % |
| spine copy's input capacitance at 2 GHz | 16.03 fF | 13.60 fF | 17.21 fF | 11.50 fF |
| power_c2c_spine_mw | 0.472 | 0.380 | 0.581 | 0.356 |
| power_c2c_ck2g_mw | 0.350 | 0.284 | 0.436 | 0.260 |

With mismatch, 30 samples at slow (`signoff sim signoff/shrewdclock.toml fabric
--corner slow`, same commit): the spine copy's output 49.66 %, sigma 0.29 %; the ck2g
copy's 50.13 %, sigma 0.29 %; the spine 49.93 % +- 3 x 0.52 % (48.37 to 51.48 %), the
stretch row `fabric_duty` met on the schematic.

Bench `clock_path` (signoff/crossings.toml, corner ss_cold: the extracted DCO at
3.9934 GHz driving the clock path as the loop deck wires it), same commit: the spine
copy's output 49.59 %, the ck2g copy's 50.07 %, 100 full-swing spine edges in 200 DCO
periods at 50.007 %, clk_fb at 1/31.999.

benches/clkpath.sp (`python3 benches/spice.py benches/clkpath.sp --corner C --cells
div2_ms c2c spine_gate --dir build/runs/clkpath_C`, same commit; 300 mV source):

| figure | typ | slow | fast |
|---|---|---|---|
| spine duty at 3.3 / 4.0 / 4.9 GHz in | 49.96 / 49.94 / 49.93 % | 49.98 / 49.96 / 49.91 % | 49.90 / 49.91 / 49.86 % |
| power_c2c_spine_mw at 3.3 / 4.0 / 4.9 GHz | 0.41 / 0.48 / 0.55 | 0.34 / 0.38 / 0.40 | 0.52 / 0.59 / 0.69 |
| power_c2c_ck2g_mw at 3.3 / 4.0 / 4.9 GHz | 0.31 / 0.35 / 0.40 | 0.26 / 0.28 / 0.30 | 0.40 / 0.45 / 0.51 |

The spine copy uses far less than the plan's 2.5 mW because `spine_gate` drives the
500 fF spine (project notes, issue 4); the spine's CV^2f is in the gate's power.
Not run: the real TSPC load on the ck2g copy outside the loop and divider benches; the
crossings other than ss, -40 C, 1.14 V.

## Design notes

- `docs/notes/clkpath-c2c-duty.md`: the former replica-biased c2c: replica size, input
  inverter size and the removed cross-coupled pair.
- `docs/notes/clkpath-spine-slow-4g9.md`: the spine path at slow with a 4.9 GHz input.
- `docs/notes/fabric-c2c-replica-mismatch.md`: the replica-biased input turned threshold
  mismatch into 7 % of spine duty; the self-biased attempt c2c_sb.
- `docs/notes/c2c-cold-gain.md`: no spine clock at ss, -40 C, 1.14 V; the gain pairs.
