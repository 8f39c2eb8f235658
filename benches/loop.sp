* loop bench: the whole transistor loop with the logic in d_cosim (benches/loop.py)
* Every analog block (bias, the DCO with its coils, divide-by-2, the two CML-to-CMOS
* buffers, the spine gate into 500 fF, the TSPC chain with re-phase and retiming, the
* reference's replica path, the detector) and the logic (d_cosim, Icarus), from reset
* through re-phase, gears 0, 1 and 2 and the lock, to the harness's step and its
* response. benches/loop.py (loop_deck, run_deck) fills the run folder with:
*   cells.sp            the corner's header (models, .temp, .param vdd, coil_l_scale) and
*                       every cell: $SIGNOFF_HEADER and $SIGNOFF_NETLIST inside signoff,
*                       by hand benches/spice.py's header, analog/behav/digital_models.sp
*                       and analog/ (or analog/behav/ for the cells named by --behav)
*   loop_reference.sp   VREFE and VREFL: the reference and its copy STEP_PS (15 ps)
*                       later, PWL sources over the run's cycles
*   loop_logic.sp       .model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"]
*                       delay=1p: the logic compiled for this run (tb/build_cosim.sh, its
*                       preloads from the DCO probe), by its bare lower-case name in the
*                       run folder, ngspice's working directory: ngspice folds the case of
*                       sim_args, and an absolute path with a capital letter reached
*                       Icarus in lower case (design review T8,
*                       docs/notes/loop-cosim-case-folding.md)
*   loop_cosim.vvp      that compiled logic
*   loop_run.ctl        the transient's time step, stop time (the cap on the run's
*                       cycles) and maximum step (tran below)
*   analog/             copies of the project's analog/ files it includes: dco_tank.sp,
*                       dco_loaded.sp, divchain.sp (the levels above the cells)
* and reads back loop.raw.

*** OPTIONS ************************************************************************
* Sparse, not KLU: from uic KLU chooses its pivots once, at the first point, with the
* supply at 0 V, and at slow that order fails near 1 ns (NaN on the bias); on this deck
* Sparse costs about 10 % more a time point (docs/notes/loop-klu-extracted.md)
.options method=trap

*** PARAMETERS *********************************************************************
* (vdd and coil_l_scale come with the corner's header, cells.sp)

*** SUPPLIES ***********************************************************************
* one analog supply for every block; the logic runs in d_cosim (its power: OpenSTA)
VDDA vdda 0 {vdd}
VEN en 0 {vdd}

*** STIMULUS ***********************************************************************
* reference 125 MHz, 30 ps edges, rising edges from 2 ns on (loop_reference.sp); the
* bench's harness (tb/loop_cosim.v) switches to the copy 15 ps later on a falling edge
* once its trigger has come
.include loop_reference.sp
BREF ref 0 V = v(step_en) > {0.5*vdd} ? v(ref_late) : v(ref_early)
* en (rst_n of the logic) released after the DCO and the chain run
VRST rst_n 0 PWL(0 0 20n 0 20.05n {vdd})

*** DUT ****************************************************************************
* the corner's header and the cells
.include cells.sp
.include analog/dco_tank.sp
.include analog/dco_loaded.sp
.include analog/divchain.sp
* the DCO with its real loads: the same fragment as the probe's (L2)
XDL vdda 0 en c5 c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 up acq trk
+ outp outn d2p d2n ck2g cks dco_loaded
XGATE vdda 0 cks spine_en spine spine_gate
CSPINE spine 0 500f
XCHAIN vdda 0 ck2g rph clkfb divchain
* the reference's path to the detector: a copy of clk_fb's output stage and load (R8, L4)
XREFBUF vdda 0 ref refb refbuf
XPD vdda 0 refb clkfb up upd bbpd
* the logic's clk_fb buffer input (its own buffer, R8)
CLOGB clkfb 0 3f
* ---- the logic in d_cosim (Icarus), explicit small delays everywhere
.model adc_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
* the logic's outputs: 100 ps edges, as a standard cell driving a bank line
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p
* the logic itself, this run's compiled copy (.model logic d_cosim). XSPICE only warns
* when the co-simulator's port counts differ from the instance's ("mismatched
* XSPICE/co-simulator input counts: 4/0" when Icarus found no file) and runs on without
* the logic: benches/loop.py stops the run at once on that line (COSIM_FATAL)
.include loop_logic.sp
AIN [clkfb ref upd rst_n] [d_clkfb d_ref d_upd d_rstn] adc_in
* one input vector, one output vector: the harness's step_en and done, the spine's
* enable, lock, RPH, the proportional cell's mode, the gear, the coarse code, the fine
* thermometer
ALOG [d_rstn d_upd d_ref d_clkfb]
+ [d_step_en d_done d_spine_en d_lock d_rph d_trk d_acq d_gear1 d_gear0
+ d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16
+ d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] logic
AOUT [d_step_en d_done d_spine_en d_lock d_rph d_trk d_acq d_gear1 d_gear0
+ d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16
+ d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [step_en done spine_en lock rph trk acq gear1 gear0 c5 c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] dac_out
* start from these node voltages (no operating point: the logic holds the chain in
* reset, the DCO starts from an unbalanced tank, the divider from an unbalanced state
* (docs/notes/clkpath-div-symmetric-start.md), the bias from near its point: VBN at
* bias_cgm's design point, 0.50 V; it reaches div2_ms's tail (the DCO does not use it).
* The DCO's coarse-bank VB (1 pF, made from VDD: analog/dco.sp dco_coarse) starts at
* 0 V, overshoots to ~285 mV and is within 1 mV of its point at 150 ns
* (docs/notes/dco-vb-start.md), inside the ~27 reference cycles (~216 ns) from reset to
* gear 0)
.ic v(outp)={0.5*vdd+0.1} v(outn)={0.5*vdd-0.1} v(d2p)={vdd} v(d2n)=0 v(xdl.vbn)=0.5 v(xdl.vbp)=0.5

*** MEASURES ***********************************************************************
* phase error, gears, lock, the step and the supply power are taken by benches/loop.py
* (analyse) from loop.raw

*** CONTROL ************************************************************************
.control
set filetype=binary
* XSPICE lowers the truncation tolerance to 1 when any A device is present, which cut
* the steps to 2 ps and tripled the run (docs/notes/loop-xspice-trtol.md)
set xtrtol=7
* the harness's done: the step's response is in (L1); the cap is the tran's end
stop when v(done) > 0.5
save v(ref) v(clkfb) v(xchain.q2) v(lock) v(gear1) v(gear0) v(rph) v(up) v(spine) v(step_en) v(done) i(vdda) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* $tstep $tstop $tmax: set by loop_run.ctl
.include loop_run.ctl
tran $tstep $tstop 0 $tmax uic
write loop.raw
rusage everything
quit
.endc
.end
