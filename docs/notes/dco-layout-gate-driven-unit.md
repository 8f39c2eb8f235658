# dco layout: the gate-driven coarse unit's first drawing (DRC and LVS)

**Failure.** The first `signoff run signoff/dco.toml` of the gate-driven coarse bank
(branch wip-draw, 2026-12-22) failed DRC on four rules and LVS once:
- M1.d (126 places, Metal1 area): the drivers' bottom gate contacts, drawn without the
  generator's via (`viagate 0`), keep a bare 0.43 x 0.21 um Metal1 pad.
- M2.c1 (126, Metal2 endcap over Via1): the drivers' gate via sat at the very end of
  its Metal2 line to the code column.
- M2.b (126, Metal2 space): the switch's bottom gate pad took a 0.4 um Metal2 pad of the
  script's VIA proc, 0.155 um from the switch's own source/drain Metal2 (W = 4 um puts
  the gate contacts 0.5 um further out than the 3 um switch did).
- M1.b (2, Metal1 notch): CVM's bottom-plate via pad beside a 0.3 um Metal1 stub to the
  VSS line.
- LVS: "the device at (10.5, -9.595) reaches the rest of its net only through the well
  or substrate": MVK's source, on the generator's VSS line, which met the drivers'
  ptap column but no metal of the cell's VSS.

**Fix.** The drivers have their top gate contact only (`botc 0`); the gate's Metal2 line
starts 0.2 um beyond its via; the switch's bottom gate pad is the generator's pad grown
to 0.8 x 0.3 um with the Via2 inside it and no VIA-proc pad; the CVM via sits on the VSS
line; the axis' ptap columns run down to the generator's VSS line, which joins them.
The next run: SIGNOFF PASS. The drawing that followed (drivers beside the buses,
docs/notes/dco-gate-line-load.md) passed on its first run.
