# dco layout: Magic reads back the previous run's cells

**Failure.** The second run of layout/dco.tcl printed "Can't place a cell on an exact copy
of itself" 62 times and gave a cell 217 um wide with the unit cells piled at the origin.

**Cause.** The script works in build/layout/, where the first run had saved dco.mag and
dco_cunit.mag; `load dco_cunit` read the old cell back and the script drew its devices a
second time over it. (A `move` of a selection also needs a window, which magic -dnull
has not.)

**Fix.** The script deletes build/layout/*.mag, *.gds and *.ext before it draws, and
places every instance by its bounding box with `getcell` (no `move`).
