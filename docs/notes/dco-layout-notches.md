# dco layout: TopMetal1 and Metal3 notches where two shapes of one net meet

**Failure.** DRC of the first full drawing: TM1.b (1.64 um) twice beside XCFIX, and M3.b
(0.21 um) twice at the gear logic's VDD track.

**Cause.** XCFIX's TopMetal1 plate (10.4 um tall) was joined to the OUTP bus by a 4 um
strap, leaving 0.8 um notches above and below it; at the VDD track two via landing pads
(0.4 um on a 0.3 um track) stood 0.1 um apart.

**Fix.** The strap is as tall as the plate, and a Metal3 box fills the gap between the
two pads.
