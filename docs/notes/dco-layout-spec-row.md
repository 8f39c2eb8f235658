# dco layout: an area row alone does not make signoff/dco.toml pass

**Failure.** The first `signoff run signoff/dco.toml`, with one row on `dco.area_um2`,
gave "ERROR spec: no binding row is measured by a bench".

**Cause.** For kind "analog", signoff needs at least one binding row measured by a
bench; a size row (area, width, height) is read off the drawing and does not count.

**Fix.** The configuration's one row is on the tank wiring instead: a command bench
`wiring` (layout/wiring.py, no corners) reads the extracted netlist ($SIGNOFF_NETLIST) and
prints the wiring capacitance on OUTP and OUTN; the row holds the larger at 180 fF or
less. The area is still printed (dco.area_um2, lvs check).
