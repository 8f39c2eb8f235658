* dco hop bench: the dco cell with its two coils hopping its codes (benches/hops.py)
* One transient, the oscillator running through a list of code settings with no
* restart: each setting is held for a settling time and a fit window, and each change
* of setting is a hop whose timing offset benches/hops.py fits from the zero crossings
* of OUTP - OUTN before and after it. benches/hops.py (measure_kicks, for the dco and
* model benches) fills the run folder with:
*   cells.sp          the corner's header (models, .temp, .param vdd, coil_l_scale) and
*                     the dco cell: $SIGNOFF_HEADER and $SIGNOFF_NETLIST inside signoff,
*                     benches/spice.py's own header and analog/dco.sp by hand
*   hop_params.sp     .param step_ps: the transient's time step (5 ps: 50 steps a cycle)
*   hop_controls.sp   one PWL source a control line (EN, C5..C0, F31..F0, UP, ACQ, TRK),
*                     levels {0*vdd} or {1*vdd}; at a hop every line that changes ramps
*                     with the loop deck's dac_out edges (t_rise, t_fall of
*                     benches/loop.sp: the logic's outputs into the banks), all from the
*                     same instant, as the logic's coarse and fine outputs change on one
*                     clk_fb edge
*   hop_run.ctl       the transient's time step, stop time and maximum step (tran below)
*   analog/           copies of the project's analog/ files it includes: dco_tank.sp
* and reads back wave.txt (wrdata: OUTP, OUTN) and the echoed coil_l_scale_used.

*** OPTIONS ************************************************************************
* trap at a fixed maximum step, KLU, as benches/dco.sp
.options method=trap klu

*** PARAMETERS *********************************************************************
* step_ps    the time step, ps (hop_params.sp); vdd and coil_l_scale come with the header
.include hop_params.sp

*** SUPPLIES ***********************************************************************
VDD vdd 0 {vdd}
* bias_cgm stand-in: 20 uA into the diode-connected reference devices (as benches/dco.sp)
IBN vdd vbn 20u
XMBN vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
IBP vbp 0 20u
XMBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
* bias start: as benches/dco.sp, the lines from 0 V with every node (uic; no .ic, which
* does not act on a node of MOS gates only). Neither line reaches a device of the dco;
* the coarse bank's VB, made from VDD, starts at 0 V with the rest (no .ic, as
* benches/dco.sp), overshoots to ~285 mV and is within 1 mV of its point at 150 ns
* (docs/notes/dco-vb-start.md), which the first setting waits for (benches/hops.py
* START_CYCLES)

*** STIMULUS ***********************************************************************
* start: no operating point (tran ... uic), every node at 0 V, the supply and the
* controls at their values from t = 0, and the stated kick of benches/dco.sp, 200 uA
* for 50 ps into OUTP (10 fC) (docs/notes/dco-start-uic.md)
IKICK 0 outp PWL(0 0 10p 200u 60p 200u 70p 0)
* the control lines, one PWL source each (VEN en, VC5 c5 .. VC0 c0, VF31 f31 .. VF0 f0,
* VUP up, VACQ acq, VTRK trk); the proportional cell parked (TRK = 0, ACQ = 0, UP = 0)
.include hop_controls.sp

*** DUT ****************************************************************************
* the corner's header and the dco cell
.include cells.sp
* dco with its two coils; the coils take the header's coil_l_scale (no default)
.include analog/dco_tank.sp
XDUT vdd 0 outp outn vbn vbp en c5 c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 up acq trk dco_tank
* div2_ms input stand-in: its AC-coupling capacitors' load, 10 fF a side (as benches/dco.sp)
CLDP outp 0 10f
CLDN outn 0 10f

*** MEASURES ***********************************************************************
* the hops' timing offsets are fitted by benches/hops.py from wave.txt (OUTP, OUTN)
* the coils' scale this deck simulated with, for the bench's record
.csparam coil_l_scale_used={coil_l_scale}

*** CONTROL ************************************************************************
.control
echo coil_l_scale_used = $&coil_l_scale_used
save v(outp) v(outn)
* $tstep $tstop $tmax: set by hop_run.ctl
.include hop_run.ctl
tran $tstep $tstop 0 $tmax uic
wrdata wave.txt v(outp) v(outn)
quit
.endc
.end
