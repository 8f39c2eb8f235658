# flow: detailed routing of the two-outcome logic did not finish on main's core

**Seen.** Attempt 2 of the logic's setup (review U3, commit 637f00f, 15,671 cells in
Yosys against main's 10,993 at 112c081): bench flow by hand (`python3 benches/flow.py --threads 3
--no-drc`, 2026-12-23) was stopped in detailed routing's second optimisation pass with
3,680 violations at 80 % (5,009 after the first pass), where main's logic routes clean
in eight passes (5,103, 2,008, 2,050, 83, 5, 4, 4, 0 in the clean-clone CI run of
7b2e01f, 14.7 minutes on 3 threads).

**Cause.** The floorplan, not the router: flow/config.mk's core (691.2 x 691.7 um) was
sized for main's logic, whose netlist fills 0.478 of it (the floorplan's effective
utilisation, clean-clone CI run of 7b2e01f). The two-outcome netlist is about 300,000
um2 (0.421 of the new core in the run below), about 0.63 of the old one: above the
placer's 0.55 target density, so the cells pack the whole core and the wide sums'
nets find no room to spread.

**Fix.** A core of 845.8 x 846.7 um (die 881.28 x 884.52 um), on the cells' grid,
utilisation 0.421 (commit 04b6e79). Bench flow by hand on 04b6e79
(`python3 benches/flow.py --dir build/u3c/flow1 --threads 2 --no-drc`, 2026-12-23):
detailed routing clean in five passes (8,331, 3,378, 2,805, 26, 0), 25.9 minutes
on 2 threads; 25,219 routed cells; the whole flow 35.6 minutes. The larger die costs
wire: the logic's routed power on that run is 10.95 mW (docs/notes/flow-setup-rtl-restructure.md).
