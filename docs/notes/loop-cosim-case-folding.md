# Loop bench: d_cosim's path folded to lower case, the loop ran without its logic

**Failure** (design review T8). From a clone under a folder named with a capital letter
the loop bench ran its whole length (318 cycles, 93 minutes in the review's held-out run)
with the codes at 0 and printed `locked = 0` with no error. ngspice printed
"mismatched XSPICE/co-simulator input counts: 4/0" and "... output counts: 47/0", and
Icarus "...: Unable to open input file."

**Cause.** benches/loop.py passed the compiled logic to d_cosim by its absolute path in
`sim_args`. ngspice folds the case of the netlist line, the string in `sim_args` too, so
`/.../Run_T8/loop_cosim.vvp` reached Icarus as `/.../run_t8/loop_cosim.vvp`, a file that
does not exist. d_cosim then has a co-simulator with no ports; XSPICE only warns and runs
on with the logic's outputs undriven (the bridges' `out_undef`, 0). The bench read ngspice's
output only at the end and looked for "error", which none of those lines holds.

**Fix.** benches/loop.py:
- `loop_deck` copies the compiled logic into the run folder as `loop_cosim.vvp` and names
  it in `sim_args` by that bare lower-case name (`cosim_arg`, which refuses a name with a
  folder or a capital letter). ngspice runs in the run folder, so case folding can't
  change the name, whatever the path above it.
- `run_deck` reads ngspice's output as it comes and stops the run at the first line of
  `COSIM_FATAL`: XSPICE's "mismatched XSPICE/co-simulator" (any port-count mismatch),
  Icarus's "Unable to open input file", d_cosim's "failed to load simulation binary",
  "Cannot open shared library", "Error unloading co-simulation". The bench exits non-zero
  with that line.
- After the run, `logic_drove` asks that the logic drove RPH high (its power-on
  re-phase), so a run without its logic can't end as a plain `locked = 0`.

The other decks with d_cosim: tb/cosim_smoke.sp already names `loop_cosim.vvp` in its run
folder (`make -C tb smoke`); benches/loop_probe.sp holds no d_cosim.

**Runs.** 2026-12-22, commit 2d6b214, typ corner, transistor cells by hand (no signoff),
`tests/test_loop_cosim_path.py`, run folders under `.../ShrewdClock/Run_T8`: the short run
(2 reference cycles, the bench's own build_logic, loop_deck and run_deck) has its logic
(RPH driven high, no port-count line), 26.4 s; the same deck with the logic planted under
its absolute path and a 400-cycle cap stopped after 0.64 s with "the logic did not load in
d_cosim, run stopped at once: .../shrewdclock/run_t8/loop_cosim.vvp: Unable to open input
file." The bench before the fix (HEAD bd006df's loop.py), 2 cycles from
`build/OldCheck/Run_T8`: no error raised, the three lines above in its log, RPH and C5 at
0 V throughout.
