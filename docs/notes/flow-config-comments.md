# flow: a comment after a make variable became part of its path

**Failure.** The first floorplan of the logic (2026-12-21, by hand, build/flowtest)
stopped with `floorplan.tcl, 104 couldn't read file "flow/make_tracks.tcl   "`.

**Cause.** flow/config.mk had `export MAKE_TRACKS = flow/make_tracks.tcl   # ...`: make
keeps the blanks before a `#` comment in a variable's value, and ORFS passes the value
to Tcl's `source` as it is.

**Fix.** Every comment of flow/config.mk stands on its own line above its variable.
