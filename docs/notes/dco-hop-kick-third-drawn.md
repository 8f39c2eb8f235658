# dco: the third coarse bank, drawn, kicks 1.72 ps at the carry (typ), over row hop_kick's 1 ps

**Seen.** Bench dco on the extracted DCO with the third attempt's bank drawn
(`signoff sim signoff/shrewdclock.toml dco --corner typ`, branch wip-draw3, 2026-12-22):
hop_kick_ps 1.72 at typ (carry 31 -> 32 -1.22 ps, 32 -> 31 -1.72, with the fine jump
-0.86 / -1.56; one-bit pair +0.22 / -0.30, with the fine jump +0.12 / -0.33), against at
most 0.83 ps for the same bank on the schematic (docs/notes/dco-coarse-hop-kick.md,
"Third attempt" and "Drawn (the third attempt)"). Slow and fast not run.

**Cause.** Not found. The carry's kicks are negative both ways, where the schematic's
had opposite signs; the one-bit pair's are as on the schematic. Candidates, none run:
the drawn B halves' input node (CKD) carries ~3.6 fF of wiring a unit beside ~12 fF of
gate, which lengthens the halves' delay by about a third; the extracted carry runs at
3.95 GHz, not at the ~4.2 GHz where that delay was set to a quarter period; the drawn
wiring may move the balance VB.

**Fix.** None yet. Next: hop the extracted carry at several RF phases (the note's
method, shifts of 0 to 188 ps) to split the RF-phase part from the skew, then retune
RIN's length (or the CKD wiring) and, if the skew moved, the drivers' P/N ratio on the
extracted cell.
