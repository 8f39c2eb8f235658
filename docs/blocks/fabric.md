# fabric: the fabric clock's duty at the spine (bench)

**Purpose.** Bench `fabric` (`benches/fabric.sp`, a plain ngspice deck that signoff runs
once a mismatch sample) judges the stretch row `fabric_duty`: the duty of the 2.0 GHz
fabric clock at the 500 fF spine, 48 to 52 % as mean +- 3 sigma of 30 mismatch samples at
slow (specification; design review R12 and the second review's case 4: through the gate).
The specification asks it extracted; until that path is drawn it is judged on the
schematic cells with their wire loads.

    signoff sim signoff/shrewdclock.toml fabric --corner slow --samples 30 -j 2

## What the deck holds

| node | driven by | load | note |
|---|---|---|---|
| INP, INN | ideal sine pair, 4.0 GHz, 467 mV peak a side, 537 mV common mode | div2_ms | the extracted DCO's swing at slow (bench dco, run of 0b2dfd9) and the schematic cell's common mode (docs/blocks/dco.md; AC-coupled, no effect) |
| DIVP, DIVN | div2_ms (tails from a 20 uA diode stand-in of bias_cgm) | both c2c copies | as in analog/dco_loaded.sp |
| CKS | c2c, drive=1 (spine copy) | spine_gate's CK | |
| CKG | c2c, drive=0.5 (ck2g copy) | 20 fF | the TSPC chain and its wire |
| SPINE | spine_gate, EN = 1 | 500 fF | the specification's spine |

**Source.** A sine, not the tank's waveform: the LC tank filters its harmonics,
div2_ms AC-couples its input and switches where the two phases cross, and an exact
complementary sine pair crosses every half period. The source is ideal: each phase
50 % duty, INN the exact complement of INP (no phase or amplitude imbalance), so the
figure holds only the blocks' own errors. The DCO-to-divider wire (20 fF a side) sits
on an ideal source and is left out.

**Counts.** One transient of 2 x (80 + 20) + 4 input periods, 50 time steps an input
period (trap). The first 80 output periods settle the AC couplings (c2c's input, 52 kOhm
x ~75 fF divided by the inverter's gain, recentres from the start's 0.3 V kick); the duty is the
sum of 20 high times at VDD/2 over the 20 periods (rise 1 to rise 21), and the same over
each half of the window (`duty_half1_pct`, `duty_half2_pct`: they agree to 0.001 % at
slow). The start: div2_ms's outputs held 0.3 V apart in the operating point and
released at t = 0 (docs/notes/clkpath-div-symmetric-start.md). 200 steps an input
period moved the nominal slow duty by 0.014 % (51.103 against 51.089 %, with the former
replica-biased c2c).

**Figures.** `duty_pct` (the row), each stage's duty (`duty_div_pct` at OUTP - OUTN = 0,
`duty_c2c_pct` at spine_gate's CK, `duty_ck2g_pct`), the spine's 20-80 % rise and fall
(`tr_spine_ps`, `tf_spine_ps`), `f_spine_ghz`, the spine copy's input capacitance at
2 GHz from the fundamentals of OUTP and of its input current (`c_in_c2c_spine_ff`), and
each block's supply power. The measures are tested on ideal pulses with known duty,
edges, load and supply current (`tests/test_fabric_measures.py`).

## Results

Schematic cells, slow corner, 30 mismatch samples, `signoff sim signoff/shrewdclock.toml
fabric --corner slow -j 2`, commit 05841d6 (c2c's gain pairs, docs/blocks/c2c.md), run
of 2026-12-24, 2 min 39 s on 2 cores beside the transistor loop's runs; every figure the
same to the digits printed in an earlier run of the same commit on 8 cores. The row's
figures as signoff's spec/table.md gives them: mean +- 3 sigma 48.374 to 51.479 %, "met
on the schematic (stretch)".

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|
| duty_pct (spine) | 49.926 | 0.518 | **48.374** | 51.479 | 48 to 52 (stretch) |
| duty_c2c_pct (spine copy's output) | 49.664 | 0.290 | 48.795 | 50.532 | |
| duty_ck2g_pct | 50.133 | 0.290 | 49.262 | 51.003 | |
| duty_div_pct | 49.944 | 0.477 | 48.514 | 51.374 | |
| tr_spine_ps (20-80 %) | 85.45 | 1.33 | | | |
| tf_spine_ps (80-20 %) | 70.63 | 0.54 | | | |
| c_in_c2c_spine_ff | 13.63 | 0.21 | | | |
| power_div_mw | 1.107 | 0.005 | | | |
| power_c2c_spine_mw | 0.380 | 0.002 | | | |
| power_c2c_ck2g_mw | 0.285 | 0.002 | | | |
| power_gate_mw | 1.832 | 0.002 | | | |

The row is met on the schematic, 0.37 % inside its lower bound. What is left of the
spread is mostly div2_ms's own (its output's sigma 0.48 %) and spine_gate's; c2c's
output adds 0.29 %. Without mismatch (`signoff sim ... fabric --corner C --samples 0`,
same commit): 49.98 % typ, 49.91 slow, 50.03 fast, 49.99 at ss, -40 C, 1.14 V (`--corner
slow --at temp=-40`), all with the slow DCO swing.

Not run: the extracted path (nothing of it is drawn), the real DCO waveform (bench
`clock_path` of signoff/crossings.toml drives the same path from the extracted DCO at
ss, -40 C, 1.14 V, no mismatch: 50.007 %), the real bias_cgm, and a supply or
temperature sweep with mismatch.

## Design notes

- `docs/notes/fabric-c2c-replica-mismatch.md`: the replica-biased c2c turned threshold
  mismatch into 7 % of spine duty (50.91 % +- 3 x 7.05 %, the row missed); the attempt
  c2c_sb.
- `docs/notes/c2c-cold-gain.md`: c2c's gain pairs, which carry that attempt's
  self-biasing into the loop with rppd.
