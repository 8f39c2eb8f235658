# benches: a deck parameter named `ln` breaks the kit's MOSFET subcircuit

**Failure.** The dco bench's core-pairs deck (benches/dco_core_op.sp), with the pair
devices' sizes as parameters `wn ln ngn wp lp ngp`, stopped in ngspice before any
analysis: "Undefined parameter [ng]", "Undefined parameter [l]" and "Expression err"
inside sg13_lv_nmos, then "fatal error in ngspice" (comparison of the old and new decks
under build/cmp, 2026-12-21, typ).

**Cause.** `ln` is ngspice's natural logarithm: a global `.param ln=...` spoils the
expressions of the kit's subcircuit, which read its own `l` and `ng`.

**Fix.** Parameter names that no ngspice function has: `w_mn l_mn ng_mn w_mp l_mp
ng_mp`. The deck then expands to the same devices as the script's string did.
