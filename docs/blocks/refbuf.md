# refbuf: the reference's replica path to the detector

Source: `analog/refbuf.sp` (subcircuit `refbuf`, 8 MOS, two load capacitors);
behavioural view `analog/behav/refbuf.sp`. Bench: `benches/bbpd.py` (the detector and
retiming bench), with the deck template `benches/bbpd.sp`.

## Purpose

Brings the reference to the detector's REF pin the way clk_fb reaches its FB pin (R8,
L4). clk_fb rises when the retiming latch's output stage (`retime` M4-M6) turns on as
its clock, stage 2's Q, falls; it drives its 30 fF wire, the logic's clock-buffer
input and the FB pin. refbuf copies that output stage (same devices, same sizes) and
that load, and pulls the stage's clock device's gate down from REFIN through an NMOS
2-stack, as stage 2's own 2-stack pulls down CK, so that gate edge slows with the
corner as CK does. The two pins then see edges of nearly one shape and delay, so the
level at which the detector's input pair trips cancels, and the skew that balances the
detector, taken at the sources (REFIN against stage 2's Q at the latch), is small.

In the loop deck: `XREFBUF vdda 0 ref refb refbuf`, with the detector's REF pin on
`refb`.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD | in | supply | 1.2 V (1.14 to 1.26 V); no static current |
| VSS | in | ground | |
| REFIN | in | reference, 125 MHz | the reference pad's output, rising 0 to VDD in 30 ps (a linear ramp) at every corner, from 50 Ohm or less; ~3.7 um of gate (MI1, MI2, MX1, MX2) |
| REF | out | reference, 125 MHz | to the detector's REF pin (~7.7 fF at typ, c_ref_pin_ff); carries its own copy of clk_fb's 30 fF wire and of the logic's 3 fF buffer input |

## Sizing in a few lines

- **Output stage: a copy.** M4-M6 are retime's M4-M6 (PMOS 2-stack of 7u, NMOS 2u,
  L = 0.13u). M4's gate is tied low: in the latch M4 is on, with its series node at
  VDD, long before the clock falls, and so it is here at every rising edge. REF's edge
  is 73 ps 20-80 % at typ against clk_fb's 82 ps (slope_ref_mv_ps 9.89, slope_fb_mv_ps
  8.78, nominal).
- **Load: a copy.** 30 fF marked as wire load (clk_fb's route in `divchain.sp`) and
  3 fF for the logic's clock-buffer input (the loop deck's `CLOGB`); the detector's
  pins draw the same charge within 0.16 fF (sys_load_ff, nominal, at every corner).
- **CKR's pull-down: the delay balance.** clk_fb's path starts at CK's mid-rail, and
  about a third of it is CK's slope (20-80 % in 74 / 108 / 59 ps at typ / slow / fast,
  through stage 2's 1.2u 2-stack); this one has the stage from REFIN to CKR besides,
  and makes up for it with a faster gate edge than CK's. An NMOS 2-stack (1.75u each,
  the lower device held on, as stage 2's M10 is by Y) gives CKR an edge that slows with
  the corner as CK's does (22 / 31 / 18 ps): clk_fb's path minus this one is -4.1,
  +0.6, -6.4 ps at typ, slow, fast (sys_path_ps, nominal). The former input inverter
  (N 1.3u / P 0.4u, a 16 ps edge whatever the corner) gave +4.8, +12.9, +0.9 against
  the real chain. REFIN's own edge adds ~10 ps to this path that no corner moves, so
  a stack's width trades the balance's level against its spread over the corners; the
  chosen width puts slow, whose mismatch spread is the widest, near zero. The widths
  tried and why: `docs/notes/refbuf-matched-delay.md` (the inverter's own history:
  `docs/notes/refbuf-input-inverter.md`).
- **M6's gate from its own inverter** (N 1u / P 0.5u), which falls ahead of CKR and
  turns M6 off before M5 turns on, as the latch's X does long before its clock falls.
- **CKR's pull-up** (P 0.4u, gated by REFIN, in the role of stage 2's M8): a small
  fight while REFIN rises; CKR then rises in ~0.1 ns, which only delays REF's falling
  edge, unused by the detector.
- **REFIN's edge matters.** With the former inverter a 60 ps REFIN edge delayed REF by
  7.9 ps more at typ (nominal; not rerun with the stack). A slower edge than the 30 ps
  ramp needs the stack re-balanced: a standard-cell buffer such as sg13g2_buf_4 on
  REFIN, whose edge slows at slow, fails the static phase error row at typ and slow
  (the run of issue 29, with mismatch).
- **Power.** 0.018 mW at typ (refbuf_power_mw, nominal; 0.017 with the former
  inverter), inside the detector's 0.3 mW budget.

## Bench and results

The detector and retiming bench (`benches/bbpd.py`, docs/blocks/bbpd.md) holds refbuf
on REF and the real divider chain with its retiming latch on FB and prints this
block's figures. Runs of `signoff sim signoff/shrewdclock.toml bbpd --corner C
--samples 0` (nominal) and `signoff sim -j 2 signoff/shrewdclock.toml bbpd --corner C
--samples 30` at C = typ, slow, fast, schematic, 2026-12-23; means and standard
deviations over the 30 samples from the samples' logs:

| figure | typ | slow | fast |
|---|---|---|---|
| d_ref_ps, nominal | 92.20 | 127.02 | 68.61 |
| d_ref_ps, mean (sigma) of 30 | 92.39 (1.49) | 127.20 (1.83) | 68.78 (1.15) |
| d_fb_ps, nominal | 88.10 | 127.58 | 62.18 |
| d_fb_ps, mean (sigma) of 30 | 88.03 (1.28) | 127.50 (1.53) | 62.12 (1.01) |
| sys_path_ps, nominal | -4.10 | +0.56 | -6.44 |
| sys_path_ps, mean (sigma) of 30 | -4.36 (1.22) | +0.30 (1.61) | -6.66 (0.91) |
| slope_ref_mv_ps / slope_fb_mv_ps, nominal | 9.89 / 8.78 | 6.76 / 5.96 | 14.72 / 12.82 |
| sys_shape_ps, nominal | 4.70 | 7.19 | 4.00 |
| c_ref_pin_ff / c_fb_pin_ff, nominal | 7.67 / 7.69 | 7.33 / 7.33 | 8.14 / 8.30 |
| refbuf_power_mw, nominal | 0.0176 | 0.0153 | 0.0199 |
| offset_ps, mean - 3 sigma / mean + 3 sigma (the static phase error) | -9.50 / +1.84 | -6.76 / +9.02 | -10.35 / -2.24 |

d_ref_ps is REFIN to the REF pin and d_fb_ps clk_fb's CK to the FB pin, both mid-rail
to mid-rail; sys_path_ps = d_fb_ps - d_ref_ps is the term they put into the static
phase error. Its spread is mostly the two output stages' own mismatch, which the copy
can't remove (each 7u PMOS at L = 0.13u carries the kit's 2 nm of length mismatch),
and now the stack's besides (d_ref_ps sigma 1.83 ps at slow against 1.71 with the
inverter, 30 samples of 2026-12-22).

With the former input inverter (N 1.3u / P 0.4u), against the real chain (nominal,
2026-12-22, docs/notes/bbpd-bench-stage2-stand-in.md): d_ref_ps 83.31 / 114.70 / 61.26,
sys_path_ps +4.78 / +12.87 / +0.93 ps at typ / slow / fast, and the row +6.08 / +22.06 ps
at slow (clean-clone CI run of 980171f). Against the stage-2 stand-in it had been
balanced to -1.24 / +1.33 / -2.83 ps (2026-12-20; docs/notes/refbuf-input-inverter.md).

The transistor loop (`benches/loop.sp` holds refbuf) with this refbuf was run at slow
only (`signoff sim signoff/shrewdclock.toml loop --corner slow`, 2026-12-23): locked,
`src_skew_locked_ps` +0.63 ps against the bbpd bench's nominal `offset_ps` +1.612
(docs/blocks/bbpd.md). Not run: the loop at typ and fast with this refbuf, a REFIN
from a real pad cell, REFIN edges other than the 30 ps ramp and sg13g2_buf_4's, the
detector's noise share (`benches/noise_sources.py --only pd`) with the stack, extracted
layout.

## Design notes

- `docs/notes/refbuf-matched-delay.md`: the input inverter's balance did not follow the
  real chain; the 2-stack in its place, the widths tried, and what is left.
- `docs/notes/refbuf-input-inverter.md`: the former input inverter's balance over the
  corners against the stand-in; the sizes tried; REFIN's edge.
- `docs/notes/bbpd-bench-reference-points.md`: where the bench takes the skew from, and
  the sign of the path term.
