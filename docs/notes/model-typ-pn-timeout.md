# model: the typ run's phase-noise part outlasted the bench's 45 minutes (review U5)

**Seen.** In the clean-clone CI runs of 0ecd37b and b661b5c (2026-12-22) bench `model` at
typ was ended by signoff's 45-minute limit (`minutes = 45`, signoff/shrewdclock.toml)
before it printed a figure: its run folder's command.log stops after the DCO code search.
Its phase-noise part (benches/pn.py: the bias cycle, the tank kicks, then `.noise` at 32
bias points, each a DC deck that holds every node of the dco cell through a 1 MH
inductor) took 32 and 36 minutes. In the clean-clone CI run of 2711231, before the third
coarse bank was drawn, the whole typ run took 16.6 minutes. Every DC solution of the typ
`.noise` decks needed ngspice's dynamic gmin stepping (640 "gmin stepping completed"
notes, two for each analysis); the slow `dco_pn` run's decks needed none.

**Cause.** Not the bank's nodes: they are held. The `.noise` decks of benches/pn.py hold
every node of the dco cell, so only the nodes outside it are solved: the coils' midpoints
(tied to held nodes through the coils) and the bench's bias_cgm stand-in, VBN and VBP,
each a 20 uA current into a diode-connected device. With the third coarse bank neither
line reaches a device of the dco any more (VB is made from VDD), so each is a current
source into a lone diode, which the direct Newton solve starts at 0 V, where the diode
conducts nothing; the solve does not converge within its 100 iterations, and gmin
stepping takes over. ngspice's `.noise`
solves the operating point again for each output and sweep, 20 times a bias point, so
each of the 640 analyses paid ~2.3 s of failed direct solve and gmin stepping.

Found by hand (2026-12-22, not kept) on the typ `.noise` deck that `signoff sim
signoff/shrewdclock.toml dco_pn --corner typ` wrote at b661b5c, cut to one bias point:

| deck, bias point 0 | iterations | time |
|---|---|---|
| one operating point, as the bench wrote it | 134 (100 direct, failed; then gmin stepping) | 2.0 s |
| the same with `.nodeset` on VBN and VBP at the bias cycle's values | 5 | 0.38 s (0.32 of it the matrix's reorder) |
| the same, VBN and VBP held by sources (to locate the node) | 4 | 0.40 s |
| the 20 `.noise` analyses of the point, as written | 2680, 20 gmin steppings | 46.6 s |
| the 20 analyses with the `.nodeset` | 100, none | 16.0 s |

The densities of the two 20-analysis runs agree to 3e-10 (relative): the `.nodeset` only
starts the solve.

**Fix.** benches/pn.py:
- the bias cycle also returns VBN and VBP (they do not move over the cycle), and the
  `.noise` deck starts them there with `.nodeset`. Each analysis is then one direct
  solve of a few iterations; ngspice's `.noise` still solves the operating point itself
  for each of the 20 analyses of a point, which no ngspice option skips for a nonlinear
  circuit. pn.py counts the gmin steppings in the deck's output, and benches dco_pn and
  model print the count (`# .noise operating points: 640, 0 of them with gmin stepping`);
- the kicks and the bias cycle start after 600 DCO cycles (~150 ns) from `uic`, as
  benches/dco.py and benches/hops.py wait, so VB has settled (docs/notes/dco-vb-start.md);
  it was 260 cycles, with VB still ~12 mV high at typ;
- the two chains of runs are balanced: the two kick runs on one, the bias cycle and the
  `.noise` decks on the other.

benches/model.py starts the DCO's phase noise in a background thread at the start of the
typ run, beside the probe, the temperature runs and the detector's decks (three ngspice
processes at most, one of them the bench's own).

**Runs** (signoff sim of the fix, 2026-12-22, by hand, not kept):
- `model --corner typ` with the DCO's part on two processes, started 23:03 UTC, one
  helper's bbpd runs beside it (load ~3.5): 21.6 minutes in all; the bias cycle 5.0, the
  32 points' `.noise` 9.4 with no gmin stepping, the tank kicks 8.7, the common-mode
  kicks 7.8 minutes.
- the same on three processes, started 23:28 UTC beside `dco_pn --corner slow` and the
  helper's runs (load 6 to 9): 19.9 minutes in all (the DCO's part 16.0, the bench's
  other decks beside it 7), 640 operating points with no gmin stepping. The margin
  against the bench's 45 minutes is 25 minutes on that machine. `jitter_rms_ps` 0.8994
  (the worse of the linearised 0.5624 and the time-domain 0.8994, review T5),
  `dco_pn_1mhz_dbc` -119.01 at typ, `dj_pp_ps` 6.358.
- `dco_pn --corner slow`, the same three processes: 15.9 minutes, -116.83 dBc/Hz (the run
  of 0ecd37b: -116.81 from the 260-cycle start).

**Shown** in the clean-clone CI run of 980171f (2026-12-23, `.ci/run` with an empty HOME,
87 minutes, SIGNOFF OPEN; one run of the same bench by hand beside its first 16 minutes):
bench `model` at typ took 25.4 minutes against its 45 (margin 19.6 minutes, beside the
three loop runs, the flow and the model's slow and fast runs, load 9 to 10 on 8 cores),
printed every typ figure (jitter_rms 0.9027 ps, dj_pp 6.358, lock_time 18.063 us,
phase_hit held, relock 1.800 us), and its log counts 640 `.noise` operating points with
no gmin stepping; bench `dco_pn` at slow took 16.3 minutes (-116.83 dBc/Hz). The
pending row `model_typ_time` is removed.
