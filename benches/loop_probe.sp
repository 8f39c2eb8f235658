* loop bench: the DCO probe, the DCO with its real loads (benches/loop.py, dco_probe)
* The oscillator the loop runs (analog/dco_loaded.sp: bias, DCO and coils, div2_ms, both
* c2c; the same fragment the loop deck holds, design review L2), its control lines
* stepping through segments while it keeps running: the coarse search's two transients
* (fine 16) and the steps' one (fine 8 and 24, UP 0/1 with ACQ=1 and ACQ=0). For each,
* benches/loop.py (dco_deck, run_deck) fills the run folder with:
*   cells.sp             the corner's header (models, .temp, .param vdd, coil_l_scale) and
*                        every cell: $SIGNOFF_HEADER and $SIGNOFF_NETLIST inside signoff,
*                        by hand benches/spice.py's header and analog/ (or analog/behav/
*                        for the cells named by --behav)
*   probe_controls.sp    one PWL source a control line (C5..C0, F31..F0, UP, ACQ, TRK),
*                        levels {0*vdd} or {1*vdd}, one segment after another from 4 ns on
*   probe_run.ctl        the transient's time step, stop time and maximum step (tran below)
*   analog/              copies of the project's analog/ files it includes: dco_tank.sp,
*                        dco_loaded.sp
* and reads back wave.raw (OUTP - OUTN and the supply current).

*** OPTIONS ************************************************************************
* KLU: with the extracted dco (1,118 wiring capacitors) Sparse took ~4 times the CPU a
* time point here; from the operating point KLU runs at every corner
* (docs/notes/loop-klu-extracted.md)
.options method=trap klu

*** PARAMETERS *********************************************************************
* (vdd and coil_l_scale come with the corner's header, cells.sp)

*** SUPPLIES ***********************************************************************
VDD vdd 0 {vdd}
VEN en 0 {vdd}

*** STIMULUS ***********************************************************************
* the control lines, PWL through the segments (Vc5 c5 .. Vc0 c0, Vf31 f31 .. Vf0 f0,
* Vup up, Vacq acq, Vtrk trk): 200 ps edges, since 16 fine lines switching at once with
* 20 ps edges stop ngspice (docs/notes/dco-trap-edges.md)
.include probe_controls.sp

*** DUT ****************************************************************************
* the corner's header and the cells
.include cells.sp
* the DCO with its real loads
.include analog/dco_tank.sp
.include analog/dco_loaded.sp
XDL vdd 0 en c5 c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 up acq trk
+ outp outn d2p d2n ck2g cks dco_loaded
* start: the operating point with the tank and the divider held unbalanced (.ic, no
* uic), so the bias networks start settled and nothing starts on a balance (from uic
* the supply current crept for ~150 ns and spoiled the steps:
* docs/notes/loop-probe-start.md)
.ic v(outp)={0.5*vdd+0.1} v(outn)={0.5*vdd-0.1} v(d2p)={vdd} v(d2n)=0
* bias start: bias_cgm is a balance with two states (zero current and its operating
* point); the operating point's search starts from its design point, VBN 0.50 V and VSG
* 0.70 V on VBP (0.46 .. 0.55 V and 0.65 .. 0.74 V over corners: analog/bias_cgm.sp,
* bench bias), and solves it free from there (.nodeset; docs/notes/bench-bias-start.md).
* VBN reaches div2_ms's tail; the DCO does not use it. The operating point solves the
* coarse bank's VB from its own diodes on VDD (analog/dco.sp dco_coarse)
.nodeset v(xdl.vbn)=0.5 v(xdl.vbp)={vdd-0.7}

*** MEASURES ***********************************************************************
* each segment's mean frequency is taken by benches/loop.py (freq_windows) from wave.raw

*** CONTROL ************************************************************************
.control
set filetype=binary
* $tstep $tstop $tmax: set by probe_run.ctl
.include probe_run.ctl
tran $tstep $tstop 0 $tmax
let vd = v(outp)-v(outn)
write wave.raw vd i(vdd)
quit
.endc
.end
