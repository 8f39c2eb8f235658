# flow: ORFS stops at the floorplan under a parallel make from above

**Seen.** The clean-clone CI of 8386450 (`env HOME= CI=true bash .ci/run`, 2026-12-21):
bench flow and the loop bench's background flow (the logic's power) both stopped after
the floorplan step had written its database: `make[2]: *** No rule to make target
'results/ihp-sg13g2/clkgen/base/2_1_floorplan.sdc', needed by
'results/ihp-sg13g2/clkgen/base/2_floorplan.sdc'`. So rows logic_setup_slack,
logic_hold_slack, logic_drc and power had no value, and the sign-off ended FAIL. The same
flow run by hand had passed five times that day.

**Cause.** `make check` runs the sign-off under `make -j5`, and every child inherits
MAKEFLAGS (the job server): ORFS's own make then runs in parallel. Its rule for
2_floorplan.sdc depends on 2_1_floorplan.sdc, which no rule makes (the floorplan step
writes it beside its database), so a parallel make asks for it before the step has
run. By hand there is no MAKEFLAGS, and the serial make reaches it after the step.

**Fix.** benches/flow.py runs ORFS's make without MAKEFLAGS, MFLAGS and MAKELEVEL (its
tools still take NUM_CORES threads). Checked with synthesis and floorplan under
`MAKEFLAGS=-j5` (2026-12-21): the old script stops as in CI, the new one
writes 2_floorplan.sdc.
