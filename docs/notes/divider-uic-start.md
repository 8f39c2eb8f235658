# divider bench: a uic start left div2_ms without tail current and ck2g stopped

**Seen.** `signoff sim signoff/shrewdclock.toml divider --corner slow` (2026-12-20), on a
trial version of the bench that skipped the operating point (`tran ... uic`) and stated
the start with `.ic`: div2_ms's outputs 0.3 V apart, the bias line VBN at 0.5 V, the
clock bias of div2_ms and the self-bias of c2c at 0.67 and 0.51 vdd. rephase_ns = 3.746
(row rephase_residue: within +-1 ns): the first release of every 4.0 GHz run landed
11.5 ns late (rephase_delay_ns 19.746), the second one as before (0.271 ns worst).
ck2g fell at 0, rose once at 13.1 ns and ran only from 22.7 ns, after the first release
at 10.2 ns; while it stood, stage 2 toggled on its own and clk_fb happened to sit high.

**Cause.** With `uic`, ngspice uses the `.ic` voltages only to set the initial
conditions of devices that take one (capacitors and the built-in semiconductor models),
computed with every node not listed at 0 V. The bias line has only MOS gates (PSP, no
initial condition), so it started at 0 V and the stand-in's 20 uA took more than 25 ns to
charge the tails' gates; a kit `cap_cmim` is a series 55 mOhm and a capacitor whose inner node
is not listed, so the AC-coupled nodes started off their stated bias (c2c's inputs at
1.39 V). With no tail current, div2_ms's outputs both rose to 1.11 V within 0.5 ns,
the stated imbalance was gone, and the divider started only when the bias arrived. The
start check (clk_fb high before the first release) did not see it: it did not ask for a
running ck2g.

**Fix.** The bench solves the operating point again, with div2_ms's outputs held apart
by `.ic` (no `uic`, so the bias line and the AC couplings start at their operating
point) and `rshunt` for the TSPC nodes; the hold from t = 0 sets the chain's state. The
start check now also asks for ck2g edges in the 3 ns before the first release. The same
holds for benches/clkpath.sp. The dco bench keeps its `uic` start, with no `.ic`: its
tank starts from 0 V and a stated kick (docs/notes/dco-start-uic.md).
