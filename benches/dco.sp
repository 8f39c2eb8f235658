* dco bench: the dco cell with its two coils, its bias stand-in and its load (benches/dco.py)
* One transient with every control stepped by PWL sources while the oscillator keeps
* running: benches/dco.py runs this deck for sweep_lo, sweep_hi, ends and steps (and
* benches/pn.py for its code searches), each in its own run folder, and fills there:
*   cells.sp          the corner's header (models, .temp, .param vdd, coil_l_scale) and
*                     the dco cell: $SIGNOFF_HEADER and $SIGNOFF_NETLIST inside signoff,
*                     benches/spice.py's own header and analog/dco.sp by hand
*   dco_params.sp     .param step_ps: this transient's time step (50 or 200 steps a cycle)
*   dco_controls.sp   one PWL source a control line (EN, C5..C0, F31..F0, UP, ACQ, TRK),
*                     levels {0*vdd} or {1*vdd}, switching at each setting's start with
*                     100 ps edges (EDGE_PS)
*   dco_run.ctl       the transient's time step, stop time and maximum step (tran below)
*   analog/           copies of the project's analog/ files it includes: dco_tank.sp
*                     (the coils' level)
* and reads back wave.txt (wrdata) and the echoed coil_l_scale_used.

*** OPTIONS ************************************************************************
* KLU: ~10 % faster here than Sparse on this deck (no .noise)
.options method=trap klu

*** PARAMETERS *********************************************************************
* step_ps    the time step, ps (dco_params.sp); vdd and coil_l_scale come with the header
.include dco_params.sp

*** SUPPLIES ***********************************************************************
VDD vdd 0 {vdd}
* bias_cgm stand-in: 20 uA into the diode-connected reference devices
IBN vdd vbn 20u
XMBN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
IBP vbp 0 20u
XMBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
* bias start: with uic (below) the lines start at 0 V with every node, and the 20 uA
* charges them onto the diodes' gates; no .ic: under uic it does not act on a node of
* MOS gates only (docs/notes/bench-bias-start.md). Neither line reaches a device of the
* dco (the core is self-biased; the coarse bank makes its VB from VDD, analog/dco.sp
* dco_coarse); the stand-in stays as in the level above. The bank's VB (1 pF) has no .ic (under
* uic a kit cap_cmim's inner node holds it): from 0 V its two diodes lift it to
* ~285 mV within 5 ns and its rppd sink brings it down to its point with a ~30 ns time
* constant (extracted cell at typ with the sink at 200u: 208.6 mV at 150 ns against
* 207.9 at DC, docs/notes/dco-vb-start.md; the drawn 125u sink's point is 166.9 mV and
* its time constant ~40 % shorter), which the first window waits for (benches/dco.py
* START_CYCLES).

*** STIMULUS ***********************************************************************
* start: no operating point (tran ... uic): every node at 0 V, the supply and the
* controls at their values from t = 0, and this stated kick, 200 uA for 50 ps into
* OUTP (10 fC), so the tank starts unbalanced the same way at every corner. The
* operating point is the oscillator's unstable equilibrium (at fast ngspice found
* it only by gmin stepping). No .ic: with uic it acts only through capacitors, and
* a kit cap_cmim's unlisted inner node (0 V) overrides it (docs/notes/dco-start-uic.md)
IKICK 0 outp PWL(0 0 10p 200u 60p 200u 70p 0)
* the control lines, one PWL source each (VEN en, VC5 c5 .. VC0 c0, VF31 f31 .. VF0 f0,
* VUP up, VACQ acq, VTRK trk): 100 ps edges, since 20 ps edges on all 32 fine lines at
* once stopped trap
.include dco_controls.sp

*** DUT ****************************************************************************
* the corner's header and the dco cell
.include cells.sp
* dco with its two coils; the coils take the header's coil_l_scale (no default)
.include analog/dco_tank.sp
XDUT vdd 0 outp outn vbn vbp en c5 c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 up acq trk dco_tank
* div2_ms input stand-in: its AC-coupling capacitors' load, 10 fF a side
CLDP outp 0 10f
CLDN outn 0 10f

*** MEASURES ***********************************************************************
* frequency, swing and power are taken by benches/dco.py from wave.txt (OUTP, OUTN, the
* supply current and the NMOS pair's common source LS)
* the coils' scale this deck simulated with, for the bench's record
.csparam coil_l_scale_used={coil_l_scale}

*** CONTROL ************************************************************************
.control
echo coil_l_scale_used = $&coil_l_scale_used
save v(outp) v(outn) i(VDD) v(xdut.ls)
* $tstep $tstop $tmax: set by dco_run.ctl
.include dco_run.ctl
tran $tstep $tstop 0 $tmax uic
wrdata wave.txt v(outp) v(outn) i(VDD) v(xdut.ls)
quit
.endc
.end
