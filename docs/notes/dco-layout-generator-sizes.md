# dco layout: kit MOS generator output that fails the KLayout deck

**Failure.** DRC runs of single generated devices (`signoff run --only drc` on a test
GDS) and of the first full drawing gave:
- M2.d (Metal2 area < 0.144 um2) on every lone gate pad of the coarse switches and the
  fine varactors (190 items), and on lone source/drain stripes;
- M1.b, M2.b and M1.d inside every W = 0.3 um device (prop varactors, I1N): with
  contact vias the stripes come within 0.1 um of the gate pad;
- M1.b (0.08 um notches) between the gate pads of the L = 0.13 um, 12-finger foot MF;
- M2.b (0.105 um) under the Metal2 bar joining the gate pads of an L = 1 um device,
  whose pads end 0.105 um above the stripes and clear them only sideways.

**Cause.** The generator's pads are sized for a device wired at the pads' own level;
at these widths and pitches the pads themselves sit at the rules' limits.

**Fix.** In layout/dco.tcl: lone pads grown to the minimum area (coarse switch gates,
varactor bottom gates); the small devices drawn with `viasrc 0 viadrn 0 viagate 0` and
one gate contact (`topc 0` or `botc 0`), their terminals taken on Metal1 and a via of
the script's own; multi-finger devices drawn with `botc 0`, a Metal1 bar filling the
notches at L < 0.2 um, and the Metal2 gate bar 0.2 um above the pads' centres.
