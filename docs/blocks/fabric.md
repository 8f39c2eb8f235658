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
period (trap). The first 80 output periods settle the AC couplings (c2c's input, 31 kOhm
x ~75 fF, recentres from the start's 0.3 V kick by ~16 time constants); the duty is the
sum of 20 high times at VDD/2 over the 20 periods (rise 1 to rise 21), and the same over
each half of the window (`duty_half1_pct`, `duty_half2_pct`: they agree to 0.015 % at
slow). The start: div2_ms's outputs held 0.3 V apart in the operating point and
released at t = 0 (docs/notes/clkpath-div-symmetric-start.md). 200 steps an input
period moved the nominal slow duty by 0.014 % (51.103 against 51.089 %).

**Figures.** `duty_pct` (the row), each stage's duty (`duty_div_pct` at OUTP - OUTN = 0,
`duty_c2c_pct` at spine_gate's CK, `duty_ck2g_pct`), the spine's 20-80 % rise and fall
(`tr_spine_ps`, `tf_spine_ps`), `f_spine_ghz`, the spine copy's input capacitance at
2 GHz from the fundamentals of OUTP and of its input current (`c_in_c2c_spine_ff`), and
each block's supply power. The measures are tested on ideal pulses with known duty,
edges, load and supply current (`tests/test_fabric_measures.py`).

## Results

Schematic cells, slow corner, 30 mismatch samples, `signoff sim signoff/shrewdclock.toml
fabric --corner slow --samples 30 -j 2`, runs of 2026-12-21 at commits 71a794a and
9344010 (every figure the same to the digits printed; the duty figures also at bf48166);
wall time 2 min 5 s at 9344010 and 2 min 14 s at 71a794a on 2 cores, the machine loaded
(load average ~7.5 of 8). The row's figures as signoff's spec/table.md gives them: mean
+- 3 sigma 29.752 to 72.077 %, "missed on the schematic (stretch)".

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|
| duty_pct (spine) | 50.914 | 7.054 | 29.752 | **72.077** | 48 to 52 (stretch) |
| duty_c2c_pct (spine copy's output) | 50.704 | 5.442 | 34.377 | 67.030 | |
| duty_ck2g_pct | 51.255 | 4.566 | 37.558 | 64.951 | |
| duty_div_pct | 49.993 | 0.429 | 48.705 | 51.280 | |
| tr_spine_ps (20-80 %) | 85.20 | 1.64 | | | |
| tf_spine_ps (80-20 %) | 70.29 | 1.32 | | | |
| c_in_c2c_spine_ff | 17.81 | 0.10 | | | |
| power_div_mw | 1.111 | 0.005 | | | |
| power_c2c_spine_mw | 0.340 | 0.005 | | | |
| power_c2c_ck2g_mw | 0.225 | 0.002 | | | |
| power_gate_mw | 1.830 | 0.054 | | | |

The row is missed: the spread comes from the spine copy of c2c (its replica-biased input
amplifies the threshold mismatch; docs/notes/fabric-c2c-replica-mismatch.md), and the
gate stretches it (spine against c2c output: correlation 0.996). Without mismatch
(`python3 benches/spice.py benches/fabric.sp --corner C --cells div2_ms c2c spine_gate`,
same day): 51.09 % slow, 51.44 typ, 51.00 fast (typ and fast with the slow DCO
swing).

**Recorded attempt, not in the loop.** `analog/c2c_sb.sp` (every inverter of the INN
half AC-coupled and self-biased, output NMOS trimmed) as the spine copy, in this bench
alone (`python3 benches/fabric.py --corner slow --samples 30 --jobs 1 --spine-cell
c2c_sb`, commit 71a794a, 4 min 20 s on one core): spine 50.153 % +- 3 x 0.518 % (48.60
to 51.71 %), c2c_sb's output 50.01 % sigma 0.16; input capacitance 15.21 fF, power
0.307 mW; at typ 49.76 % +- 3 x 0.38 %, at fast 49.83 % +- 3 x 0.30 % (same script,
2 cores). The note has the four forms and what each fixed.

Not run: the extracted path (nothing of it is drawn), the real DCO waveform, the real
bias_cgm, a supply or temperature sweep, and the loop with c2c_sb.
