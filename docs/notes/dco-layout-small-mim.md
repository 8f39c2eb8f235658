# dco layout: the 1.3 um MIM of the acquisition taps has no top contact

**Failure.** DRC of the first full drawing: MIM.h "TopVia1 must be over MIM" on the two
CPAA/CPAB capacitors (cap_cmim 1.3u x 1.3u) of dco_prop.

**Cause.** Magic's cap_cmim generator insets the contact region 0.2 um into the MIM and
its cut rule needs a 0.36 um border around the 0.42 um cut: 1.14 um of contact region,
more than the 0.9 um that a 1.3 um MIM leaves. The cap was drawn with no cut, so its top
plate was also left unconnected.

**Fix.** layout/dco.tcl paints the MIM contact over the whole 1.3 um MIM (the cut then has
0.44 um of MIM around it) and a 1.64 um TopMetal1 pad over it, for any tap cap under 2 um.
