# benches: a subcircuit in the .if branch left out must still exist

**Failure.** The divider deck (benches/divider.sp) holds both fronts, the real one
(div2_ms and c2c from an ideal sine) and the ideal ck2g, in `.if (front_real == 1) ...
.else ... .endif`. With the ideal front and only tspc_div2 and retime in the header (the
cells the ideal front used to list) ngspice stopped: "unknown subckt: xdiv vddf 0 inp
inn d2p d2n vbn div2_ms" (build/cmp comparison, 2026-12-21, typ, front ideal).

**Cause.** ngspice resolves the subcircuit calls of every line before it drops the
lines of the branch not taken, so XDIV in the real branch needs div2_ms defined even
when that branch is left out.

**Fix.** benches/divider.py gives the header div2_ms and c2c with either front (as
signoff's netlist does anyway: the bench holds both cells). They define subcircuits
only: the ideal front's expanded circuit is the same as before (the comparison's
listing, every corner).
