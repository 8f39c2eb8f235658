clock_path -- the loop's clock path from the DCO: the spine's clock and clk_fb's division
*
* What it shows: with the drawn DCO (extracted) running near 4.0 GHz on a fixed code, the
* clock path wired as the loop deck wires it (analog/dco_loaded.sp: bias_cgm, the DCO and
* its coils, div2_ms, the ck2g and spine copies of c2c; analog/divchain.sp on ck2g with
* RPH low; the detector and the logic's clock-buffer input on clk_fb; spine_gate open
* into the 500 fF spine) gives the fabric a full-swing clock at half the DCO and clk_fb
* at 1/32 of it. Run by benches/clock_path.py (signoff's command bench `clock_path` in
* signoff/crossings.toml), which writes the files included below into the run folder
* and reads wave.raw back:
*   cells.sp          the corner's header (models, .temp, .param vdd, coil_l_scale,
*                     dco_code) and every cell ($SIGNOFF_HEADER and $SIGNOFF_NETLIST)
*   controls.sp       the DCO's control lines: C5..C0 = the corner's dco_code, F = 16
*                     units, UP low, ACQ low, TRK high (tracking, the cell at its low
*                     side), full-swing DC levels
*   run.ctl           the transient's step, stop time and maximum step
*   analog/           copies of dco_tank.sp, dco_loaded.sp, divchain.sp

*** OPTIONS ************************************************************************
* Sparse, from uic, as the loop deck (benches/loop.sp)
.options method=trap

*** PARAMETERS *********************************************************************
* (vdd, coil_l_scale and dco_code come with the corner's header, cells.sp)

*** SUPPLIES ***********************************************************************
VDD vdd 0 {vdd}
VEN en 0 {vdd}
* the spine gate open (EN high from the start: its latch takes it in CK's first low phase)
VSEN spine_en 0 {vdd}
* re-phase released: the chain divides freely
VRPH rph 0 0
* the detector's reference input held low: the detector is clk_fb's load here
VREF refb 0 0

*** STIMULUS ***********************************************************************
.include controls.sp

*** DUT ****************************************************************************
.include cells.sp
.include analog/dco_tank.sp
.include analog/dco_loaded.sp
.include analog/divchain.sp
XDL vdd 0 en c5 c4 c3 c2 c1 c0
+ f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 up acq trk
+ outp outn d2p d2n ck2g cks dco_loaded
XCHAIN vdd 0 ck2g rph clkfb divchain
XPD vdd 0 refb clkfb up_pd upd bbpd
CLOGB clkfb 0 3f
*   the logic's clk_fb buffer input, as the loop deck's CLOGB
XGATE vdd 0 cks spine_en spine spine_gate
CSPINE spine 0 500f
*   the fabric spine (specification)
* start: the loop deck's (benches/loop.sp): no operating point (with the chain and the
* detector's dynamic nodes it has none that the transient can leave: tried), every node
* from 0 V but the tank and the divider, started unbalanced so that nothing starts on a
* balance, and the bias lines near their points; the coarse bank's VB settles within
* 150 ns (docs/notes/dco-vb-start.md), before the window
.ic v(outp)={0.5*vdd+0.1} v(outn)={0.5*vdd-0.1} v(d2p)={vdd} v(d2n)=0 v(xdl.vbn)=0.5 v(xdl.vbp)=0.5

*** MEASURES ***********************************************************************
* taken by benches/clock_path.py from wave.raw over the run's last 200 DCO periods

*** CONTROL ************************************************************************
.control
set filetype=binary
.include run.ctl
set xtrtol=7
tran $tstep $tstop 0 $tmax uic
let vd = v(outp)-v(outn)
write wave.raw vd v(spine) v(cks) v(ck2g) v(clkfb) i(vdd)
quit
.endc
.end
