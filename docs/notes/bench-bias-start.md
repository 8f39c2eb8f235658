# Bench decks: the bias line's start (issue 13 item 11)

**Failure.** A review check found a `divider` deck whose transient could not find its
operating point ("Transient op failed, timestep too small; trouble with node vbn"): the
decks stated their latches' start (`.ic` on div2_ms's outputs) and left the bias line
VBN to the solver.

**What was seen here** (2026-12-22, by hand, schematic cells, the transient's operating
point of each deck with `tran 1p 2p`, and a plain `op`):
- The divider deck (real front, case rephase_p00), VBN left to the solver: the
  transient's operating point converged at slow, typ and fast (by dynamic gmin
  stepping); a plain `op` (no `.ic`) failed at typ ("DC solution failed", gmin stepping
  failed). The point is reached only by the solver's fallbacks.
- A first try, `.nodeset v(vbn)=0.5` (not kept), made it worse: the divider
  deck's transient operating point failed at typ and fast with every node NaN from vbn
  on, for any nodeset value tried (0.45, 0.495, 0.5 V), and the noise sources' divider
  deck (benches/noise_sources.py, used by the `model` bench at typ) stopped with the
  review's message, "Transient op failed, timestep too small ... trouble with node
  "vbn"". Slow converged. The divider bench at slow passed with it, so a slow run
  alone would not have shown it.

**Cause.** The stand-in is an ideal 20 uA into a node whose only DC path is a diode NMOS
(and rshunt's 1 TOhm): from any start where the diode is off, the current source drives
the node far off, and the deck's other balances (div2_ms, the TSPC loops) leave Newton no
margin. Why a `.nodeset` fails where the free search succeeds was not found; what holds
at every corner is a held start.

**Fix.**
- benches/divider.sp (real front) and the noise sources' divider transient: VBN is held
  at the stand-in's own design point at the corner through the operating point (`.ic`,
  released at t = 0 with div2_ms's outputs). benches/divider.py `bias_start_v` measures
  it first, one `.op` of the stand-in alone with the corner's header (the bias's VBN
  branch: 0.50 V at typ, analog/bias_cgm.sp): 0.5448, 0.4949 and 0.4504 V at slow, typ
  and fast, the free operating point's VBN to 1e-5 V, so the start is the one the deck
  had when it converged, now stated. divider.py prints it (`# bias start: vbn = ...`).
- benches/clkpath.sp, benches/fabric.sp: `.nodeset v(VBN)=0.5`; benches/loop_probe.sp:
  `.nodeset v(xdl.vbn)=0.5 v(xdl.vbp)={vdd-0.7}` (bias_cgm, VSG 0.70 V on VBP), which
  also picks the bias's operating state over its zero-current state. Their transient
  operating points converged at slow, typ and fast with and without it, the node
  voltages equal within 1 uV (the probe also with the signoff netlist's extracted dco of
  commit bd006df); the free probe needed gmin stepping at slow, the nodeset's did not.
- benches/loop.sp already stated it (`.ic v(xdl.vbn)=0.5 v(xdl.vbp)=0.5` with `uic`).
- `uic` decks (benches/dco.sp, benches/pn.py's kick transients): an `.ic` does not act on
  a node of MOS gates only under `uic` (tried: a diode stand-in with `.ic v(vbn)=0.5`
  started at 0.30 V). They say in words that the lines start at 0 V with every node;
  this revision of the dco uses neither line. (With the first attempt's gate-driven
  coarse bank, branch wip-draw, 2026-12-22, VBN reached the gate of the bank's VB sink
  MVK; since the third attempt's bank, branch wip-draw3, VBN again reaches no device of
  the dco and the bank's VB comes from two diodes on VDD: from `uic` it overshoots to
  ~285 mV and is within 1 mV of its point at 150 ns at typ, which the dco and hop decks'
  first windows wait for: docs/notes/dco-vb-start.md.) benches/bias.sp starts at the zero state
  on purpose (its start-up is what it measures). pn.py's `.noise` decks solve each
  stand-in line alone. The noise sources' `.noise` decks hold every node, VBN too, at
  the transient's value.
- No bias line: benches/bbpd.sp, benches/dco_core_op.sp, benches/model.py's detector
  deck, the noise sources' detector decks, tb/cosim_smoke.sp.

**Runs** (2026-12-22, the benches of commit c0d7a71):
`signoff sim signoff/shrewdclock.toml divider --corner slow`: every row met,
rephase_ns = 0.398, retime_margin_pct = 30, start_held = 1; at typ 0.207 and 35.1, at
fast -0.283 and 38.8 (`--out build/signoff/sim_divider_typ`, `..._fast`): the same figures
as the clean-clone CI run of 6c8c549 in the README's table. The noise sources' divider
deck at typ by hand (`noise_sources.divider_noise`): 216.715 fs, as with the bias left
to the solver (216.715 fs). `signoff sim ... fabric --corner slow --samples 3`: all three
mismatch samples ran (fabric_duty 37.1 to 66.1 %, missed, as in that CI run).
