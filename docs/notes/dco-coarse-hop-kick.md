# dco: a coarse hop kicks the phase; the unit with its own gate driver

**Seen.** Review T1: on the extracted DCO a hop across the binary carry (31 <-> 32)
moved the phase by +23.5 / +18.3 ps at typ, -8.7 / -15.2 at slow and +35.8 / +31.8 at
fast, against a budget of 1 ps a hop (issue 13). The units were set through ~52 kOhm
rppd from the code lines into their switch nodes (tau ~1.2 ns), so a unit going in
(node discharging to 0 V) and one going out (node charging to VDD) changed along slow,
unequal RC edges.

**Method (all figures below).** A scratch deck under build/hop (not kept; bench dco's hop
deck, benches/dco_hop.sp, came later and hops the drawn cell): benches/dco.sp with the schematic cell, fine 16
unless stated, proportional cell parked (TRK = 0), code lines as PWL sources with
100 ps edges, trap at a fixed 5 ps step, 600 cycles of start-up before the first hop
(104 where VB was a source or there was no VB), 80 cycles a state (60 in the runs of
31 <-> 32 alone). Lines fitted to 40 rising zero crossings of OUTP - OUTN before the
change and to 40 from 5 ns after it; the kick is the after-line minus the before-line
at the code lines' mid-edge (positive: the edges come later, the DCO lost time).
Runs of 2026-12-22 on the working tree of branch wip-cunit (parent bd006df).

**Before: the code-line-biased unit (schematic, `old_C` runs).**

| hop | typ | slow | fast |
|---|---|---|---|
| 31 -> 32 / 32 -> 31 | +35.0 / +29.9 | -2.5 / -8.9 | +48.7 / +44.8 |
| 31 -> 40 / 40 -> 31 | +52.9 / +5.3 | +24.9 / -35.3 | +60.0 / +23.4 |
| 40 -> 41 / 41 -> 40 | +3.5 / -2.3 | +3.8 / -3.7 | +3.1 / -1.4 |
| 31,f23 -> 32,f10 / back | +34.9 / +29.6 | -2.1 / -9.6 | +48.7 / +44.5 |
| 40,f23 -> 41,f10 / back | +3.4 / -2.3 | +3.7 / -3.8 | +2.9 / -1.5 |

A kick of one sign both ways at a carry is a skew between the units going in and
those going out (0.1 ps for each ps at 31 <-> 32: 31 units of ~13 MHz at ~4.2 GHz);
opposite signs are the net step landing late.

**First redesign, and two new causes.** One inverter a unit cell (m = 2^k, W 0.5u/0.7u,
L 0.13u: 45 ps falling and 80 ps rising gate edges) driving the switch gate, the switch
nodes held by the same rppd at a DC level VB from a source follower. 31 <-> 32 at typ
came to -1.0 / +0.7 ps (VB ~0.17 V and still settling, `rd144_typ`), but:

1. *The RF phase at the switching moment.* The kick changed from hop to hop with the
   phase of the oscillation at the code change, with period half an RF cycle: with
   VB held at 0.10 V by a source it ran from -2.0 to +4.3 ps over six phases at typ
   (`vb0.10_typ`), and from -2.1 to -6.2 ps at slow (`ph0_slow`, `ph120_slow`). An
   out unit's switch nodes swing about +-0.37 V against each other; a switch that
   closes within a fraction of a cycle equalises them and dumps that charge into the
   tank at one phase, a step of the tank voltage whose phase effect goes as sin 2 theta.
   The tank's amplitude fell by 3.5 % at typ and 12.8 % at slow in the cycle after a
   carry (`inst_C`).
   *Fix:* the drivers at L = 0.39u (75 ps falling, 135 ps rising at typ, 10-90 %)
   spread a switch's closing over about half an RF cycle, where sin 2 theta averages
   out: over twelve phases at typ the spread fell to -7.8 to -6.0 ps (`l39_0_typ`,
   `l39_120_typ`, VB 0.166 V), the mean then set by the skew alone.
2. *The skew, which moves with the corner.* The skew's balance moves with VB, about
   -55 ps/V on the kick at slow (L 0.13u drivers: VB 0.10, 0.166, 0.23 V gave means
   of -1.2, -4.3, -8.4 ps, `vb0.10_slow`, `ph*_slow`, `vb0.23_slow`; the final
   drivers: VB 0.04 and 0.10 V gave +0.3 and -3.1 ps, `l39vb0.04_slow`, `wp1.2_slow`),
   and with the driver's P/N ratio (L 0.39u drivers at typ, VB
   0.10 V: PMOS 0.7u -3.9 ps, 1.2u -0.3 ps, 1.6u +1.3 ps). With PMOS 1.2u and VB held
   at 0.10 V the 31 <-> 32 means were -0.3 at typ, -3.1 at slow, +3.7 at fast
   (`wp1.2_C`): the balance wants VB at ~0.10 V at typ, ~0.045 V at slow (VB 0.04 V:
   -1.3 to +1.5 ps, `l39vb0.04_slow`) and ~0.15 V at fast.
   *Partial fix:* VB from a follower (W 0.67u L 0.26u at ~20 uA/um, sunk by a copy of
   bias_cgm's VBN reference) whose Vgs rises with Vth and temperature: 98, 83 and
   134 mV at typ, slow and fast while oscillating. That meets typ and fast on the carry
   alone but leaves slow about 40 mV high. The sink, near triode at VB ~0.1 V and more
   so at slow, weakens the fall there.

**After: the first attempt's bank (then analog/dco_coarse_gd.sp, later drawn as analog/dco.sp's dco_coarse on branch wip-draw, replaced by the third attempt's bank since; `final_typ`, `gen4_slow`, `final_fast`).**
The slow run is of the same coarse bank with the acquisition taps' CS still at 1.6u (the
proportional cell is parked in these runs).

| hop | typ | slow | fast |
|---|---|---|---|
| 31 -> 32 / 32 -> 31 | -0.96 / +1.00 | -1.79 / -3.34 | -0.48 / -0.81 |
| 31 -> 40 / 40 -> 31 (twice) | +4.29 / -1.46, +4.09 | +3.52 / -6.77, +2.67 | +4.08 / -1.63, +3.98 |
| 40 -> 41 / 41 -> 40 | +0.33 / -0.37 | +0.51 / -0.56 | +0.27 / -0.27 |
| 31,f23 -> 32,f10 / back | -1.43 / -1.81 | -2.74 / -2.21 | +3.00 / -0.57 |
| 40,f23 -> 41,f10 / back | +0.18 / -0.42 | +0.35 / -0.59 | +0.10 / -0.30 |

**Not met: at most 1 ps a hop.** The hops the locked loop makes (one code, with or
without the fine bank's jump) reach 2.02 ps at typ, -3.34 ps at slow (the skew, VB
~40 mV high) and +3.00 ps at fast: the RF-phase part is still +-1 to 2 ps with 135 ps
gate edges (the same hop, 31,f23 -> 32,f10, gave -1.09 and -1.43 ps at typ in two runs
whose hops fell at other phases, `gen4_typ` and `final_typ`, and +1.89, -1.45, +2.02 ps
at three more, its way back -0.53, -0.52, -0.07 ps, `finalph60_typ`: 2.0 ps at typ
over the phases run). Against the
code-line-biased unit the carry's kick is 30 to 60 times smaller at typ and fast and
3 times at slow. The 31 <-> 40 hops, which only the band search makes, carry a net 9
units that land ~100 ps after the code lines' mid-edge (0.028 ps a ps), hence their
+-2 to 7 ps.
VB alternatives tried at their DC operating point only (the bank alone, tank nodes at
0.6 V, `build/dc`, VB at typ / slow / fast in mV): the attempt's follower 98 / 83 / 135;
its divider's lower arm in rhigh (0.5u x 16u) 103 / 71 / 136; a 6.7 kOhm sink in place
of MVK 91 / 70 / 124; MVK doubled, W 0.3u 43 / 33 / 64. The follower's Vgs falls at
slow (125 C outweighs ss) and so holds VB up there; the divider's own supply scaling
and the rppd/rhigh tempco do most of the fall. None reaches ~45 mV at slow with ~100 at
typ. The rhigh arm's hop runs (`rh16_typ`, `rh16_slow`): one-code hops -0.90 / +0.46
and -1.97 / -1.27 ps at typ, -1.96 / -2.13 and +0.05 / -2.83 ps at slow, within the
RF-phase scatter of the attempt's; not adopted.
Next: a VB that follows the balance over the corners (~100, ~45, ~150 mV: ~0.55 to
0.8 mV/K if it were temperature alone; a reference with the slope of a weak-inversion
diode, or a sink that stays saturated at 40 mV), slower gate edges still (a closing
spread over a whole RF cycle) with the P/N ratio re-balanced, and the RF-phase part
measured over more phases at every corner: in the loop a hop comes at a fixed delay
after a clk_fb edge, so its RF phase is fixed, but not known at design time.

**Fine bank (issue 13, item 3).** The fine lines still drive the varactors' channels
directly. A fine-only jump of 13 units lands within -35 to +26 ps of the code lines'
mid-edge (rising lines early, falling late; typ and slow, `inst_C`), and a one-code
coarse step 105 to 120 ps after it at typ, 145 to 160 ps at slow and ~100 ps at fast
(from the one-bit hops 40 <-> 41: kick x f / step, `final_typ`, `gen4_slow`,
`final_fast`). In a hop (coarse +1, fine -13) the coarse change therefore lands ~100
to 160 ps after the fine one, which alone is worth ~0.3 to 0.5 ps
(13 MHz x 130 ps / 4.2 GHz) of the hop's kick; the model can carry it as that delay.
Making them land together would need a delay in each of the 32 fine lines (64 MOS for
inverter pairs), which the loop deck can't afford; not done.

**What the switch costs (one unit, small-signal at 4 GHz, `build/unitac`, VB 0.105 V).**

| | in: C, Q | out: C, Q | step |
|---|---|---|---|
| code-line unit, typ | 6.974 fF, 26.8 | 2.444 fF, 14.0 | 4.531 fF |
| new unit, typ | 6.978 fF, 30.8 | 2.690 fF, 17.3 | 4.288 fF |
| code-line unit, slow | 7.630 fF, 17.7 | 2.530 fF, 15.4 | 5.100 fF |
| new unit, slow | 7.637 fF, 20.0 | 2.816 fF, 19.2 | 4.820 fF |
| code-line unit, fast | 6.305 fF, 35.0 | 2.352 fF, 13.0 | 3.953 fF |
| new unit, fast | 6.307 fF, 41.6 | 2.569 fF, 15.9 | 3.739 fF |

The 4u switch (3u before) at Vgs = VDD - VB keeps a lower on-resistance, so the unit's
Q rises in and out; its larger junction and overlap, at 0.1 V rather than VDD, add
~0.25 fF of off capacitance: the step falls ~5 % and the span with it. The bank adds
14 MOS (60 -> 74 in the cell) and ~27 uA at typ for VB.

**Where it stood** (before the third attempt, "Drawn (the third attempt)" below). The bank was kept apart in a file of its own (analog/dco_coarse_gd.sp; drawn on branch wip-draw, replaced by the third attempt since) and was not drawn:
analog/dco.sp's code-line-biased dco_coarse stays what layout/dco.tcl draws, what every
bench simulates and what the loop holds, since the schematic misses the 1 ps budget
(row hop_kick, on `signoff/pending` with the drawn cell's figures). This is the
first recorded attempt at that row.

## Second attempt

**Tried.** The unit's gate driven through a resistor: an inverter W 1u/2u L 0.13u a unit
(m = 2^k) into rhigh 0.5u x 11u (~30 kOhm) on the switch gate, so both gate edges are
RC-shaped and pass the switch's threshold at ~2 to 3 V/ns (cause 2); VB first from an
ideal source to find the balance, then from DC references (cause 1). Switch, unit
capacitors and node resistors as in the first attempt.

**Method.** As above, in build/hop2 (scratch, not kept): benches/dco.sp's DUT with
dco_coarse swapped for the candidate, fine 16 (31,23 <-> 32,10 and 40,23 <-> 41,10
for the fine jump), 60 cycles a state, 5 ps steps, 100 ps code edges; four runs a
corner with the hops shifted by 0, 62, 125 and 188 ps (a quarter RF cycle each), so
every one-code hop is met at four or more RF phases. Runs of 2026-12-22 on branch
wip-cunit (parent 56f5d16). Kicks in ps, positive: the DCO lost time.

| run (gate R, VB) | typ | slow | fast |
|---|---|---|---|
| 11u, VB 80 / 140 mV (`fx08`, `fx14`): carry means | +14.8 / +7.2 | | |
| 11u, VB 140 / 200 mV (`fx14`, `fx20`): carry means | | -2.8 / -12.4 | |
| 11u, VB 200 / 260 mV (`fx20`, `fx26`): carry means | | | +7.5 / +1.8 |
| balance VB, from the above | 197 mV | 122 mV | 280 mV |
| 11u, VB ideal at balance, 4 phases (`bal_*`): largest one-code hop | 1.34 | 1.68 | 1.23 |
| of which 40 <-> 41 (the net step landing late) | +0.78 / -0.83 | +0.88 / -0.93 | +0.60 / -0.66 |
| 5u, VB 197 mV, 2 phases (`r5_typ`) | 1.50 | | |
| 3u, VB 197 mV, 2 phases (`r3_typ`) | 1.84 | | |
| 11u, VB of the file (PMOS stack), 4 phases (`file_*`) | +3.27 | -6.02 | +4.96 |

**What it showed.**
1. *The RF-phase part is gone with slow gates.* With 11u the same hop moves by
   +-0.2 to 0.5 ps over the phases (first attempt: +-1 to 2 ps). Faster gates bring it
   back (5u: 31,f23 -> 32,f10 from -0.24 to +1.50 ps; 3u: -1.38 to +1.34 ps).
2. *But a slow gate lands the net step late.* The gate crosses the threshold ~250 ps
   after the code lines' mid-edge, so a one-code hop (net one unit, ~13 MHz) kicks
   +-0.003 ps for each ps of it: +-0.8 ps at 11u, +-0.4 at 5u. The fine bank's jump does
   not change this (the fine varactors switch at the code edge; the late part is the
   coarse net step in both kinds of hop). Even with VB ideal at every corner no gate
   resistor tried meets 1 ps: slow edges fail on the delay, fast ones on the RF phase.
3. *The skew's balance moves more.* The carry's kick moves -127, -160 and -93 ps/V with
   VB at typ, slow and fast (first attempt -55), and its balance moves from 122 mV at
   slow to 280 mV at fast (158 mV; first attempt ~45 to ~150). The gate edges cross at
   0.65 / 0.575 / 0.67 V (typ / slow / fast) and the switch's effective threshold above
   VB is 0.45 / 0.45 / 0.39 V: both move, so no single DC quantity follows.
4. *A linear gate capacitor does not help.* cap_cmim 2.5u x 2.5u on each gate with
   rhigh 5u (`c3fx14`): the corner spread of the kick at VB 140 mV grew (typ +6.9, slow
   -5.3 against +7.2 and -2.8) and the delay with it (40 <-> 41 +-0.9 to 1.2 ps).
5. *A speed-up capacitor across the gate resistor fails.* cap_cmim 1.5u and 2u
   (`cf15_typ`, `cf20_typ`): the gate jumps on the nonlinear gate capacitance, most
   when off, so rise and fall part (a -1 to -2 ps shift), the RF part returns (-2.8 to
   +0.7 ps at 2u) and the delay falls only to +-0.7 ps.
6. *VB references (DC, build/hop2/dc, the bank's own targets 197 / 122 / 280 mV):*
   follower VM - Vgs (L 0.13u, rppd or rhigh sink, VM 0.5 to 0.6 VDD) moves -20 / +30 mV
   from typ; a weak-inversion NMOS diode with a resistive tap -6 / +15 mV; two or three
   PMOS diodes or a PMOS and an NMOS diode from VDD with rppd or rhigh sinks at most
   -36 / +61 mV (two PMOS W 3u L 0.13u on rhigh 0.5u x 6u: 174 / 138 / 235 mV DC, the
   file's). Estimated from the slopes, the best leaves 3.7 to 4.2 ps; measured in the
   bank it settled at ~185 / ~150 / ~236 mV (the switch nodes' leakage at 125 C pulls
   it, and it still drifts ~10 mV over the first 100 ns at slow), for +3.27 / -6.02 /
   +4.96 ps.

**Cost, for the record (`build/unitac`, VB 180 / 150 / 236 mV).** Unit Q in / out
26.5 / 17.1 at typ, 18.1 / 19.0 at slow, 33.1 / 15.6 at fast (code-line unit 26.8 /
14.0, 17.7 / 15.4, 35.0 / 13.0); step 4.30 / 4.82 / 3.75 fF (code-line 4.53 / 5.10 /
3.95). Range on the schematic 3.840 - 4.691, 3.710 - 4.615 and 3.977 - 4.748 GHz at
typ, slow and fast, steps 62 -> 63 of 16.6, 18.3 and 14.3 MHz (the schematic runs ~4 %
above the extracted cell). 20 MOS (as the first attempt), ~11 uA for VB.

**Not met, and worse than the first attempt** at every corner with a realisable VB
(3.3 / 6.0 / 5.0 ps against 2.0 / 3.3 / 3.0). The first attempt, the better one, was kept
(then analog/dco_coarse_gd.sp; drawn on branch wip-draw, replaced by the third attempt since); this one's devices are those listed under "Tried" and in item 6
(VB: two PMOS diodes W 3u L 0.13u from VDD on an rhigh 0.5u x 6u sink, the 1 pF
decoupling kept). Neither was drawn then (the first is now, "Drawn: the first attempt" below, and the third replaced it, "Drawn (the third attempt)"). Second
recorded attempt at row hop_kick.

**Next.** The trade in (1) and (2) is one of the closing's spread against its delay,
and (3) grows with the spread; a DC VB can't close it. Ways left: (a) take the delay
out of the row's way by making the fine and coarse steps land together: the same RC
on the 32 fine lines (32 resistors, no MOS), so a real hop (coarse +1, fine -S) moves
the frequency by its residue only at the late instant (hops without a fine jump keep
+-0.8 ps); or the model carries the bank's delay (issue 13 item 2), which is the row's
and the lead's call; (b) a VB servo from a replica that sees the balance itself (a
replica unit pair toggled in and out, or the switch nodes' swing), since both the edge
crossing and the switch's threshold over VB (which depends on the swing) move;
(c) a unit whose closing is spread in the switch rather than the gate (e.g. a series
resistor in the switch path sized to ~1/(wC) during the transition).

## Third attempt

**Tried.** Two changes to the first attempt's unit (driver, switch, capacitors and node
resistors as there), each aimed at one of its two causes:
1. *The RF phase, cancelled rather than spread.* Each bit from 1 to 5 is split into two
   equal halves: half A's drivers take the code line directly, half B's through an rppd
   in series with the driver's input, which moves its gate edges by about a quarter RF
   period. The RF-phase part of a closing goes as sin 2 theta, so B's is A's with the
   opposite sign and the two cancel; bit 0 (one unit) stays whole. The drivers keep the
   first attempt's L = 0.39u, so the net step's delay stays what it was there (one-bit
   hops +-0.3 to 0.5 ps) instead of the second attempt's ~250 ps.
2. *A VB the balance can follow.* The balance VB moves with the drivers' P/N ratio as
   well as with the corner. With the PMOS at 1.2u it wants ~100 / ~49 / ~165 mV at
   typ / slow / fast (this attempt's split bank, ideal VB); no DC reference among ~2700
   two- and three-diode stacks on rhigh sinks (build/hop3/dc, DC) came closer than 17 mV
   to it at every corner (best: two NMOS diodes, 102 / 65 / 148 mV). With the PMOS at
   2.4u it wants ~209 / ~173 / ~272 mV, and VDD - Vgs(NMOS diode) - |Vgs(PMOS diode)| on
   an rhigh sink gives 211 / 174 / 274 mV at DC: VDD's -60 / +60 mV carries the move and
   the diodes' drop stays within a few mV over the corners (rhigh's negative tempco raises
   their current at 125 C). The wider PMOS also lowers the kick's slope against VB: -34 /
   -51 / -25 ps/V at typ / slow / fast (first attempt ~-55 at slow).

**Method.** As the second attempt's, in build/hop3 (scratch, not kept): benches/dco.sp's
DUT (analog/dco.sp with dco_coarse swapped for the candidate, coils of
analog/dco_tank.sp, benches/dco_hop.sp's deck) through the settings (31, 16), (32, 16),
(31, 16), (31, 23), (32, 10), (31, 23), (40, 23), (41, 10), (40, 23), (40, 16), (41, 16),
(40, 16) with no restart (benches/hops.py run_hops, its fit: 40 rising zero crossings of
OUTP - OUTN before the change and 40 from 5 ns after it, the kick at the code lines'
mid-edge, positive: the DCO lost time), fine 16, the proportional cell parked, 100 ps
code edges, trap at a fixed 5 ps step, 600 cycles of start-up where VB comes from the
generator (200 where it is a source), ~70 cycles a state; the corners' headers of
benches/spice.py. Each corner's bank ran with the hops shifted by 0, 31, 62, 94, 125 and
188 ps (runs `F_<corner>_p<shift>`): eighth-cycle steps, so the sin 2 theta part is met
at four values of 2 theta a half-turn apart (the quarter-cycle shifts alone, 0 / 62 / 125 /
188, meet it at only two: p0 and p125 give the same kicks within 0.1 ps, as do p62 and
p188). VB read from the runs' waveforms. Runs of 2026-12-22 on branch wip-cunit3 (parent
198dc6e), one ngspice thread a run, at most four at a time.

**On the way (typ unless stated; VB from a source; kicks in ps, the largest one-code hop
over the phases run).**

| bank | phases | worst | carry mean | 40 -> 41 / 41 -> 40 |
|---|---|---|---|---|
| first attempt's drivers (L 0.39u, PMOS 1.2u), VB 100 mV (`A1_vb0.10`, `t0`) | 2 | 2.10 | -0.29 | +0.33 / -0.39 |
| all drivers L 0.6u, VB 100 mV (`L0.6_vb10`) | 4 | 2.38 | -1.41 | +0.45 / -0.54 |
| all drivers L 0.8u (`L0.8_vb10`) | 4 | 3.78 | -2.64 | +0.58 / -0.71 |
| all drivers L 1.0u (`L1.0_vb10`) | 4 | 5.50 | -4.10 | +0.74 / -0.92 |
| halves: B with L 0.65u drivers, VB 100 / 70 mV (`S0.65_*`) | 4 | 2.33 / 1.56 | -1.05 / +0.48 | +0.33 / -0.38 |
| halves: B through rppd 0.5u x 22u (`D22_vb0.10`) | 1 | 2.03 | +0.62 | +0.36 / -0.38 |
| halves: B through rppd 0.5u x 11u (`D11_vb0.10`) | 2 | 1.11 | -0.17 | +0.32 / -0.39 |
| halves: B through rppd 0.5u x 14u (`D14_vb0.10`) | 2 | 0.90 | -0.14 | +0.33 / -0.39 |
| the same, slow, VB 45 / 70 mV (`D14_slow_*`) | 2 | 1.41 / 2.15 | +0.25 / -1.20 | +0.50 / -0.54 |
| the same, fast, VB 150 mV (`D14_fast_vb0.15`) | 2 | 1.33 | +0.70 | +0.21 / -0.24 |
| the same, VB of two NMOS diodes W 0.3u L 1u on rhigh 0.5u x 9u, m=8 (97 / 61 / 142 mV while oscillating; `G8D14_*`) | 1 / 2 / 2 | 0.71 / 1.75 / 1.69 | +0.14 / -0.54 / +1.07 | |
| PMOS 2.4u, rppd 8u, VB 150 / 250 mV (`W24_typ_*`) | 2 | 2.83 / 2.21 | +2.04 / -1.40 | +0.33 / -0.34, +0.26 / -0.39 |
| the same, slow, VB 100 / 200 mV (`W24_slow_*`) | 2 | 4.73 / 2.14 | +3.72 / -1.35 | +0.54 / -0.46, +0.46 / -0.55 |
| the same, fast, VB 200 / 300 mV (`W24_fast_*`) | 2 | 2.64 / 1.17 | +1.80 / -0.70 | +0.23 / -0.24, +0.19 / -0.25 |

Slowing every driver (L 0.6 to 1.0u) narrows the RF-phase spread but adds the net step's
delay and moves the balance; B halves with slower drivers (L 0.65u) do not cancel A's part,
since their closing is not A's shifted but a different shape. B halves through an input RC
keep A's edge and shift it: 14u (~7 kOhm a unit) cancels best of the three lengths run
at PMOS 1.2u, and 8u (4.2 kOhm) with the 2.4u PMOS's larger input (1.7 times the gate
area) keeps about the same RC; other lengths were not run with the 2.4u PMOS.
The W24 pairs give the balance by interpolation: 209 / 173 / 272 mV.
A generator of m=1 (~3 uA, `G1D14_*`) sat ~20 mV (typ) to ~35 mV (slow) above its DC value
while oscillating (carry means -1.0 and -2.8 ps); at m=8 VB while oscillating is its DC
value within 1 mV (`G8D14_*`, `F_*`).

**The bank (build/hop3/final/dco_coarse_gd.sp, committed as analog/dco_coarse_gd.sp on wip-cunit3; analog/dco.sp's dco_coarse since it is drawn, with an rppd sink: "Drawn (the third attempt)" below).**
- Unit (both halves): cap_cmim 3u x 3u from each tank node to a switch node; switch
  sg13_lv_nmos W 4u L 0.13u; driver inverter sg13_lv_nmos W 0.5u / sg13_lv_pmos W 2.4u,
  both L 0.39u, one a unit (m = the instance's units); rppd 0.5u x 100u from each switch
  node to VB.
- Half B's unit only: rppd 0.5u x 8u (4.20 kOhm at typ, DC) from the code line to its
  driver's input, one a unit (m = the instance's units).
- Bits: bit k (k = 1..5) is an A instance of 2^(k-1) units and a B instance of 2^(k-1)
  units on the same code line; bit 0 is one A unit.
- VB: sg13_lv_nmos diode W 0.5u L 0.5u from VDD, under it a sg13_lv_pmos diode W 4u
  L 0.8u (bulk at VDD) whose drain is VB, rhigh 0.5u x 30u from VB to VSS, all m=8
  (the sink 12.2 kOhm at typ); cap_cmim 4 x 13u x 13u (~1 pF) on VB. The port VBN stays
  (unused), so the bank drops in where the first attempt's did.

**Result (`F_typ_p*`, `F_slow_p*`, `F_fast_p*`; VB while oscillating 210 / 174 / 274 mV).**
Each one-code hop's kick, ps, over the six phases: its range and (bold) its largest size.

| hop | typ | slow | fast |
|---|---|---|---|
| 31 -> 32 | +0.38 .. +0.83 (**0.83**) | +0.50 .. +0.93 (**0.93**) | -0.11 .. +0.93 (**0.93**) |
| 32 -> 31 | -0.63 .. -0.09 (**0.63**) | -0.78 .. -0.39 (**0.78**) | -0.78 .. +0.12 (**0.78**) |
| (31, 23) -> (32, 10) | +0.12 .. +0.63 (**0.63**) | +0.55 .. +0.93 (**0.93**) | -0.07 .. +0.82 (**0.82**) |
| (32, 10) -> (31, 23) | -0.74 .. -0.33 (**0.74**) | -0.87 .. -0.50 (**0.87**) | -0.93 .. +0.15 (**0.93**) |
| (40, 23) -> (41, 10) | +0.16 .. +0.23 (**0.23**) | +0.31 .. +0.43 (**0.43**) | +0.04 .. +0.17 (**0.17**) |
| (41, 10) -> (40, 23) | -0.45 .. -0.38 (**0.45**) | -0.58 .. -0.47 (**0.58**) | -0.38 .. -0.28 (**0.38**) |
| 40 -> 41 | +0.27 .. +0.31 (**0.31**) | +0.45 .. +0.49 (**0.49**) | +0.16 .. +0.24 (**0.24**) |
| 41 -> 40 | -0.38 .. -0.32 (**0.38**) | -0.53 .. -0.47 (**0.53**) | -0.30 .. -0.22 (**0.30**) |
| largest one-code hop | **0.83** | **0.93** | **0.93** |

The 31 -> 40 hop (five bits flip, a net 9 units; only the band search makes it) kicks
+3.47 to +3.88 ps at typ, +5.15 to +5.52 at slow and +2.29 to +3.04 at fast, as before the net step's delay times its size.

**Cost.** 35 MOS in the bank (11 unit instances of 3, two diodes; first attempt 20,
dco_coarse 6): the DCO cell from 60 to 89 in the loop deck, and 5 rppd input resistors.
VB draws 17 uA at typ (14 at slow, 25 at fast; first attempt ~27 uA at typ). One unit at
4 GHz (`build/hop3/ac`, the note's small-signal method at VB 211 / 174 / 274 mV):

| | in: C, Q | out: C, Q | step |
|---|---|---|---|
| typ | 6.971 fF, 24.7 | 2.673 fF, 17.0 | 4.298 fF |
| slow | 7.626 fF, 17.1 | 2.802 fF, 19.0 | 4.824 fF |
| fast | 6.302 fF, 30.4 | 2.547 fF, 15.5 | 3.755 fF |

(first attempt at VB 0.105 V: in Q 30.8 / 20.0 / 41.6, out 17.3 / 19.2 / 15.9, step
4.288 / 4.820 / 3.739 fF): the step is the first attempt's; with VB ~0.1 V higher the
switch's Vgs is lower and the in-state Q falls from 30.8 to 24.7 at typ (26.8 for
dco_coarse's unit), 17.1 at slow (17.7), 30.4 at fast (35.0).
Range on the schematic (fine 16, runs `R_<corner>`, codes 0 -> 31 -> 63): 3.855 - 4.666 GHz
at typ, 3.724 - 4.592 at slow, 3.994 - 4.721 at fast (first attempt: top 4.697 GHz at typ;
second: 3.840 - 4.691 at typ).

**Where it stands.** On the schematic every one-code hop of the row's plan (31 <-> 32 and
40 <-> 41, each with and without the fine jump) kicks at most 0.83 / 0.93 / 0.93 ps at
typ / slow / fast over six RF phases a hop, within the 1 ps of row hop_kick, against the
first attempt's 2.0 / 3.3 / 3.0. It is the first bank to do so, but not with margin, and
only where measured:
- the margin is 0.07 ps at slow and fast; the largest kicks are the carry's, its net
  step's delay (+-0.3 to 0.5 ps, the 40 <-> 41 rows) plus what is left of the RF-phase part
  (the carry's kicks spread by 0.4 to 0.55 ps peak to peak over the phases at typ and
  slow, 0.9 to 1.0 at fast) plus the skew left by
  VB, which sits within 3 mV of balances that were interpolated from two VB a corner
  (-34 / -51 / -25 ps/V: 0.1 to 0.15 ps);
- the halves' delay is an RC fixed in time, a quarter period at ~4.2 GHz, where these hops
  ran on the schematic; the loop locks at 4.0 GHz on the drawn cell (~4 % below the
  schematic), and the cancellation falls off as the frequency moves from the RC's
  quarter period. One check at a lower code: the five-bit carry 15 <-> 16 (15 units
  in, 16 out) at 4.01 GHz at typ and 3.89 GHz at slow, up and back and with the fine
  jump (15, 23) <-> (16, 10), four phases (0, 31, 62, 94 ps; runs `X15_<corner>_p*` of
  the committed file): at most 0.76 ps at typ and 0.80 at slow (fast not run);
- VB recovers slowly from a many-unit hop: 31 -> 40 pulls it down by ~12 mV at typ and
  ~11 at slow, back within 2 mV after ~40 ns (a hop in that time is shifted by up to
  ~0.4 ps at typ, ~0.55 at slow; in the plan (40, 23) -> (41, 10) comes ~18 ns after it,
  VB ~6 mV low), and 31 -> 63 by ~30 to 40 mV; one-code hops move it by 1 to 2 mV;
- the fine jump changes a carry's kick by up to 0.5 ps either way (the fine lines switch
  at the code edge, the coarse net step ~100 ps later); the fine lines through an RC
  (direction (a)) were not tried;
- not run: mismatch or Monte Carlo, supply steps, the loop with this bank.
The row is judged on the extracted drawn cell, which still holds dco_coarse: it stays
pending with the drawn cell's figures until this bank is drawn and bench dco hops it;
the drawn wiring will move the halves' delay and the balance, so the bench's figures
decide. Third and last recorded attempt at row hop_kick in issue 13.

## Drawn: the first attempt (replaced by the third)

**What was drawn** (branch wip-draw, 2026-12-22). The first attempt's bank, its devices
and sizes unchanged, is analog/dco.sp's dco_coarse / dco_cunit (dco_coarse gains VBN,
the dco's VBN port feeds it) and layout/dco.tcl draws it: in each 5 um row the 4u switch
on the axis, its gate driver just outside the tank buses (NMOS at x = -9, PMOS at +9),
the row's G line on Metal4 across both buses to the switch's gate, the resistors outward
to VB columns at the rows' ends; the VB generator (divider, CVM, follower, sink, 1 pF)
below the bank (layout/README.md). `signoff run signoff/dco.toml`: SIGNOFF PASS (DRC,
LVS against analog/dco.sp, extraction, tank_wiring 160.29 fF against 180). A first
drawing (3d002b7, also SIGNOFF PASS) put the drivers at the rows' ends, 111 um out; its
G lines loaded each driver with 10 to 18 fF of wiring, ~3 times the switch's gate
(docs/notes/dco-gate-line-load.md); the drawing at 82054c4 has 4.0 to 4.5 fF.
The benches' first windows now wait 600 cycles for VB to settle from `uic`
(docs/notes/dco-vb-start.md).

**Extracted hops** (bench `dco`, `signoff sim signoff/shrewdclock.toml dco --corner C
--out build/runs/sim_dco_C` on the working tree of branch wip-draw, 2026-12-22; its hop
method as in docs/notes/dco-hop-kick.md; ps, positive: the edges after the hop late):

| hop | typ | slow | fast | typ, first drawing | slow, first drawing | typ, first drawing, 104-cycle start |
|---|---|---|---|---|---|---|
| carry_up 31 -> 32 | -2.93 | -4.24 | -1.61 | -4.42 | -8.37 | -8.00 |
| carry_down 32 -> 31 | -2.17 | -4.47 | -2.62 | -1.27 | -2.89 | -3.49 |
| carry_jump_up (31, 16) -> (32, 16 - S) | -1.78 | -3.12 | -0.03 | -4.49 | -8.37 | -5.75 |
| carry_jump_down | -3.29 | -4.86 | -2.12 | -1.90 | -3.15 | -2.06 |
| one_bit_up 40 -> 41 | +0.23 | +0.39 | +0.15 | +0.46 | +0.79 | +0.49 |
| one_bit_down 41 -> 40 | -0.30 | -0.50 | -0.24 | -0.60 | -0.95 | -0.62 |
| fine_jump_up (40, 16) -> (41, 16 - S) | +0.18 | +0.27 | +0.06 | +0.42 | +0.64 | +0.32 |
| fine_jump_down | -0.44 | -0.52 | -0.27 | -0.69 | -1.06 | -0.72 |
| S at (31, 32) / at (40, 41), fine units | 9 / 9 | 10 / 11 | 7 / 8 | 10 / 10 | 11 / 11 | 11 / 10 |
| span 31 -> 40 (cross-check) | +1.06 | +0.54 | +0.72 | -0.29 | -1.99 | -1.17 |
| **hop_kick_ps** (limit <= 1) | **3.29** | **4.86** | **2.62** | 4.49 | 8.37 | 8.00 |

(Run folders: build/runs/sim_dco_typ, sim_dco_slow, sim_dco_fast; the first drawing's
sim_dco_typ_first, sim_dco_slow_first; the last column sim_dco_typ_start104, the first
drawing with the old 104-cycle start, whose first hops met VB still falling.) Against
the code-line-biased unit drawn before (23.51 / 14.93 ps, docs/notes/dco-hop-kick.md)
the row's figure is 7 times smaller at typ, 3 times at slow and 14 times at fast
(35.80 ps), and the one-bit hops fall from +-1.3 to 3.3 ps to +-0.15 to 0.5 ps; still
over 1 ps at every corner. The carry kicks are now of
one sign both ways (mean -2.5 ps at typ, -4.2 at slow, -2.1 at fast), which this note
reads as the skew between the units going in and those going out (section "Before";
negative both ways: the units going out take effect before those going in, the tank
runs fast meanwhile), more so in the drawn cell than on the schematic (whose 31 <-> 32 means
were ~0 at typ, -2.6 at slow and -0.6 at fast), the extracted gate wiring and the switch
nodes' wiring being what the schematic lacks. Not run: the model with the new kicks
(benches/hops.py kick_for_hop reads them as the bench prints them), the loop.

**Next.** Re-balance the drivers' P/N ratio (or VB) on the extracted cell; the layout
keeps the sizes as parameters at the head of the dco_cunit section of layout/dco.tcl
(`cu(...)`, `vbg(...)`), so a change of driver sizes or of the VB generator is a change
of those lines and a rerun of `make layout` and `signoff run signoff/dco.toml`.

## Drawn (the third attempt)

**Drawn.** analog/dco.sp's dco_coarse is the third attempt's bank since branch wip-draw3
(b6c3aa3, 2026-12-22), with one change from analog/dco_coarse_gd.sp (wip-cunit3, 53b3f4c): the VB sink is rppd
0.5u x 200u (m=8) instead of rhigh, which is not among the specification's devices, with
the diodes searched again for it (MG1 NMOS 0.4u / 1u, MG2 PMOS 8u / 1u, m=8; the lead's
DC search of 2026-12-22: VB 207.9 / 177.0 / 275.6 mV at typ / slow / fast at DC, against
the rhigh version's 210.8 / 174.2 / 273.8 and the balance's ~209 / ~173 / ~272).
layout/dco.tcl draws it with the kit's generators and box/paint: each of bits 1 to 5 as an
A half (dco_cunit) and a B half (dco_cunitd) of 2^(k-1) unit rows, the B rows with their
rppd 0.5u x 8u on the PMOS gate's line and the bit's code column beside them; drivers'
PMOS 2.4u; the diode VB generator below the bank in place of the first attempt's divider,
follower and sink (layout/README.md). `signoff run signoff/dco.toml`: SIGNOFF PASS (DRC,
LVS, pex, row tank_wiring 160.21 fF of at most 180). Extracted wiring a unit: G ~4 fF
(as the first attempt's drawing), the B halves' CKD ~3.6 fF beside the drivers' ~12 fF
of gate (estimated from its area), C[k] ~2 fF.

**Extracted, typ** (`signoff sim signoff/shrewdclock.toml dco --corner typ`, branch
wip-draw3 at b6c3aa3, whose bench decks' comments 535c3e0 edited during the run
(comments only), 2026-12-22, 13.5 minutes, run folder
build/signoff/shrewdclock.sim.dco/spec/dco/typ; slow and fast not run): the carry sits at
3.95 GHz (31, fine 16) and the one-bit pair at 4.03 GHz, kicks in ps:

| hop | kick |
|---|---|
| 31 -> 32 (fine 16) | -1.22 |
| 32 -> 31 | -1.72 |
| (31, 16) -> (32, 8) | -0.86 |
| (32, 8) -> (31, 16) | -1.56 |
| 40 -> 41 (fine 16) | +0.22 |
| 41 -> 40 | -0.30 |
| (40, 16) -> (41, 7) | +0.12 |
| (41, 7) -> (40, 16) | -0.33 |
| 31 -> 40 (not in the row) | +1.42 |
| hop_kick_ps | **1.72**, row hop_kick missed (at most 1) |

against 23.51 ps for the code-line-biased cell at typ (CI of 2711231) and 0.83 ps for this
bank on the schematic. The one-bit hops keep their schematic size (+0.22 / -0.30 against
+0.27..+0.31 / -0.38..-0.32); the carry's kicks are both negative, up and down alike,
where on the schematic they had opposite signs (+0.38..+0.83 / -0.63..-0.09). The bench
hops at one RF phase a hop, so this run does not tell a part that follows the RF phase
from one that does not. Not known yet, and not run: whether the drawn B halves' extra
input capacitance (~30 % on CKD) or the carry's lower frequency (3.95 GHz against the
~4.2 GHz where the halves' delay was set, the note's "Where it stands") leaves the
RF-phase parts uncancelled, or the drawn wiring moves the balance VB; the carry at more
RF phases on the extracted cell would tell. Row hop_kick stays missed on the drawn cell
(docs/notes/dco-hop-kick-third-drawn.md).

**Cost in the loop deck** (by hand, 2026-12-22: `python3 benches/loop.py --corner typ
--cycles 24 --dir <run>` with SIGNOFF_HEADER / SIGNOFF_NETLIST / SIGNOFF_CORNER set to a
header of spice.corner_header('typ') with the bondpad library and analog/coil_pi.sp, and
the tree's build/extracted/dco_merged.spice with the other blocks' schematics, as
signoff gives them: by hand without them the bench reads analog/dco.sp, the schematic;
each tree's own `make layout`; one ngspice thread, beside two other ngspice runs; runs
/tmp/h4_main/loop_main and /tmp/h4_main/loop_draw3, not kept). Neither run locks in 24
cycles (not its aim):

| tree | DCO's MOS (merged) | loop deck's transient | a reference cycle | time points | whole run (probe, logic, deck) |
|---|---|---|---|---|---|
| main at f0a5113 (code-line-biased bank) | 60 | 193.4 s | 8.06 s | 39,746 | 348 s |
| wip-draw3 at 535c3e0 (this bank) | 89 | 237.2 s | 9.88 s | 39,738 | 430 s |

The same time points cost ~23 % more (4.87 -> 5.97 ms a point): the loop deck costs
~1.8 s more a reference cycle at 50 steps a DCO cycle, against the issue's aim of no
more a cycle. Not run: the other corners, a whole loop run.

**The sink set again on the extracted cell** (2026-12-22). The drawn cell at RG 200u ran
hop_kick 1.72 / 1.96 / 1.40 ps at typ / slow / fast (bench dco at typ above; slow and
fast: `signoff sim signoff/shrewdclock.toml dco --corner C` of 535c3e0's tree, 2026-12-22),
every carry kick negative, up and down alike: the mean of the four carry hops was -1.34 /
-1.54 / -1.29 ps, a skew between the units going in and out that the drawn wiring adds
(the first attempt's drawing showed the same, "Drawn: the first attempt"). Method: the
same hops (`benches/hops.py`'s run, the corner's signoff header and the extracted cell
of that run), with one device of the extracted netlist edited by text, the sink's length
or the drivers' PMOS width (the drawn wiring kept), and for RG 125u the hops also
shifted by 62 and 125 ps (two RF phases; 0 and 125 ps meet the same sin 2 theta). Runs
by hand, not kept. Carry kicks up / down / with the fine jump up / down, and the worst
one-code hop, ps:

| edit | VB at DC, mV (typ / slow / fast) | typ | slow | fast |
|---|---|---|---|---|
| none (RG 200u, PMOS 2.4u) | 207.9 / 177.0 / 275.6 | -1.22 / -1.72 / -0.86 / -1.56: 1.72 | -1.10 / -1.54 / -1.56 / -1.96: 1.96 | -1.07 / -1.37 / -1.40 / -1.32: 1.40 |
| RG 160u | ~188 / ~157 / ~254 | -0.77 / -1.28 / -0.26 / -1.31: 1.31 | -0.23 / -1.01 / -0.81 / -0.87: 1.01 | -0.75 / -0.92 / -1.00 / -1.06: 1.06 |
| RG 130u | 170.3 / 140.1 / 233.1 | -0.41 / -0.70 / +0.04 / -0.94: 0.94 | +0.20 / -0.62 / +0.46 / -0.41: 0.62 | -0.35 / -0.57 / -0.50 / -0.62: 0.62 |
| RG 125u, two phases | 166.9 / 136.9 / 229.3 | -0.34..+0.34 / -0.58..-0.40 / -0.41..+0.08 / -0.86..-0.32: **0.86** | +0.21..+0.63 / -0.49..+0.09 / +0.03..+0.65 / -0.47..0.00: **0.65** | -0.53..-0.28 / -0.52..-0.46 / -0.41..-0.31 / -0.62..-0.55: **0.62** |
| PMOS 2.8u (RG 200u) | | -0.49 / -1.15 / +0.18 / -1.06: 1.15 | +0.32 / -0.27 / -0.43 / -0.45: 0.45 | -0.44 / -0.97 / -0.87 / -1.00: 1.00 |
| PMOS 3.2u (RG 200u) | | +0.17 / -0.65 / +1.05 / -0.51: 1.05 | +1.43 / +0.72 / +0.57 / +0.67: 1.43 | +0.16 / -0.62 / -0.37 / -0.55: 0.62 |

The one-bit hops stayed at +0.13 to +0.43 / -0.17 to -0.42 ps in every row. Per mV of VB
lower the carry's mean rose by ~0.027 / 0.047 / 0.022 ps at typ / slow / fast; per um of
PMOS by ~1.7 / ~3 / ~1.2 ps: both favour slow alike, so neither centres the three
corners at once, and the lowest worst mean over the corners lies near VB 40 to 45 mV
below RG 200u's. **RG 125u is drawn** (analog/dco.sp XRG, layout/dco.tcl `vbg(rg)`); the
PMOS stays 2.4u. Bench dco on the redrawn cell (`signoff sim signoff/shrewdclock.toml dco
--corner C`, main's working tree with RG 125u drawn, 2026-12-22, one RF phase a hop;
`signoff run signoff/dco.toml` SIGNOFF PASS on the same tree), ps:

| hop | typ | slow | fast |
|---|---|---|---|
| carry_up / carry_down | -0.34 / -0.58 | +0.25 / -0.49 | -0.30 / -0.52 |
| carry_jump_up / carry_jump_down | +0.10 / -0.78 | +0.63 / -0.27 | -0.41 / -0.62 |
| **hop_kick_ps** (at most 1) | **0.78, met** | **0.63, met** | **0.62, met** |

The same runs: f_low / f_high 3.690 / 4.296, 3.562 / 4.203 and 3.826 / 4.380 GHz; coarse
step at most 11.29 / 12.30 / 9.94 MHz; overlap at least 228.1 / 179.5 / 313.2 %;
kp_acq 391.6 / 405.3 / 370.6 kHz; rows dco_low, dco_high, band_overlap, coarse_step and
hop_kick met at every corner. Row hop_kick is met on the drawn, extracted cell at the
third recorded attempt, with 0.22 to 0.38 ps to spare at the bench's RF phase; over the
two phases run above the worst was 0.86 ps (typ).

**In the clean-clone CI run of 0ecd37b** (2026-12-22): bench dco printed the same
hop_kick, 0.78 / 0.63 / 0.62 ps at typ / slow / fast (met); bench loop locked at every
corner and took 56.8, 56.0 and 58.2 minutes at typ, slow and fast (55.1, 50.1 and 52.0 in
the run of 2711231 with the code-line-biased bank); bench model's typ run ended at its
limit (docs/notes/model-typ-pn-timeout.md).
