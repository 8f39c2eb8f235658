fabric -- the fabric clock's duty at the spine: div2_ms, both c2c, spine_gate into 500 fF
*
* What it shows (specification, stretch row fabric_duty; design review R12 and the
* second review's case 4): the DCO's 4.0 GHz through the divide-by-2 (div2_ms), the
* spine's CML-to-CMOS buffer (c2c, drive=1) and the open clock gate (spine_gate) into
* the 500 fF spine, with the ck2g copy of c2c (drive=0.5) on the same divider outputs
* into its 20 fF, as in analog/dco_loaded.sp and the loop deck. Run by signoff, one
* mismatch sample a run (signoff's header carries the kit's mismatch section and the
* sample's seed):
*   signoff sim signoff/shrewdclock.toml fabric --corner slow --samples 30 -j 2
* The cells are the schematics (wire loads as below); nothing here is extracted.
*
* Source. The DCO is replaced by an ideal differential sine of the extracted DCO's own
* swing at slow (bench dco, clean-clone CI run of 0b2dfd9: 467 mV peak a side) and the
* schematic cell's common mode there (537 mV, docs/blocks/dco.md). A sine, not the
* tank's real drive: the LC tank filters its harmonics, div2_ms AC-couples the input
* (common mode irrelevant) and switches at the phases' crossings, so what reaches the
* duty is where INP and INN cross; an exact sine pair crosses every half period. The
* source is therefore ideal: duty of each phase 50 %, INN the exact complement of INP
* (no phase imbalance, no amplitude imbalance). The DCO-to-divider wire load (20 fF a
* side) sits on an ideal source here and has no effect, so it is left out.
*
* Figures (name = number), each over N_MEAS output periods after N_SETTLE output
* periods, crossings at VDD/2 (CMOS) or at zero difference (CML):
*   duty_pct            the spine's high time over the period (row fabric_duty)
*   duty_half1_pct / duty_half2_pct   the same over each half of the window: the
*                       settling check (they agree when the AC couplings have settled)
*   duty_c2c_pct        the spine copy of c2c's output (spine_gate's CK), before the gate
*   duty_ck2g_pct       the ck2g copy's output (the TSPC chain's clock)
*   duty_div_pct        div2_ms's OUTP - OUTN above zero
*   tr_spine_ps / tf_spine_ps   spine rise and fall times, 20 to 80 % of VDD, means
*   f_spine_ghz         spine frequency over the window (checks the division)
*   c_in_c2c_spine_ff   the spine copy's input capacitance at 2.0 GHz: the current into
*                       its INP over div2_ms's OUTP, fundamentals over the window: the
*                       load it puts on the divider
*   power_div_mw, power_c2c_spine_mw, power_c2c_ck2g_mw, power_gate_mw
*                       each block's own supply over the window

*********************************************************************** OPTIONS
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6

******************************************************************** PARAMETERS
* fin_hz      the DCO frequency at lock (2.0 GHz fabric clock)
* ampl_v      peak a side of the extracted DCO at slow (bench dco, run of 0b2dfd9)
* vcm_src_v   the schematic DCO's common mode at slow (div2_ms AC-couples it: any
*             value works)
* cspine_ff   the 500 fF fabric spine (specification)
* cck2g_ff    ck2g's load: the TSPC chain's input and its wire
* n_settle    output periods before the measures: c2c's AC couplings (52 kOhm x ~75 fF
*             at its input, divided by the inverter's gain) recentre from the start's
*             0.3 V kick; duty_half1_pct and duty_half2_pct check it
* n_meas      output periods measured (two halves of n_meas/2 for the settling check)
* steps       time steps per input period (50: the project's frequency rule)
.param fin_hz=4.0e9 ampl_v=0.467 vcm_src_v=0.537
.param cspine_ff=500 cck2g_ff=20
.param n_settle=80 n_meas=20 steps=50
.csparam fin_c={fin_hz}
.csparam nset_c={n_settle}
.csparam nmeas_c={n_meas}
.csparam steps_c={steps}
.csparam vdd_c={vdd}

********************************************************************** SUPPLIES
* one supply a block, so each block's power is its own supply's
VDIV  VDD_DIV  0 {vdd}
VC2CS VDD_C2CS 0 {vdd}
VC2CG VDD_C2CG 0 {vdd}
VGATE VDD_GATE 0 {vdd}
* bias_cgm stand-in: 20 uA into the diode NMOS (w=2u l=1u) whose gate is VBN, as
* bias_cgm's output branch; its device carries its mismatch too
VBIAS VDD_BIAS 0 {vdd}
IBN   VDD_BIAS VBN 20u
XMBN  VBN VBN 0 0 sg13_lv_nmos w=2u l=1u

********************************************************************** STIMULUS
* ideal DCO: exact complementary sines (duty 50 %, no phase or amplitude imbalance)
VINP INP 0 sin({vcm_src_v} {ampl_v} {fin_hz})
VINN INN 0 sin({vcm_src_v} {-ampl_v} {fin_hz})
* gate enable from the logic, held open (the latch takes it in CK's first low phase)
VEN EN 0 {vdd}
* Start: the operating point solved with div2_ms's outputs held 0.3 V apart, released
* at t = 0 (docs/notes/clkpath-div-symmetric-start.md; no uic:
* docs/notes/divider-uic-start.md)
.ic v(DIVP)={vdd-0.1} v(DIVN)={vdd-0.4}
* bias start: the operating point's search starts from VBN at the bias's design point,
* 0.50 V (0.46 .. 0.55 V over corners: analog/bias_cgm.sp, bench bias), and solves it
* free from there (.nodeset; docs/notes/bench-bias-start.md)
.nodeset v(VBN)=0.5

*************************************************************************** DUT
XDIV  VDD_DIV  0 INP INN DIVP DIVN VBN div2_ms
* 0 V sources into the spine copy's inputs: the charge it takes from the divider
VSP   DIVP DIVP_S 0
VSN   DIVN DIVN_S 0
XC2CS VDD_C2CS 0 DIVP_S DIVN_S CKS c2c drive=1
XC2CG VDD_C2CG 0 DIVP DIVN CKG c2c drive=0.5
XGATE VDD_GATE 0 CKS EN SPINE spine_gate
CSPINE SPINE 0 {cspine_ff*1f}
*   the spine's wire: the specification's 500 fF
CCK2G  CKG   0 {cck2g_ff*1f}
*   wire load: ck2g into the TSPC chain (input and its wire)

********************************************************************** MEASURES
* in CONTROL, after one transient of 2 x (n_settle + n_meas) + 4 input periods:
* the first rising spine edge after n_settle output periods starts the window; each
* of the n_meas periods gives its high time (rise to the next fall) at VDD/2, the
* duty is their sum over the window (rise 1 to rise n_meas + 1). The same for the two
* c2c outputs and for div2_ms's difference at zero.

*********************************************************************** CONTROL
.control
set num_threads=1
let fout = fin_c/2
let tper = 1/fout
let tstep = 1/(steps_c*fin_c)
let tset = nset_c*tper
let tstop = (2*(nset_c + nmeas_c) + 4)/fin_c
tran $&tstep $&tstop 0 $&tstep
let vh = vdd_c/2
let v20 = 0.2*vdd_c
let v80 = 0.8*vdd_c
let vdiff = v(DIVP) - v(DIVN)
let nm = nmeas_c
let nh = floor(nm/2)

* ---- the spine: duty, each half, rise and fall times
meas tran ts0 when v(SPINE)=$&vh rise=1 td=$&tset
let n1 = nm + 1
meas tran tsend when v(SPINE)=$&vh rise=$&n1 td=$&tset
let nh1 = nh + 1
meas tran tsmid when v(SPINE)=$&vh rise=$&nh1 td=$&tset
let hi = 0
let hi1 = 0
let trs = 0
let tfs = 0
let k = 1
while k le nm
  meas tran tr_k when v(SPINE)=$&vh rise=$&k td=$&tset
  meas tran tf_k when v(SPINE)=$&vh fall=1 td=$&tr_k
  let hi = hi + tf_k - tr_k
  if k le nh
    let hi1 = hi1 + tf_k - tr_k
  end
  let tq = tr_k - 0.25*tper
  meas tran r20 when v(SPINE)=$&v20 rise=1 td=$&tq
  meas tran r80 when v(SPINE)=$&v80 rise=1 td=$&r20
  let tq = tf_k - 0.25*tper
  meas tran f80 when v(SPINE)=$&v80 fall=1 td=$&tq
  meas tran f20 when v(SPINE)=$&v20 fall=1 td=$&f80
  let trs = trs + r80 - r20
  let tfs = tfs + f20 - f80
  let k = k + 1
end
let duty = 100*hi/(tsend - ts0)
let duty1 = 100*hi1/(tsmid - ts0)
let duty2 = 100*(hi - hi1)/(tsend - tsmid)
let trise_ps = 1e12*trs/nm
let tfall_ps = 1e12*tfs/nm
let fsp = 1e-9*nm/(tsend - ts0)

* ---- the spine copy of c2c (before the gate) and the ck2g copy
let hic = 0
let k = 1
while k le nm
  meas tran tcr when v(CKS)=$&vh rise=$&k td=$&tset
  meas tran tcf when v(CKS)=$&vh fall=1 td=$&tcr
  let hic = hic + tcf - tcr
  let k = k + 1
end
meas tran tc0 when v(CKS)=$&vh rise=1 td=$&tset
meas tran tcend when v(CKS)=$&vh rise=$&n1 td=$&tset
let dutyc = 100*hic/(tcend - tc0)

let hig = 0
let k = 1
while k le nm
  meas tran tgr when v(CKG)=$&vh rise=$&k td=$&tset
  meas tran tgf when v(CKG)=$&vh fall=1 td=$&tgr
  let hig = hig + tgf - tgr
  let k = k + 1
end
meas tran tg0 when v(CKG)=$&vh rise=1 td=$&tset
meas tran tgend when v(CKG)=$&vh rise=$&n1 td=$&tset
let dutyg = 100*hig/(tgend - tg0)

* ---- div2_ms: OUTP - OUTN above zero
let hid = 0
let k = 1
while k le nm
  meas tran tdr when vdiff=0 rise=$&k td=$&tset
  meas tran tdf when vdiff=0 fall=1 td=$&tdr
  let hid = hid + tdf - tdr
  let k = k + 1
end
meas tran td0 when vdiff=0 rise=1 td=$&tset
meas tran tdend when vdiff=0 rise=$&n1 td=$&tset
let dutyd = 100*hid/(tdend - td0)

* ---- the spine copy's input load at the clock's fundamental: the cosine and sine
* parts of OUTP and of the current into the spine copy's INP over the window's whole
* periods, C = Im(I / V) / w = (ai bv - bi av) / ((av^2 + bv^2) w)
let wout = 2*pi*fout
let vc = v(DIVP)*cos(wout*time)
let vs = v(DIVP)*sin(wout*time)
let ic = i(VSP)*cos(wout*time)
let is = i(VSP)*sin(wout*time)
meas tran av integ vc from=$&ts0 to=$&tsend
meas tran bv integ vs from=$&ts0 to=$&tsend
meas tran ai integ ic from=$&ts0 to=$&tsend
meas tran bi integ is from=$&ts0 to=$&tsend
let cin_ff = 1e15*(ai*bv - bi*av)/((av*av + bv*bv)*wout)

* ---- each block's power over the window
meas tran idiv avg i(VDIV) from=$&ts0 to=$&tsend
meas tran ic2cs avg i(VC2CS) from=$&ts0 to=$&tsend
meas tran ic2cg avg i(VC2CG) from=$&ts0 to=$&tsend
meas tran igate avg i(VGATE) from=$&ts0 to=$&tsend
let pdiv = -1e3*idiv*vdd_c
let pc2cs = -1e3*ic2cs*vdd_c
let pc2cg = -1e3*ic2cg*vdd_c
let pgate = -1e3*igate*vdd_c

echo "duty_pct = $&duty"
echo "duty_half1_pct = $&duty1"
echo "duty_half2_pct = $&duty2"
echo "duty_c2c_pct = $&dutyc"
echo "duty_ck2g_pct = $&dutyg"
echo "duty_div_pct = $&dutyd"
echo "tr_spine_ps = $&trise_ps"
echo "tf_spine_ps = $&tfall_ps"
echo "f_spine_ghz = $&fsp"
echo "c_in_c2c_spine_ff = $&cin_ff"
echo "power_div_mw = $&pdiv"
echo "power_c2c_spine_mw = $&pc2cs"
echo "power_c2c_ck2g_mw = $&pc2cg"
echo "power_gate_mw = $&pgate"
.endc
.end
