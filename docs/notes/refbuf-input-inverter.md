# refbuf: the input inverter sets the replica's delay, and how it follows the corners

**Failure.** The first cut of refbuf (input inverter N 2u / P 2u ahead of the copy of
the retiming latch's output stage) reached the detector 2.9 ps sooner than clk_fb at
typ and 7.8 ps sooner at slow (d_fb_ps - d_ref_ps; typ from `benches/bbpd.py --corner
typ`, slow and fast from a one-transient comparison of the two paths, nominal models,
2026-12-20). A copy of stage 2's own output stage and load as the input stage (N 1.2u
2-stack, P 4u), which gives CKR exactly CK's fall, was 66 ps late at typ (91 ps at
slow).

**Cause.** Skew is taken at the sources, REFIN against CK. clk_fb's path from CK is the
latch's output stage alone; the replica has the input inverter besides. It can only
make up that stage's delay by turning M5 on sooner than CK does, with a gate edge much
faster than CK's (CKR 16 ps 20-80 % at typ, CK 61 ps). CK slows with the process, the
supply and the temperature, REFIN's 30 ps edge does not, so the faster CKR is against
CK, the more the replica leads at slow.

**Fix.** A weaker inverter with a low switching point, N 1.3u / P 0.4u. Runs of
`benches/bbpd.py` at each corner with the inverter's widths changed in
`analog/refbuf.sp`, nominal models, 2026-12-20 (d_fb_ps - d_ref_ps, ps):

| inverter | typ | slow | fast |
|---|---|---|---|
| N 2.0u / P 2.0u | +2.9 | (+7.8) | (+1.0) |
| N 1.7u / P 2.0u | +0.2 | +3.1 | -1.5 |
| N 1.5u / P 0.75u | +0.5 | +3.8 | -1.4 |
| N 1.3u / P 0.4u (chosen) | -1.2 | +1.3 | -2.8 |
| N 1.2u / P 0.6u | -3.4 | -1.9 | -4.5 |
| N 1.0u / P 0.5u | -7.5 | -7.8 | -7.5 |
| N 1.0u / P 0.5u, MX1 2u | -7.8 | -8.1 | -7.7 |
| N 1.0u / P 0.2u | -6.3 | -6.0 | -6.7 |
| N 0.8u / P 0.15u | -12.3 | -14.8 | -11.1 |

The N 1.0u / P 0.5u inverter follows the corners within 0.3 ps but lags by 7.5 ps;
every faster one leads more at slow than at fast, the slower one lags more at slow:
with these two widths as the only knobs, no size both balances and follows. The
chosen one centres the three corners within -2.8 to +1.3 ps. The detector's own term,
the flip skew at its pins, stays 0.15 to 0.9 ps in all of them (offset_pin_ps): the
two edges differ a little in shape (REF 72 ps 20-80 % at typ, clk_fb 79 ps), and the
detector barely sees it.

**Left.** The replica's delay follows REFIN's edge: with a 60 ps REFIN edge the same
bench gave d_ref_ps 91.1 against 83.3 at typ (7.9 ps more, nominal models,
2026-12-20). The reference pad's output must give the 30 ps edge that the loop deck
assumes, or the inverter is re-balanced for the pad's real edge.
