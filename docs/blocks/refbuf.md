# refbuf: the reference's replica path to the detector

Source: `analog/refbuf.sp` (subcircuit `refbuf`, 7 MOS, two load capacitors);
behavioural view `analog/behav/refbuf.sp`. Bench: `benches/bbpd.py` (the detector and
retiming bench), with the deck template `benches/bbpd.sp`.

## Purpose

Brings the reference to the detector's REF pin the way clk_fb reaches its FB pin (R8,
L4). clk_fb rises when the retiming latch's output stage (`retime` M4-M6) turns on as
its clock, stage 2's Q, falls; it drives its 30 fF wire, the logic's clock-buffer
input and the FB pin. refbuf copies that output stage (same devices, same sizes) and
that load, and drives the stage's clock device from REFIN through an inverter. The two
pins then see edges of nearly one shape and delay, so the level at which the
detector's input pair trips cancels, and the skew that balances the detector, taken at
the sources (REFIN against stage 2's Q at the latch), is small.

In the loop deck: `XREFBUF vdda 0 ref refb refbuf`, with the detector's REF pin on
`refb`.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD | in | supply | 1.2 V (1.14 to 1.26 V); no static current |
| VSS | in | ground | |
| REFIN | in | reference, 125 MHz | the reference pad's output, full swing, 30 ps edges (the loop deck's); ~3 um of gate |
| REF | out | reference, 125 MHz | to the detector's REF pin (~7.7 fF at typ, c_ref_pin_ff); carries its own copy of clk_fb's 30 fF wire and of the logic's 3 fF buffer input |

## Sizing in a few lines

- **Output stage: a copy.** M4-M6 are retime's M4-M6 (PMOS 2-stack of 7u, NMOS 2u,
  L = 0.13u). M4's gate is tied low: in the latch M4 is on, with its series node at
  VDD, long before the clock falls, and so it is here at every rising edge. REF's edge
  is 72 ps 20-80 % at typ against clk_fb's 79 ps (nominal models).
- **Load: a copy.** 30 fF marked as wire load (clk_fb's route in `divchain.sp`) and
  3 fF for the logic's clock-buffer input (the loop deck's `CLOGB`); the detector's
  pins draw the same charge within 0.12 fF (sys_load_ff).
- **Input inverter: the delay balance.** clk_fb's path starts at the clock's edge;
  this one has the inverter besides, and makes up for it with a gate edge much faster
  than the clock's (CKR 16 ps 20-80 % at typ, stage 2's Q 61 ps). How far that makes
  up follows the corner, since REFIN's edge does not slow at slow. N 1.3u / P 0.4u
  (a low switching point) centres the three corners: clk_fb's path minus this one is
  -1.2, +1.3, -2.8 ps at typ, slow, fast (sys_path_ps, nominal). The other sizes tried
  and why this one: `docs/notes/refbuf-input-inverter.md`.
- **M6's gate from its own inverter** (N 1u / P 0.5u), which falls ahead of CKR and
  turns M6 off before M5 turns on, as the latch's X does long before its clock falls.
- **REFIN's edge matters.** A 60 ps REFIN edge delays REF by 7.9 ps more at typ
  (nominal). The pad's output must keep the 30 ps edge, or the inverter is re-balanced.
- **Power.** 0.017 mW at typ (refbuf_power_mw), inside the detector's 0.3 mW budget.

## Bench and results

The detector and retiming bench (`benches/bbpd.py`, docs/blocks/bbpd.md) holds refbuf
on REF and the real retiming latch on FB and prints this block's figures. Runs of
`signoff sim signoff/shrewdclock.toml bbpd --corner CORNER` (30 mismatch samples and
the nominal run, schematic, 2026-12-20); means and standard deviations over the 30
samples from the runs' logs:

| figure | typ | slow | fast |
|---|---|---|---|
| d_ref_ps, nominal | 83.26 | 114.69 | 61.27 |
| d_ref_ps, mean (sigma) of 30 | 83.48 (1.28) | 114.97 (1.59) | 61.44 (0.97) |
| d_fb_ps, nominal | 82.01 | 116.01 | 58.44 |
| d_fb_ps, mean (sigma) of 30 | 82.15 (1.37) | 116.18 (1.64) | 58.54 (1.09) |
| sys_path_ps, nominal | -1.24 | +1.33 | -2.83 |
| sys_path_ps, mean (sigma) of 30 | -1.33 (1.86) | +1.20 (2.25) | -2.90 (1.45) |
| slope_ref_mv_ps / slope_fb_mv_ps, nominal | 10.07 / 9.17 | 6.87 / 6.26 | 15.07 / 13.35 |
| sys_shape_ps, nominal | 3.39 | 4.69 | 3.20 |
| c_ref_pin_ff / c_fb_pin_ff, nominal | 7.69 / 7.80 | 7.34 / 7.44 | 8.13 / 8.27 |
| refbuf_power_mw, nominal | 0.0168 | 0.0146 | 0.0190 |
| offset_ps, mean - 3 sigma / mean + 3 sigma (the static phase error) | -8.12 / +6.39 | -7.16 / +11.18 | -8.16 / +3.00 |

d_ref_ps is REFIN to the REF pin and d_fb_ps clk_fb's CK to the FB pin, both mid-rail
to mid-rail; sys_path_ps = d_fb_ps - d_ref_ps is the term they put into the static
phase error. Its spread is mostly the two output stages' own mismatch, which the copy
can't remove (each 7u PMOS at L = 0.13u carries the kit's 2 nm of length mismatch).

Not run: the transistor loop with refbuf in place (the lead's loop deck), a REFIN from
a real pad cell, extracted layout.

## Design notes

- `docs/notes/refbuf-input-inverter.md`: the input inverter's balance over the corners;
  the sizes tried; REFIN's edge.
- `docs/notes/bbpd-bench-reference-points.md`: where the bench takes the skew from, and
  the sign of the path term.
