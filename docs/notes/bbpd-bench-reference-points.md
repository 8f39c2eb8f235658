# bbpd bench: where the skew is measured from, and the sign of the path term

**Failure 1: the first search did not close.** The first version of the detector and
retiming bench searched the reference's offset from the ideal clock source (srcck)
over 0 to 60 ps and stopped with "search did not close to 0.1 ps" at typ
(`benches/bbpd.py --corner typ`, 2026-12-20): the flip lay at 66 ps, past the interval,
and the widening (four times the width) left an interval too wide for the passes left.

**Cause.** The skew is taken at CK, the stage-2-like clock at the latch's pin, and CK
comes from its stand-in (a copy of stage 2's output stage) 50 to 87 ps after srcck's
edge (fast to slow), a delay that no fixed guess fits at every corner and with every
mismatch sample.

**Fix.** A one-cycle transient first measures the stand-in's delay (d_ck_ps) in the
run's own sample; the search interval is zero skew +- 20 ps around it, halved until it
is 0.1 ps wide, and a search that closes on an end of its interval moves on past that
end. Each search transient re-measures CK's edge and the run stops if it moved by more
than 0.05 ps.

**Failure 2: the path term had the wrong sign.** The first draft printed
sys_path_ps = d_ref_ps - d_fb_ps and offset_pin_ps = offset_ps - sys_path_ps, which
made the detector's own offset read 6.4 ps at typ with the first refbuf, and -24.6 ps
with a slower one, where the source offset had moved by exactly the change in d_ref_ps.

**Cause.** At balance the two pins' edges meet: t(REFIN) + d_ref = t(CK) + d_fb, so the
flip at the sources is d_fb - d_ref plus the detector's own offset. A replica faster
than clk_fb's path needs the reference later, not earlier.

**Fix.** sys_path_ps = d_fb_ps - d_ref_ps, so that offset_ps = sys_path_ps +
offset_pin_ps; the detector's own offset then reads 0.7 and 0.4 ps for those two
refbufs, 0.15 to 0.9 ps over every version and corner tried
(docs/notes/refbuf-input-inverter.md).

**Time step.** The search transients run at a 10 ps maximum step: at typ, nominal
models, the flip came out the same as at 5 ps (-0.664 ps, 2026-12-20) with half the
time points; 20 ps moved it by 0.12 ps and showed a 0.08 ps hysteresis. The final
transient, which measures the delays and slopes by interpolating crossings, runs at
5 ps. CK's edge and the flips must come from transients of the same step: at 5 ps both
move by 0.36 ps against 10 ps, so mixing them shifts offset_ps by that much.
