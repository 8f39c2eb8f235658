# flow: OpenSTA's fanout violation count crashes OpenROAD

**Failure.** flow/sta.tcl, tried on the placed logic (2026-12-21, build/statest), ended
in `Signal 11 received` in `sta::CheckFanouts::check` at its first call of
`sta::max_fanout_violation_count`; the slew and capacitance counts before it had printed.

**Cause.** Not found; the crash is inside OpenROAD 26Q2's OpenSTA, on a design whose
SDC and Liberty the same session reads without complaint.

**Fix.** The script prints only the slew and capacitance counts as figures; the fanout
limit's violators (the kit's limit of 8) stand in each corner's `CORNER_limits.rpt`
from `report_check_types -max_fanout -violators`, which does not crash.
