# benches: `15.0f` and `15f` are not the same capacitor

**Failure.** The divider bench's first run with the plain deck (benches/divider.sp,
`signoff sim ... divider --corner typ`, 2026-12-21) printed every figure as the deck
built in Python had, but its written vectors differed from the old run's in the last
printed digit (1e-10 V, 1e-14 A) at the same time points.

**Cause.** The deck wrote clk_fb's load as `15f`, the Python string as `15.0f`, and
ngspice parses the two to different doubles (1.49999999999999992e-14 and
1.50000000000000023e-14); one ulp of one capacitor changes the solver's roundoff.

**Fix.** The deck keeps the old spelling `15.0f`. The rerun's vectors, and those of the
dco bench, the loop's DCO probe and a 5-cycle loop deck, were then bit for bit the old
decks' (build/cmp, 2026-12-21, typ). A deck value written in another spelling is the
same circuit but not always the same run: compare a rewritten deck's vectors, not only
its figures.
