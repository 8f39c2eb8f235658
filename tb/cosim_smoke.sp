* cosim_smoke: the loop logic (tb/loop_cosim.v) in ngspice's d_cosim on Icarus
* Ideal 125 MHz clk_fb and reference, an UPD held high and then alternating;
* prints that the coarse code hops, F moves, the gears run and lock rises.
* Build the logic first (the preloads are the wrapper's parameters; its APB
* master writes them, pclk = the reference; the other registers keep their defaults):
*   tb/build_cosim.sh RUN -Ploop_cosim.PRE_C=40 -Ploop_cosim.PRE_INT=32000
* then, in RUN:  ngspice -b cosim_smoke.sp   (RUN holds loop_cosim.vvp)
* (`make -C tb smoke` does both.) clk_fb here is an ideal clock that runs on
* through the re-phases; the loop bench's chain stops it while RPH is high.

*======================================================================
* OPTIONS
*======================================================================
.option interp
* clk_fb period; the run is 150 cycles (tran below)
.param t_fb=8n

*======================================================================
* SUPPLIES
*======================================================================
.param vdd=1.2

*======================================================================
* STIMULUS
*======================================================================
* clk_fb: 125 MHz, first rising edge at 1 ns
VFB  clk_fb  0 PULSE(0 {vdd} 1n 20p 20p {t_fb/2-20e-12} {t_fb})
* reference: 125 MHz, 3 ns after clk_fb (unrelated phase for the re-phase handshake)
VREF clk_ref 0 PULSE(0 {vdd} 4n 20p 20p {t_fb/2-20e-12} {t_fb})
* rst_n (from en): released at 20 ns
VRST rst_n   0 PWL(0 0 20n 0 20.1n {vdd})
* UPD: high (DCO slow) until 380 ns, then alternating, each decision 0.5 ns
* after a clk_fb rising edge (the detector's resolution)
VUPD upd     0 PULSE({vdd} 0 381.5n 20p 20p {t_fb-20e-12} {2*t_fb})

*======================================================================
* DUT
*======================================================================
* bridges with explicit small delays (XSPICE defaults to 1 ns)
.model adc_in  adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p
.model logic   d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=1p
AIN  [clk_fb clk_ref upd rst_n] [d_clk_fb d_clk_ref d_upd d_rst_n] adc_in
* d_cosim lists a vector port's nodes MOST significant bit first and the
* ports in declaration order (checked here, ngspice-45 with Icarus 13;
* docs/notes/rtl-dcosim-port-width.md), so the nodes read as written:
* din[3:0]          = {rst_n, upd, clk_ref, clk_fb}
* dout[14:0],dout_f = {step_en, done, spine_en, lock, rph, trk, acq, gear[1:0], c[5:0]}, f[31:0]
ALOG [d_rst_n d_upd d_clk_ref d_clk_fb]
+    [d_step_en d_done d_spine_en d_lock d_rph d_trk d_acq d_gear1 d_gear0 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] logic
AOUT [d_step_en d_done d_spine_en d_lock d_rph d_trk d_acq d_gear1 d_gear0 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+    [step_en done spine_en lock rph trk acq gear1 gear0 c5 c4 c3 c2 c1 c0 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] dac_out

*======================================================================
* MEASURES
*======================================================================
* fine units on (sum of F), coarse code, gear (3 park, 0, 1, 2), times of the
* sequencer's re-phase (after the power-on one, which ends near 52 ns), gear 0,
* gear 2 (acq falls) and lock, and lock and spine_en at the end

*======================================================================
* CONTROL
*======================================================================
.control
tran 50p 1200n
let units = 0
let units = units + v(f0)/1.2
let units = units + v(f1)/1.2
let units = units + v(f2)/1.2
let units = units + v(f3)/1.2
let units = units + v(f4)/1.2
let units = units + v(f5)/1.2
let units = units + v(f6)/1.2
let units = units + v(f7)/1.2
let units = units + v(f8)/1.2
let units = units + v(f9)/1.2
let units = units + v(f10)/1.2
let units = units + v(f11)/1.2
let units = units + v(f12)/1.2
let units = units + v(f13)/1.2
let units = units + v(f14)/1.2
let units = units + v(f15)/1.2
let units = units + v(f16)/1.2
let units = units + v(f17)/1.2
let units = units + v(f18)/1.2
let units = units + v(f19)/1.2
let units = units + v(f20)/1.2
let units = units + v(f21)/1.2
let units = units + v(f22)/1.2
let units = units + v(f23)/1.2
let units = units + v(f24)/1.2
let units = units + v(f25)/1.2
let units = units + v(f26)/1.2
let units = units + v(f27)/1.2
let units = units + v(f28)/1.2
let units = units + v(f29)/1.2
let units = units + v(f30)/1.2
let units = units + v(f31)/1.2
let code = 0
let code = code + 1*v(c0)/1.2
let code = code + 2*v(c1)/1.2
let code = code + 4*v(c2)/1.2
let code = code + 8*v(c3)/1.2
let code = code + 16*v(c4)/1.2
let code = code + 32*v(c5)/1.2
let gearv = v(gear0)/1.2 + 2*v(gear1)/1.2
meas tran c_start   find code at=180n
meas tran c_end     find code at=1190n
meas tran units_min min units from=400n to=1190n
meas tran units_max max units from=400n to=1190n
meas tran t_rph     when v(rph)=0.6 rise=1 td=60n
meas tran t_gear0   when gearv=1.5 fall=1
meas tran t_gear2   when v(acq)=0.6 fall=1
meas tran t_lock    when v(lock)=0.6 rise=1
meas tran lock_end  find v(lock) at=1190n
meas tran spine_end find v(spine_en) at=1190n
let c_start_code = c_start
let c_end_code = c_end
let f_units_min = units_min
let f_units_max = units_max
let t_rph_ns = t_rph*1e9
let t_gear0_ns = t_gear0*1e9
let t_gear2_ns = t_gear2*1e9
let t_lock_ns = t_lock*1e9
let lock_end_v = lock_end
let spine_en_end_v = spine_end
echo "c_start_code = $&c_start_code"
echo "c_end_code = $&c_end_code"
echo "f_units_min = $&f_units_min"
echo "f_units_max = $&f_units_max"
echo "t_rph_ns = $&t_rph_ns"
echo "t_gear0_ns = $&t_gear0_ns"
echo "t_gear2_ns = $&t_gear2_ns"
echo "t_lock_ns = $&t_lock_ns"
echo "lock_end_v = $&lock_end_v"
echo "spine_en_end_v = $&spine_en_end_v"
.endc
.end
