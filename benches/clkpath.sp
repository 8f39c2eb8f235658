clkpath -- divider, CML-to-CMOS buffers and spine gate from an ideal DCO source
*
* What it shows: div2_ms divides 3.3, 4.0 and 4.9 GHz by 2 (design review R5),
* the spine path div2_ms -> c2c -> spine_gate (EN = 1) drives the 500 fF spine
* with its duty cycle, and the ck2g copy of c2c drives the TSPC chain's 20 fF.
* Run: python3 benches/spice.py benches/clkpath.sp --corner typ
*        --cells div2_ms c2c spine_gate --dir build/runs/clkpath_typ
* Prints per input frequency (suffix _3g3, _4g0, _4g9):
*   div_ok        1 when the spine and the ck2g outputs are both at f_in / 2
*                 within 0.1 % (over 20 output periods), else 0
*   f_out_ghz     spine frequency (gate output)
*   duty_pct      spine high time at VDD/2 over the period
*   power_*_mw    each block's own supply, averaged over 20 output periods
* and the 4.0 GHz figures again without suffix.

*********************************************************************** OPTIONS
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6

******************************************************************** PARAMETERS
* input frequency (altered by the CONTROL loop), amplitude per side, common
* mode of the ideal source (div2_ms AC-couples it: any value works)
.param fin=4.0e9 ampl_v=0.3 vcm_src_v=0.6
* spine wire load, ck2g's load (TSPC chain input and its wire)
.param cspine_ff=500 cck2g_ff=20

********************************************************************** SUPPLIES
* one supply a block, so each block's power is its own supply's
VDIV  VDD_DIV  0 {vdd}
VC2CS VDD_C2CS 0 {vdd}
VC2CG VDD_C2CG 0 {vdd}
VGATE VDD_GATE 0 {vdd}
* bias_cgm stand-in: 20 uA into the diode NMOS (w=2u l=1u) whose gate is VBN
VBIAS VDD_BIAS 0 {vdd}
IBN   VDD_BIAS VBN 20u
XMBN  VBN VBN 0 0 sg13_lv_nmos w=2u l=1u

********************************************************************** STIMULUS
* ideal DCO: differential sine, 300 mV peak a side
VINP INP 0 sin({vcm_src_v} {ampl_v} {fin})
VINN INN 0 sin({vcm_src_v} {-ampl_v} {fin})
* gate enable from the logic, held open
VEN EN 0 {vdd}
* Start (each of the three runs): the operating point solved with div2_ms's
* outputs held 0.3 V apart (.ic), released at t = 0. div2_ms is a balance: from
* its free operating point a noiseless run keeps the symmetric divider balanced
* (outputs following the input at f_in, no division; seen at fast), where a real
* one leaves it on its noise (docs/notes/clkpath-div-symmetric-start.md). Held
* apart, the operating point has no balance left to choose: both c2c have one
* state each, and the spine gate's latch takes EN = 1 in CK's first low phase,
* 120 input periods before the measures. At slow ngspice reaches this point by
* gmin stepping. No uic: with it, .ic acts only through capacitors, the bias
* line (MOS gates only) starts at 0 V, and div2_ms, without tail current, loses
* the stated imbalance (docs/notes/divider-uic-start.md).
.ic v(DIVP)={vdd-0.1} v(DIVN)={vdd-0.4}
* bias start: the operating point's search starts from VBN at the bias's design point,
* 0.50 V (0.46 .. 0.55 V over corners: analog/bias_cgm.sp, bench bias), and solves it
* free from there (.nodeset; docs/notes/bench-bias-start.md)
.nodeset v(VBN)=0.5

*************************************************************************** DUT
XDIV  VDD_DIV  0 INP INN DIVP DIVN VBN div2_ms
XC2CS VDD_C2CS 0 DIVP DIVN CKS c2c drive=1
XC2CG VDD_C2CG 0 DIVP DIVN CKG c2c drive=0.5
XGATE VDD_GATE 0 CKS EN SPINE spine_gate
CSPINE SPINE 0 {cspine_ff*1f}
CCK2G  CKG   0 {cck2g_ff*1f}

********************************************************************** MEASURES
* in CONTROL: 180 input periods a run; the first 120 (60 output periods) let
* the AC couplings settle (at slow and 4.9 GHz the c2c input bias takes ~10 ns
* to centre on the divider's output), then 20 output periods are measured at
* VDD/2; time step 1/50 of the input period

*********************************************************************** CONTROL
.control
set tags = ( _3g3 _4g0 _4g9 )
let fins = vector(3)
let fins[0] = 3.3e9
let fins[1] = 4.0e9
let fins[2] = 4.9e9
let k = 0
foreach tag $tags
  let f = fins[k]
  let tstep = 1/(50*f)
  let tsettle = 120/f
  let tstop = 180/f
  alterparam fin = $&f
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vh = v(VDD_DIV)/2
  meas tran vhalf avg vh
  meas tran tr1 when v(SPINE)=vhalf rise=1 td=$&tsettle
  meas tran tr2 when v(SPINE)=vhalf rise=21 td=$&tsettle
  meas tran tf1 when v(SPINE)=vhalf fall=1 td=$&tr1
  meas tran tg1 when v(CKG)=vhalf rise=1 td=$&tsettle
  meas tran tg2 when v(CKG)=vhalf rise=21 td=$&tsettle
  meas tran idiv avg i(VDIV) from=$&tr1 to=$&tr2
  meas tran ic2cs avg i(VC2CS) from=$&tr1 to=$&tr2
  meas tran ic2cg avg i(VC2CG) from=$&tr1 to=$&tr2
  meas tran igate avg i(VGATE) from=$&tr1 to=$&tr2
  let fs = 20/(tr2-tr1)
  let fg = 20/(tg2-tg1)
  let ok = (abs(fs/(f/2)-1) lt 1e-3) * (abs(fg/(f/2)-1) lt 1e-3)
  let fout_ghz = fs/1e9
  let duty = 100*(tf1-tr1)*fs
  let pdiv = -idiv*vhalf*2e3
  let pc2cs = -ic2cs*vhalf*2e3
  let pc2cg = -ic2cg*vhalf*2e3
  let pgate = -igate*vhalf*2e3
  echo "div_ok$tag = $&ok"
  echo "f_out_ghz$tag = $&fout_ghz"
  echo "duty_pct$tag = $&duty"
  echo "power_div_mw$tag = $&pdiv"
  echo "power_c2c_spine_mw$tag = $&pc2cs"
  echo "power_c2c_ck2g_mw$tag = $&pc2cg"
  echo "power_gate_mw$tag = $&pgate"
  if k eq 1
    set nom_fout = "$&fout_ghz"
    set nom_duty = "$&duty"
    set nom_pdiv = "$&pdiv"
    set nom_pc2cs = "$&pc2cs"
    set nom_pc2cg = "$&pc2cg"
    set nom_pgate = "$&pgate"
  end
  let k = k + 1
end
echo "f_out_ghz = $nom_fout"
echo "duty_pct = $nom_duty"
echo "power_div_mw = $nom_pdiv"
echo "power_c2c_spine_mw = $nom_pc2cs"
echo "power_c2c_ck2g_mw = $nom_pc2cg"
echo "power_gate_mw = $nom_pgate"
.endc
.end
