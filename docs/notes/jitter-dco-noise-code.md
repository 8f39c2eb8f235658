# Model bench: the DCO's phase noise at the probe's code failed

**Seen.** The model bench's first jitter run by hand (`benches/pn.py` `dco_noise(...,
code=24)`, typ, 2026-12-21, in the working tree with the DCO's wire loads moved into
analog/dco_tank.sp) stopped with "bias: list index out of range". Code 24 was the
bench's own DCO probe's lock code, whose fine-16 frequency that probe measured at
3.8915 GHz.

**Cause.** Given a code, `dco_noise` takes the oscillation period of 4.0 GHz for its
kick schedule and its bias cycle (it expects the code nearest 4.0 GHz); 108 MHz off, the
bias cycle's window no longer held one whole cycle. The probe and `dco_noise` also
simulate different decks (the probe: the DCO with its real loads, analog/dco_loaded.sp;
`dco_noise`: the dco cell with its coils), so a code from one need not suit the other.

**Fix.** The bench calls `dco_noise` without a code: its own search (50 steps a cycle,
fine 16) finds the code nearest 4.0 GHz and the period it runs at. It costs one short
transient more.
