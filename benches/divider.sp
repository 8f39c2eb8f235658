* divider bench: the TSPC chain, its re-phase and the retiming latch (divchain) from ck2g
* divchain (analog/divchain.sp) driven from ck2g, the ck2g copy of c2c behind div2_ms fed
* by an ideal differential DCO sine (front real), or from an ideal rail-to-rail ck2g
* (front ideal), through a re-phase sequence on RPH: held from the start, released on a
* reference edge, held again at a time unrelated to any clock, released again.
* benches/divider.py runs this deck once a case (DCO frequency, the reference's phase
* against ck2g, the front), each in its own run folder, and fills there:
*   cells.sp             the corner's header (models, .temp, .param vdd) and the cells
*                        tspc_div2, retime, div2_ms and c2c, with either front (ngspice
*                        needs the subcircuits of the .if branch it leaves out too:
*                        docs/notes/bench-deck-if-subckt.md): $SIGNOFF_HEADER and
*                        $SIGNOFF_NETLIST inside signoff, benches/spice.py's own header
*                        and analog/ by hand
*   divider_params.sp    .param fdco_ghz, tref_ns, tlogic_ns, ref0_ns, shift_ns, front_real,
*                        vbn_start_v
*   divider_rph.sp       VRPH, the logic's RPH as a PWL source
*   divider_run.ctl      the transient's time step, stop time and maximum step (tran below)
*   analog/              copies of the project's analog/ files it includes:
*                        divchain.sp (the level above the cells)
* and reads back wave.txt (wrdata): every measure is taken in benches/divider.py.
*
* Start: the operating point (with rshunt, OPTIONS), then RPH held from t = 0: the hold
* forces the stages to Q = 0, 0, 1, 1 and clk_fb high within a few ck2g cycles, whatever
* state the operating point left in the TSPC loops and latches; the bench checks clk_fb
* held high and ck2g running before the first release. The real front's start: see its
* .ic. No uic: with it the bias line starts at 0 V, div2_ms has no tail current and
* loses the stated imbalance (docs/notes/divider-uic-start.md).

*** OPTIONS ************************************************************************
* rshunt: 1 TOhm from every node to ground. The TSPC stages' dynamic nodes have no DC
* path with the clock at a rail, and the real front starts ck2g near mid-rail; without
* it the operating point does not converge. 1.2 pA at 1.2 V: far below the devices' own
* leakage, a 5 ms time constant on 5 fF
.option method=trap rshunt=1e12

*** PARAMETERS *********************************************************************
* fdco_ghz    the ideal DCO's frequency (ck2g runs at half of it)
* tref_ns     the reference period (125 MHz)
* tlogic_ns   RPH's fall after the reference edge (the logic's flop)
* ref0_ns     the first reference rising edge, before the shift
* shift_ns    the reference's shift against ck2g (a share of a ck2g period)
* front_real  1: div2_ms and c2c from an ideal sine; 0: an ideal ck2g
* vbn_start_v the bias stand-in's VBN at this corner, measured alone (the real front's start)
.include divider_params.sp
.param tdco_ns={1/fdco_ghz} tck_ns={2/fdco_ghz}

*** SUPPLIES ***********************************************************************
VDD vdd 0 {vdd}
* VDDF: the front end (div2_ms, c2c, bias stand-in), kept apart from the DUT's power
VDDF vddf 0 {vdd}

*** STIMULUS ***********************************************************************
* ideal 125 MHz reference: only the timing origin of the measures
VREF ref 0 pulse(0 {vdd} {(ref0_ns+shift_ns)*1n} 20p 20p {tref_ns/2*1n-20p} {tref_ns*1n})
* the logic's RPH: held from the start, dropped tlogic_ns after two reference edges,
* raised again between them at a time unrelated to any clock (divider_rph.sp)
.include divider_rph.sp
.if (front_real == 1)
* ideal differential DCO, 0.4 V peak a side
VINP inp 0 sin(0.6 0.4 {fdco_ghz*1g} 0 0 0)
VINN inn 0 sin(0.6 0.4 {fdco_ghz*1g} 0 0 180)
* stand-in for bias_cgm's VBN: its diode, 20 uA
IB vddf vbn 20u
XMB vbn vbn 0 0 sg13_lv_nmos w=2u l=1u
XDIV vddf 0 inp inn d2p d2n vbn div2_ms
* the spine c2c's inputs on div2_ms, ~12 fF a side plus wire
CD2P d2p 0 20f
CD2N d2n 0 20f
* the ck2g copy of c2c
XC2C vddf 0 d2p d2n ck2g c2c drive=0.5
* start of div2_ms, a balance (its latches are driven symmetrically: a noiseless run
* can hold the balanced point, docs/notes/clkpath-div-symmetric-start.md): the
* operating point is solved with its outputs held 0.3 V apart, then they are released
* at t = 0 (no uic: the bias line and the AC couplings start at their operating point)
* The bias line's start: VBN held at the stand-in's own design point at this corner
* (vbn_start_v, divider_params.sp: benches/divider.py measures the 20 uA in the 2u/1u
* diode alone, bias_cgm's VBN branch, 0.50 V at typ) through the operating point and
* released at t = 0 with the outputs. Left to the solver, or started from a .nodeset,
* this deck's operating point can end "Transient op failed, timestep too small;
* trouble with node vbn" (a .nodeset did at typ and fast: docs/notes/bench-bias-start.md)
.ic v(d2p)={vdd-0.1} v(d2n)={vdd-0.4} v(vbn)={vbn_start_v}
.else
* ideal ck2g, rail-to-rail, 25 ps edges (the c2c ck2g copy's slope)
VCK ck2g 0 pulse(0 {vdd} 1n 25p 25p {tck_ns/2*1n-25p} {tck_ns*1n})
.endif

*** DUT ****************************************************************************
* the corner's header and the cells
.include cells.sp
.include analog/divchain.sp
XDUT vdd 0 ck2g rph clkfb divchain
* detector clock input ~10 fF and the logic's clock buffer ~5 fF (the 30 fF wire is in
* divchain)
CL clkfb 0 15.0f

*** MEASURES ***********************************************************************
* in benches/divider.py, from the vectors written below

*** CONTROL ************************************************************************
.control
set num_threads=1
* $tstep $tstop $tmax: set by divider_run.ctl (50 steps a DCO cycle, 5 ps at most)
.include divider_run.ctl
tran $tstep $tstop 0 $tmax
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(rph) v(ck2g) v(xdut.rphsb) v(xdut.q1) v(xdut.q2) v(xdut.q4) v(clkfb) i(v.xdut.vmt) i(v.xdut.vms) i(v.xdut.vmr) v(vdd)
.endc
.end
