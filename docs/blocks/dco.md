# dco — 4.0 GHz LC digitally controlled oscillator

## Purpose

The PLL's oscillator: a current-reuse LC core tuned by a 6-bit binary coarse bank, a
32-unit thermometer fine bank and a proportional cell switched directly by the
detector. It is the cell that is drawn (`dco`, `analog/dco.sp`, with its sub-circuits
`dco_core`, `dco_coarse`/`dco_cunit`, `dco_fine`, `dco_prop` in the same file). The two
coils are pi models outside it (`analog/coil_pi.sp`); `analog/dco_tank.sp` is the
level above (dco + tank coil + degeneration coil) used by the benches and the loop.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD | in | supply | 1.2 V +-5 % |
| VSS | in | supply | ground |
| OUTP, OUTN | out | RF 4 GHz | tank nodes; tank coil A on OUTP, B on OUTN; drive div2_ms (AC-coupled) |
| LT | inout | analog | virtual ground X: drain of the enable foot switch; degeneration-coil end on the ground side |
| LS | inout | analog | common source of the NMOS cross-coupled pair; degeneration-coil end on the pair side |
| VBN | in | bias | bias_cgm's NMOS gate voltage; not used in this revision: the core is self-biased (see notes) and the coarse bank makes its VB from VDD (the first attempt's drawing sank VB from VBN) |
| VBP | in | bias | bias_cgm's PMOS gate voltage; not used in this revision |
| EN | in | logic | 1 = run; 0 = foot switch off, no core current |
| C5..C0 | in | logic (clk_fb) | coarse code, binary, MSB first; 0 = lowest frequency; C[k] drives its 2^k unit cells' gate drivers (NMOS 0.5 um and PMOS 2.4 um at L 0.39 um a unit, ~15 fF of gate a unit from the gate area; for bits 1 to 5 half of them behind a 4.2 kOhm rppd a unit), no DC |
| F31..F0 | in | logic (clk_fb) | fine thermometer; F[k] = 1 raises f by one unit (~1 MHz) |
| UP | in | detector | 1 raises f by the proportional step; ~6 um of gate (two NAND2 inputs) |
| ACQ | in | logic | 1: 400 kHz step; 0: 100 kHz step |
| TRK | in | logic | 1: the cell follows UP; 0: parked at mid |

All controls are full-swing 0/VDD. The wire loads of the nets that the level above
routes, 20 fF on each output (to div2_ms) and 5 fF on each control line (from the
logic), are in analog/dco_tank.sp, outside the drawn cell; the cell's own wiring comes
from its extraction.

## Sizing argument

- Tank: 2 nH differential coil (Q = 10 at 4 GHz, 5 Ohm series), ~0.66 pF at the top
  code to ~0.96 pF at code 0 (schematic). The core, banks and loads give ~0.41 pF; a fixed
  cap_cmim across the tank sets the top: 10.8 x 10.8 um (~0.18 pF) put it near 4.4 GHz on
  the schematic; the drawn cell's wiring and junctions add ~0.09 to 0.12 pF
  differential, so it is 7.6 x 7.6 um (~0.09 pF), sized on the extracted cell that the
  benches simulate (docs/notes/dco-extracted-shift.md).
- Core: NMOS pair W = 40 um and PMOS pair W = 80 um, both L = 0.26 um (2 x Lmin for
  flicker), in one current (current reuse, both pairs give -gm); ~22 mS against the
  ~8 mS a ~250 Ohm/side tank needs. The NMOS sources return through the 1.2 nH
  degeneration coil to the virtual ground X, which with ~0.3 pF on the source node is
  resonant near 2 f0 (in place of tail shaping); X goes to VSS through a 60 um enable
  switch. A mirrored tail does not fit 1.14 V (notes: dco-headroom), so the current is
  self-set: 2.0 to 3.4 mW at the 4 GHz code over the corners.
- Coarse (issue 13 part A, the third attempt of docs/notes/dco-coarse-hop-kick.md):
  63 unit cells, one SPICE instance per device with m = the instance's units: 3 um
  square cap_cmim each side (~14 fF), a 4 um NMOS switch between them, its gate G driven
  by the unit's own CMOS inverter from the code line (W 0.5 / 2.4 um, L 0.39 um), and an
  rppd resistor (0.5 x 100 um, ~52 kOhm) from each switch node to the bank's VB. C[k] = 0
  puts G at VDD (switch on, Vgs = VDD - VB, unit in), 1 puts it at 0 V (Vgs = -VB, unit
  out), so code 0 is the lowest frequency. Bits 1 to 5 are each two equal halves: A
  (dco_cunit) straight from the code line, B (dco_cunitd) through an rppd 0.5 x 8 um
  (4.2 kOhm) a unit into its drivers' inputs, a quarter RF period later at ~4.2 GHz, so
  that the RF-phase parts of the two halves' closings cancel; bit 0 is one A unit. VB is
  VDD - Vgs(MG1) - |Vgs(MG2)|: an NMOS diode (0.4/1 um) and a PMOS diode (8/1 um), each
  m = 8, on an rppd sink RG (0.5 x 125 um, m = 8), decoupled by 1 pF (CVB, four 13 um
  cap_cmim): 166.9 / 136.9 / 229.3 mV at typ / slow / fast at DC (21 / 15 / 32 uA). The
  diodes were sized for the schematic's balance of the drivers' P/N ratio (~209 / ~173 /
  ~272 mV, where a unit going in and one going out change C at the same instant) with
  RG 200u; the drawn wiring moves that balance down by ~40 mV, and RG's length was set
  again on the extracted cell (docs/notes/dco-coarse-hop-kick.md, "The sink set again on
  the extracted cell"). One unit, small-signal at 4 GHz (schematic, the note's
  third attempt, VB 211 mV): Q in / out 24.7 / 17.0 at typ, step 4.30 fF; 35 MOS (coarse; 20 in the first attempt) and 5 rppd in
  the B halves' inputs.
- Fine: 32 sg13_lv_nmos varactors (rfmode=1, W = 0.65 um L = 0.26 um), gate on the
  tank, source/drain on F[k]; one device per unit, alternating between OUTP and OUTN
  (an odd count leaves ~1.6 fF more on one side of ~1.5 pF, negligible).
- Proportional: four varactors (W = 0.3 um L = 0.26 um), each behind its own
  capacitive tap (series cap_cmim 1.6 um square and shunt 2.8 um square for the
  tracking pair; series 1.7 um and shunt 1.3 um square for the acquisition pair, k^2
  about three times larger: the series cap was 1.6 um, which left kp_acq at 361 / 368 /
  343 kHz at typ / slow / fast in a CI run of the extracted cell; rppd tap bias
  0.5 x 80 um). A part's two varactors share one gate line, CTA = NAND2(UP, TRK) or
  CAA = NAND2(UP, F) with F = TRK & ACQ, and have their source/drain on the tap; a
  varactor is at high C when its gate is high and its tap low. The A taps sit at
  0 V; the B taps are biased from TRKB and FB, low while the part follows and high
  while it is parked. Following, both halves go with NOT UP; parked, A sits at high C
  and B at low C with no control moving, which with identical taps is the mean of a
  50 % UP pattern. Logic: two NAND2 (W = 1.5 um, UP's load ~6 um of gate), the TRKB
  inverter, FB as one NMOS with an rppd load (23 uA while acquiring only) and the F
  inverter. Each gate line has ~100 fF of MIM decoupling and FB ~30 fF: the lines
  carry RF while a part is parked, and their AC ground must not depend on UP
  (docs/notes/dco-device-budget.md).
- Device count: 89 MOS instances (core 5, coarse 35, fine 32, proportional 17; 74 with
  the first attempt's coarse bank, 60 with the code-line-biased one, 107 before that),
  35 cap_cmim, 33 rppd (the 43
  wire-load capacitors are in the level above); the coarse bits and core use m/ng for
  devices in parallel. Loop deck cost, typ, 24 reference cycles (`python3
  benches/loop.py --corner typ --cycles 24` by hand with the extracted dco,
  2026-12-22): the transient 184.96 s with the 60-MOS cell (198dc6e), 195.80 s with the
  74-MOS cell (82054c4), 7.71 and 8.16 s a reference cycle (+6 %), not on an idle
  machine.

## Bench

`benches/dco.py` (signoff command bench, cell dco; by hand:
`python3 benches/dco.py --corner typ`). Three kinds of transient, each one ngspice
process with the controls stepped by PWL sources while the oscillator runs, trap,
KLU, fixed step: every coarse code at fine 0 and 32 at 50 steps a cycle (two
processes, codes 0-31 and 32-63; 24 cycles settling after a code change, 8 after a fine
change, 20-cycle windows); codes 0 and 63 again at 200 steps a cycle; and, at the code
that brackets 4.0 GHz, fine 0/15/16/32 (100-cycle windows) and the proportional cell
(acquisition and tracking, UP 0 and 1, parked; 300-cycle windows), with supply power
and swing. Frequency is the least-squares slope of the rising zero crossings of
OUTP - OUTN over the window. A stand-in for bias_cgm (20 uA into the reference
diodes) and 10 fF a side for the div2_ms input are in the bench. A fifth transient
hops the codes (`benches/hops.py`, deck `benches/dco_hop.sp`; below, Hops). Two
processes at a time; about 9.5 minutes wall a corner (60-device cell; the hops' 1 minute
runs beside the steps).

## Results

### Extracted cell

The drawn cell (layout/dco.tcl) with XCFIX 7.6 um: Magic's extraction, capacitance
only, with its parallel devices merged (build/extracted/dco_merged.spice, `make
layout`); this is the dco every bench simulates. Source: **extracted**. Runs: bench `dco`
in the clean-clone CI runs of 0a298cd and 0b2dfd9 (2026-12-21; the wall minutes below
are 0a298cd's), which print every figure below to the digit as the runs by hand of the
same netlist did (`python3 benches/dco.py --corner C --dir build/runs/ext/dco2_C` with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST on it, 2026-12-21, 11.3 to 11.9 minutes a corner on
a loaded machine).

| figure | limit / plan | typ | slow | fast |
|---|---|---|---|---|
| f_low_ghz (code 0, fine 0, 200 steps) | <= 3.92 | 3.69250 | 3.56432 | 3.82869 |
| f_high_ghz (code 63, fine 32, 200 steps) | >= 4.08 | 4.40063 | 4.31718 | 4.47371 |
| overlap_min_pct | >= 30 | 186.2 | 145.0 | 260.1 |
| coarse_step_max_mhz | <= 20 | 13.55 | 14.85 | 11.83 |
| coarse_step_min_mhz |  | 8.23 | 8.61 | 7.60 |
| dnl_max_lsb (in 1/f^2) | <= 0.25 | 0.037 | 0.035 | 0.039 |
| code_4ghz |  | 32 | 41 | 19 |
| fine_unit_mhz (0 to 32, /32) | ~1 | 0.9823 | 0.9670 | 1.0266 |
| fine_unit_mid_mhz (15 to 16) | ~1 | 0.9807 | 0.9636 | 1.0311 |
| kp_acq_khz | 400 | 356.5 | 365.8 | 335.2 |
| kp_trk_khz | 100 | 100.3 | 99.8 | 97.1 |
| park_shift_khz | 0 | 9.8 | 14.2 | 6.9 |
| park_trk_shift_khz | 0 | 3.9 | 5.8 | 3.7 |
| power_mw (4 GHz code) | 3.0 at typ | 2.683 | 2.023 | 3.440 |
| swing_mv | >= 250 | 572.1 | 467.3 | 657.6 |
| bench_wall_min |  | 9.3 | 9.1 | 9.7 |

### Extracted cell with the gate-driven coarse bank (branch wip-draw)

The cell as drawn now (layout/dco.tcl at 82054c4, 2026-12-22; XCFIX 7.6 um, acquisition
taps' CS 1.7 um): bench `dco` by `signoff sim signoff/shrewdclock.toml dco --corner C
--out build/runs/sim_dco_C` on the working tree of branch wip-draw (benches' first
windows at 600 cycles, docs/notes/dco-vb-start.md). Source: **extracted**. Not a CI run;
the table above stays the code-line-biased cell's.

| figure | limit / plan | typ | slow | fast |
|---|---|---|---|---|
| f_low_ghz (code 0, fine 0, 200 steps) | <= 3.92 | 3.68962 | 3.56075 | 3.82570 |
| f_high_ghz (code 63, fine 32, 200 steps) | >= 4.08 | 4.29491 | 4.20153 | 4.37832 |
| overlap_min_pct | >= 30 | 226.6 | 177.8 | 311.3 |
| coarse_step_max_mhz | <= 20 | 11.36 | 12.38 | 9.98 |
| coarse_step_min_mhz |  | 7.22 | 7.56 | 6.63 |
| dnl_max_lsb (in 1/f^2) | <= 0.25 | 0.070 | 0.059 | 0.076 |
| code_4ghz |  | 36 | 47 | 23 |
| fine_unit_mhz / fine_unit_mid_mhz | ~1 | 0.9775 / 0.9779 | 0.9621 / 0.9494 | 1.0348 / 1.0378 |
| kp_acq_khz | 400 | 391.2 | 404.6 | 373.4 |
| kp_trk_khz | 100 | 99.5 | 100.1 | 99.3 |
| park_shift_khz / park_trk_shift_khz | 0 | 11.7 / 3.8 | 16.3 / 5.8 | 9.0 / 2.0 |
| power_mw (4 GHz code) | 3.0 at typ | 2.674 | 2.008 | 3.434 |
| swing_mv | >= 250 | 576.8 | 478.9 | 660.4 |
| hop_kick_ps | <= 1 | 3.29 | 4.86 | 2.62 |
| bench_wall_min |  | 11.2 | 11.2 | 12.0 |

Against the code-line-biased cell (the CI table above) the top falls by ~2.4 % at typ
(4.40063 -> 4.29491 GHz: the units' larger off capacitance, ~5 % less step, and the
bank's wiring), the range still meets both rows. Rows of the bench: dco_low, dco_high,
band_overlap, coarse_step met at all three corners; hop_kick missed. Not run: dco_pn,
the loop. kp_acq_khz, with the acquisition taps' CS at 1.7 um: 391.2 / 404.6 / 373.4
kHz at typ / slow / fast (361 / 368 / 343 with 1.6 um in a CI run of the
code-line-biased cell).

### Schematic cell (before the layout)

Cell of 60 MOS devices: runs of 2026-12-20 (the machine's date),
`build/runs/dco_slim_<corner>` (`python3 benches/dco.py --corner <corner> --dir
build/runs/dco_slim_<corner>`). Beside them, the cell of 107 devices it replaces, from
`build/runs/dco_<corner>` (same date): its slow run was of an earlier proportional
cell (shared taps, m = 6) and its fast run of a 1.9 um acquisition shunt, so their kp
and park figures are not those of the 107-device cell's final form.

| figure | limit / plan | typ 60 | typ 107 | slow 60 | slow 107 | fast 60 | fast 107 |
|---|---|---|---|---|---|---|---|
| f_low_ghz (code 0, fine 0, 200 steps) | <= 3.92 | 3.65488 | 3.65086 | 3.57442 | 3.57020 | 3.74069 | 3.74034 |
| f_high_ghz (code 63, fine 32, 200 steps) | >= 4.08 | 4.42763 | 4.42479 | 4.40100 | 4.38415 | 4.43912 | 4.45612 |
| overlap_min_pct | >= 30 (plan 60) | 201.4 | 190.2 | 157.3 | 152.3 | 279.1 | 265.6 |
| coarse_step_max_mhz | <= 20 (plan 17) | 14.83 | 14.98 | 16.42 | 16.19 | 12.86 | 13.29 |
| coarse_step_min_mhz | | 8.74 | 8.76 | 9.33 | 9.24 | 8.16 | 8.36 |
| dnl_max_lsb (in 1/f^2) | <= 0.25 | 0.025 | 0.019 | 0.030 | 0.025 | 0.025 | 0.016 |
| trap50_vs_200_ppm (code 0) | | -1002.3 | -997.9 | -976.7 | -967.6 | -1046.9 | -1030.7 |
| code_4ghz | | 33 | 33 | 38 | 38 | 27 | 27 |
| fine_unit_mhz (0 to 32, /32) | ~1 | 1.0951 | 1.0688 | 1.0589 | 1.0288 | 1.1790 | 1.1772 |
| fine_unit_mid_mhz (15 to 16) | ~1 | 1.0982 | 1.0680 | 1.0576 | 1.0274 | 1.1873 | 1.1847 |
| kp_acq_khz | 400 | 410.1 | 382.0 | 421.0 | 213.6 | 386.6 | 345.0 |
| kp_trk_khz | 100 | 103.2 | 101.7 | 101.9 | 106.0 | 101.9 | 103.5 |
| park_shift_khz (ACQ 1 -> 0, mean) | 0 | 6.5 | -3.6 | 8.7 | -28.1 | 5.2 | -1.6 |
| park_trk_shift_khz (TRK 1 -> 0, mean) | 0 | 1.7 | -4.2 | 2.2 | -44.7 | 0.3 | -0.4 |
| power_mw (4 GHz code) | 3.0 at typ | 2.698 | 2.708 | 2.055 | 2.026 | 3.394 | 3.439 |
| swing_mv (peak a side, least window) | >= 250 | 570.1 | 565.4 | 457.3 | 460.0 | 661.1 | 654.9 |
| cm_mv (output common mode) | | 565.1 | 565.0 | 536.7 | 536.8 | 600.5 | 601.1 |
| bench_wall_min | ~15 | 9.5 | 13.6 | 9.4 | 13.0 | 11.7 | 14.3 |

Tuning range against R4 (bands wholly outside the row's limits, fine 0 to 32, 50
steps a cycle), 60-device cell: typ, codes 0-24 below 3.92 GHz and 42-63 above
4.08 GHz; slow, codes 0-30 below and 45-63 above; fast, codes 0-17 below and 37-63 above. Many coarse steps
lie beyond each limit at every corner run, before extraction. Plots:
`docs/plots/dco_tuning_<corner>.png`, now of the extracted cell (written by bench `dco`
in the clean-clone CI run of 0b2dfd9, 2026-12-21).

A residual the bench does not print: with the cell parked (TRK = 0), UP moves the
frequency by 0.5 kHz, with ACQ = 0 or 1 (code 33, 200-cycle windows,
`build/runs/dco_slim/steps_typ/steps_final`, typ; 17.3 kHz and 3.8 kHz in two failed
versions, see the notes).

Not run: the frequency's temperature coefficient (architecture, dco bench), phase
noise (`dco_pn`), extraction, mismatch, the loop with this cell.

## Hops (design review T1)

A hop of the binary coarse bank is an analog event, so the bench hops the extracted
cell and measures what the model cannot assume: the phase's timing offset at each code
change. One transient a corner (`benches/hops.py` `measure_kicks`, deck
`benches/dco_hop.sp`, the same dco_tank and loads as `benches/dco.sp`), the oscillator
running through its settings with no restart: fine 16, the proportional cell parked
(TRK = 0, ACQ = 0, UP = 0), trap at 5 ps (50 steps a cycle). At each change every control
line that changes ramps from the same instant with the loop deck's `dac_out` edges
(t_rise = t_fall = 100 ps, read from `benches/loop.sp`): the logic's coarse and fine
outputs change on one clk_fb edge there. Each setting is held 5 ns for settling and then
24 cycles. The offset: least-squares lines through the rising zero crossings of
OUTP - OUTN (indexed with none missing) over the 24 cycles before the change and 24
cycles from 5 ns after it; the after-line at the phase the before-line has at the hop's
instant (the lines crossing half the supply), less that instant. **Positive: the edges
after the hop come late** (the DCO lost phase, as if it ran slow a while). The carry
and the one-bit pair are each hopped without and with a real hop's fine jump (fine
16 -> 16 - S and back), S the pair's coarse step over the fine unit (from the bench's
sweep, rounded: the step the logic would learn there).
`hop_kick_ps` is the largest magnitude of the eight hops; 31 -> 40 (on the way from the
carry to the one-bit pair, five bits flip) is printed as a cross-check of the method
against the review's figure, outside the row (the logic never hops nine codes).

Extracted cell (build/extracted/dco_merged.spice), bench `dco` by `signoff sim
signoff/shrewdclock.toml dco --corner C` of commit 73d0089, 2026-12-22; ps:

| hop | typ | slow | fast | review T1 (typ / slow / fast) |
|---|---|---|---|---|
| carry_up 31 -> 32 | +23.33 | -8.67 | +35.72 | +23.5 / -8.7 / +35.8 |
| carry_down 32 -> 31 | +18.37 | -14.93 | +31.89 | +18.3 / -15.2 / +31.8 |
| carry_jump_up (31, 16) -> (32, 16 - S) | +23.51 | -7.97 | +35.80 | |
| carry_jump_down (32, 16 - S) -> (31, 16) | +18.37 | -14.80 | +31.83 | |
| one_bit_up 40 -> 41 | +2.85 | +3.11 | +2.44 | +3.0 / +3.3 / +2.6 |
| one_bit_down 41 -> 40 | -2.10 | -3.34 | -1.31 | |
| fine_jump_up (40, 16) -> (41, 16 - S) | +2.70 | +2.99 | +2.37 | |
| fine_jump_down (41, 16 - S) -> (40, 16) | -2.22 | -3.40 | -1.40 | |
| S at (31, 32) / at (40, 41), fine units | 11 / 11 | 13 / 12 | 9 / 8 | |
| span 31 -> 40 (cross-check) | +39.40 | +16.03 | +45.95 | +40.6 / +17.2 / +47.0 |
| **hop_kick_ps** (limit <= 1) | **23.51** | **14.93** | **35.80** | |
| hop_wall_min (bench_wall_min) | 0.9 (9.8) | 1.0 (8.9) | 1.0 (9.7) | |

Row `hop_kick` is missed at every corner by 15 to 36 times (`signoff/pending`). Each
unit is biased through its rppd from its code line, so it leaves the tank (code bit
0 -> 1, frequency up) about 1.05 ns late at typ and comes in (1 -> 0) about 0.77 ns late
(one unit: +2.85 ps and -2.10 ps over its step of 11.1 MHz at 4.09 GHz); at a carry 32
units go out late and 31 come in earlier, and the tank sits at a wrong frequency
meanwhile. At slow the two delays nearly match for one unit (+3.11 / -3.34) and the
carry's sign turns. The fine bank's jump changes a hop's kick by at most 0.15 ps at the
one-bit pair and 0.7 ps at the carry (slow): its varactors follow their lines, so a
real hop's kick is the coarse bank's late switching (issue 13 A 2). The fix is the
coarse unit's (issue 13 part A); the rule by which the model takes these kicks for any
pair, `benches/hops.py` `kick_for_hop`, and its check on further pairs are in
`docs/notes/dco-hop-kick.md`; the settling the fit waits for in
`docs/notes/dco-hop-settle.md`.

**The first attempt at the fix (drawn on branch wip-draw, replaced by the third).** One inverter a
unit cell (W 0.5u/1.2u, L 0.39u) drives a 4u switch whose nodes sit at a fixed VB
(~0.1 V from a follower) instead of at the code line. On the schematic (branch
wip-cunit, 2026-12-22, the method above on a scratch deck) the one-code hops kick at
most 2.0 ps at typ, 3.3 at slow and 3.0 at fast (31 <-> 32: -0.96 / +1.00, -1.79 /
-3.34, -0.48 / -0.81 ps), against 35 to 49 ps for the drawn unit on the schematic; the
RF phase at the hop (+-1 to 2 ps) and VB ~40 mV above its balance at slow remain. Over
the 1 ps budget (docs/notes/dco-coarse-hop-kick.md). Drawn and extracted on that branch (bench dco, 2026-12-22): hop_kick_ps 3.29 / 4.86 / 2.62 at typ / slow / fast (same note, "Drawn: the first attempt"). The same note times the fine bank against the
coarse: in a hop the coarse change lands ~100 to 160 ps after the fine one (~0.3 to
0.5 ps of the kick). A second attempt (RC-shaped gate edges, a PMOS-stack VB) removed
the RF-phase part but landed the net step ~250 ps late: 3.3 / 6.0 / 5.0 ps, worse, not
kept (same note). The third attempt, drawn in the cell since (see Coarse above): bits 1
to 5 in two halves a quarter RF period apart, drivers' PMOS 2.4 um and VB from two
diodes on VDD: on the schematic (rhigh sink) at most 0.83 / 0.93 / 0.93 ps at typ /
slow / fast over six RF phases. Drawn and extracted (bench dco at typ, branch wip-draw3,
2026-12-22, run folder build/signoff/shrewdclock.sim.dco/spec/dco/typ; slow and fast not
run): hop_kick_ps 1.72 (carry 31 <-> 32 -1.22 / -1.72 ps, with the fine jump -0.86 /
-1.56; one-bit 40 <-> 41 +0.22 / -0.30, with the fine jump +0.12 / -0.33), over row
hop_kick's 1 ps (docs/notes/dco-hop-kick-third-drawn.md); the same run: f_low 3.690 GHz,
f_high 4.297 GHz, coarse step at most 11.30 MHz (least 7.18), overlap at least 228.2 %,
4.0 GHz at code 36 (3.997 GHz at fine 16), fine unit 0.981 MHz, kp_acq / kp_trk 392.9 /
100.2 kHz, 2.689 mW.

## Noise

Bench `benches/dco_pn.py` (signoff command bench, cell dco; by hand `python3
benches/dco_pn.py --corner C --dir build/runs/pn_C`), method in `benches/pn.py`:
Hajimiri and Lee's ISF theory ("A General Theory of Phase Noise in Electrical
Oscillators", sections III to V). At the coarse code nearest 4.0 GHz at fine 16 (a short
search at 50 steps a cycle), proportional cell parked, bias_cgm stand-in on VBN/VBP:
- ISF: 10 fC kicks (3 ps, alternate signs, one every 8 cycles) into OUTP and OUTN (24
  each), LT and LS (16 each), trap at 200 steps a cycle, after 600 cycles of start-up
  (the coarse bank's VB settled; 260 before 2026-12-22);
  each kick's lasting phase shift is the step in the rising zero crossings of
  OUTP - OUTN against a smooth trend plus a relaxation tail a kick; a Fourier series
  through the kicks gives each node's ISF.
- Sources: one cycle with every node saved gives 32 bias points; at each, .noise
  (Sparse solver) with the four injection nodes held by voltage sources and every node
  of the cell held through 1 MH inductors (DC only) gives each device's cross-spectral
  matrix of its currents into OUTP, OUTN, LT, LS: at f0 for the white part (the coils'
  series R appears as 4kT/Rp) and at 10/100 kHz for the flicker coefficient. The
  bench's VBN and VBP start from the bias cycle (`.nodeset`): from 0 V every operating
  point needed gmin stepping (docs/notes/model-typ-pn-timeout.md).
- L(df) = sum over devices of a2/df^2 + a3/df^3: a2 from the cycle mean of
  Gamma^T M Gamma, a3 from the DC ISF of each source's flicker current, grouped by
  source. q_max = V_diff,peak / (w0^2 L_tank).

| figure | slow, extracted (XCFIX 7.6 um) | typ, schematic | slow, schematic |
|---|---|---|---|
| code, f0 | 41, 4.00087 GHz | 13, 4.00208 GHz | 23, 4.00552 GHz |
| pn_1mhz_dbc (limit at slow: <= -106) | -116.58 | -118.77 | -116.12 |
| largest parts at 1 MHz | the cell's devices -117.95, tank coil -122.82 | core_mp -122.2, core_mn -125.6, tank_coil -125.9 | core_mp -119.7, tank_coil -122.5, core_mn -123.4 |
| isf_rms (differential), q_max | 0.7145, 721.0 fC | 0.714, 897.5 fC | 0.715, 696.7 fC |
| a2 (Hz), a3 (Hz^2), 1/f^3 corner | 2.152, 4.50e4, 20.9 kHz | 1.254, 7.23e4, 58 kHz | 2.398, 4.49e4, 19 kHz |
| run | bench dco_pn in the clean-clone CI runs of f669988 (9.2 min) and 0a298cd (6.9 min), the same figures | build/runs/pn_typ_final (7.8 min) | build/runs/pn_slow_final (7.6 min) |

The schematic runs are of the cell with XCFIX at 7.6 um (hence codes 13 and 23,
2026-12-21); the signoff runs judge the row on the extracted cell. On the extracted netlist the devices have flat names, so the
bench groups them as one source (`pn_1mhz_dco__dbc`, the cell's devices) beside the
coils. The flicker terms are probably low by ~1 dB: the kicks miss a slow part of the
ISF's DC term (docs/notes/dco-pn-slow-gamma-dc.md). Not run: fast.

## Core DC points (review L7)

The dco bench prints, at the 4 GHz code (fine 16), the core current, the swing and each
pair device's DC point while it oscillates: a replica of the device at the time averages
of its terminals (gate and drain at the outputs' common mode; source at LS for the NMOS,
VDD for the PMOS), one `.op`, PSP's Vth (`benches/dco.py` `core_points`). Extracted cell
(build/extracted/dco_merged.spice, XCFIX 7.6 um): bench `dco` in the clean-clone CI run
of 0a298cd (2026-12-21), the same figures as the runs by hand of the same netlist
(build/runs/ext/dco2_C):

| figure | typ | slow | fast |
|---|---|---|---|
| core current (mA, supply at the 4 GHz code) | 2.236 | 1.775 | 2.730 |
| power (mW) | 2.683 | 2.023 | 3.440 |
| swing a side (mV, least window) | 572.1 | 467.3 | 657.6 |
| outputs' common mode (mV) | 565.5 | 537.9 | 600.0 |
| LS, the NMOS sources (mV) | 29.6 | 30.3 | 32.3 |
| NMOS pair Vgs / Vth (mV) | 535.9 / 332.3 | 507.7 / 317.8 | 567.7 / 317.5 |
| NMOS pair Vgs - Vth (mV) | +203.6 | +189.8 | +250.2 |
| NMOS pair gm/Id (1/V) | 8.51 | 8.04 | 7.70 |
| PMOS pair (current reuse) Vsg / Vth (mV) | 634.5 / 383.0 | 602.1 / 365.9 | 660.0 / 369.1 |
| PMOS pair Vsg - Vth (mV) | +251.5 | +236.1 | +290.9 |
| PMOS pair gm/Id (1/V) | 7.32 | 7.28 | 6.57 |

L7 is not met: the current-reuse PMOS sit 0.24 to 0.29 V above threshold, and the current
follows process, supply and temperature (1.78 to 2.73 mA). Three recorded attempts at the
specified core (AC-coupled PMOS gates biased below threshold, a tail mirror from VBN) and
why none fits 1.14 V are in `docs/notes/dco-l7-subthreshold.md`; the row stays on
`signoff/pending`.

## Design notes

- `docs/notes/dco-headroom.md`: a mirrored tail does not fit 1.14 V; self-biased core.
- `docs/notes/dco-pn-kick-fit.md`, `dco-pn-start.md`, `dco-pn-slow-gamma-dc.md`: the noise
  bench's kick fit, its start with a mirror-biased core, the slow DC term.
- `docs/notes/dco-extracted-shift.md`: the extracted cell 8 % low at the top; XCFIX 7.6 um.
- `docs/notes/dco-extracted-rfmode.md`, `docs/notes/loop-klu-extracted.md`: the extraction's
  RF core and Sparse's cost; the project's own extraction and KLU.
- `docs/notes/dco-layout-*.md`: the layout's failures (binary units, generator sizes,
  notches, small MIMs, the row, stale cells, substrate VSS).
- `docs/notes/dco-l7-subthreshold.md`: review L7's sub-threshold current-reuse devices and
  bias-set current, three attempts; none fits 1.14 V.
- `docs/notes/dco-top-frequency.md`: first tank at 5.5 GHz; fixed MIM, smaller units.
- `docs/notes/dco-trap-edges.md`: 20 ps edges on all fine lines stopped trap.
- `docs/notes/dco-hop-kick.md`: a coarse hop kicks the phase by up to 36 ps (row
  hop_kick), the kick rule for the model; `docs/notes/dco-hop-settle.md`: a hop's lines
  fitted from 2 ns after it missed 1 ps of the slow corner's settling.
- `docs/notes/dco-prop-acq-step.md`: shared tap saturated; one varactor a tap.
- `docs/notes/dco-device-budget.md`: 107 MOS cut to 60 for the loop deck; rppd-biased
  coarse switches, shared gate lines in the proportional cell, and three parking
  failures on the way.
