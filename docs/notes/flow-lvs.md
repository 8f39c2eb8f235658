# flow: no LVS of the routed logic

**Not run.** The flow's `make lvs` fails as installed on this machine (the project's
tool facts, "Layout and flow"), so bench flow does not run it and prints a comment
saying so. The routed netlist (6_final.v) and the GDS are not compared by any bench.

**What stands in.** The flow writes the netlist and the layout from one database (the
final ODB), OpenROAD's check_placement and the detailed router's own checks pass in the
run, and the kit's KLayout DRC reads the GDS. None of these is an LVS.

**Next.** An LVS of the logic needs the kit's KLayout LVS deck run on 6_final.gds
against 6_final.v with the cells' CDL, outside `make lvs`; not tried yet.
