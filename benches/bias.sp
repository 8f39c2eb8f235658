* bias: bias_cgm operating point, power, shut-down and start-up
*
* One transient in three phases of 125 reference cycles (8 ns) each:
*   A  VDD ramps 0 -> vdd in 100 ns with EN tied to VDD: start-up from power-on
*   B  EN falls with VDD up: the shut state (VBN at VSS, VBP at VDD, no current),
*      which is also the loop's zero-current state the start-up must leave
*   C  EN rises: start-up from the zero state; the operating point is read at
*      the end of C
* Run with: python3 benches/spice.py benches/bias.sp --corner typ --cells bias_cgm
* Figures: ib_ua, ibp_ua (currents of the VBN and VBP output branches, M1 and
* M4), gm_us (gm of M4, the diode PMOS whose gm the loop holds at 1/R), gmn_us
* (gm of M1), vbn_v, vbp_v, imirror_n_ua, imirror_p_ua (a 2u/1u NMOS and a 4u/1u
* PMOS user mirror at |VDS| = 0.6 V), power_mw (the cell's supply), ioff_na
* (its supply current with EN = 0), vbn_off_v, vbp_off_v, start_vdd_ns (from
* the start of the VDD ramp), start_ns (from EN rising), each to VBN within 1 %
* of its final value, and started (1 when both start-ups reached the same
* operating point and settled before the last 25 cycles of their phase).

* Start: uic from every node at 0 V with VDD (a PWL from 0) and EN at 0 V, the
* power-on state, which is a solution of the circuit: no operating point is
* solved. The constant-gm loop is a balance with two states, zero current and
* its operating point; the start-up circuit must leave the zero state, so the
* bench states that state as its start rather than take whichever point the
* solver finds. The shut-state current at the end is an operating point with
* EN = 0, which has one state (VBN held at VSS, VBP at VDD).

******************************************************************** OPTIONS
.option method=trap
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

******************************************************************** PARAMETERS
.param tref_ns=8
* length of each phase in reference cycles, and the time step: no frequency is
* measured here, a 0.1 ns maximum step resolves the start-up edges (tens of ns)
.param phase_cycles=125
.param tstep_ns=0.1
.param tramp_ns=100
.param tedge_ns=0.1
* stand-in for the user mirrors' gates on each line (about 20 devices), so that
* with the cell's own 0.5 pF MIM and wire load each line carries about 1 pF
.param cload_pf=0.4
.param tph_ns={phase_cycles*tref_ns}

******************************************************************** SUPPLIES
VDD vdd 0 pwl(0 0 {tramp_ns*1n} {vdd})
VSS vss 0 0
* the user PMOS mirror has its own supply so that VDD carries the cell alone
VDDM vddm 0 pwl(0 0 {tramp_ns*1n} {vdd})

******************************************************************** STIMULUS
* EN follows VDD through phase A, falls at the start of B, rises at the start of C
VEN en 0 pwl(0 0 {tramp_ns*1n} {vdd} {tph_ns*1n} {vdd} {(tph_ns+tedge_ns)*1n} 0
+ {2*tph_ns*1n} 0 {(2*tph_ns+tedge_ns)*1n} {vdd})

******************************************************************** DUT
XDUT vdd vss en vbn vbp bias_cgm
* user mirrors, one per line, at |VDS| = 0.6 V
XMN dn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
VDN dn vss 0.6
XMP dp vbp vddm vddm sg13_lv_pmos w=4u l=1u ng=1 m=1
VDP dp vss {vdd-0.6}
* the other user gates on each line
CLN vbn vss {cload_pf*1p}
CLP vbp vdd {cload_pf*1p}

******************************************************************** MEASURES
* Values handed to CONTROL, in seconds and volts
.csparam tph={tph_ns*1n}
.csparam twin={25*tref_ns*1n}
.csparam tstep={tstep_ns*1n}
.csparam vsup={vdd}
* In CONTROL: a final value is the mean over the last 25 reference cycles of a
* phase; a start-up time is the last time VBN lies outside +-1 % of the final
* value of its phase, counted from the start of that phase (0 if never outside).

******************************************************************** CONTROL
.control
save time v(vbn) v(vbp) i(vdd) i(ven) i(vdn) i(vdp) @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm]
+ @n.xdut.xm4.nsg13_lv_pmos[ids] @n.xdut.xm4.nsg13_lv_pmos[gm]
let tend = 3*tph
tran $&tstep $&tend 0 $&tstep uic
let t = time
* ---- windows: last 25 reference cycles of phases A, B, C
let wa = (t gt (tph - twin)) and (t lt tph)
let wb = (t gt (2*tph - twin)) and (t lt 2*tph)
let wc = t gt (tend - twin)
* ---- operating point, end of C
let ib_ua = 1e6 * mean(@n.xdut.xm1.nsg13_lv_nmos[ids] * wc) / mean(wc)
let ibp_ua = 1e6 * mean(abs(@n.xdut.xm4.nsg13_lv_pmos[ids]) * wc) / mean(wc)
let gm_us = 1e6 * mean(@n.xdut.xm4.nsg13_lv_pmos[gm] * wc) / mean(wc)
let gmn_us = 1e6 * mean(@n.xdut.xm1.nsg13_lv_nmos[gm] * wc) / mean(wc)
let vbn_v = mean(v(vbn) * wc) / mean(wc)
let vbp_v = mean(v(vbp) * wc) / mean(wc)
let imirror_n_ua = -1e6 * mean(i(vdn) * wc) / mean(wc)
let imirror_p_ua = 1e6 * mean(i(vdp) * wc) / mean(wc)
let power_mw = -1e3 * vsup * mean((i(vdd) + i(ven)) * wc) / mean(wc)
* ---- shut state, end of B
let vbn_off_v = mean(v(vbn) * wb) / mean(wb)
let vbp_off_v = mean(v(vbp) * wb) / mean(wb)
* ---- start-up from the VDD ramp (phase A)
let vbn_a = mean(v(vbn) * wa) / mean(wa)
let outa = (abs(v(vbn) - vbn_a) gt 0.01 * vbn_a) and (t lt tph)
let start_vdd_ns = 1e9 * vecmax(t * outa)
* ---- start-up from EN rising (phase C)
let outc = (abs(v(vbn) - vbn_v) gt 0.01 * vbn_v) and (t gt 2*tph)
let start_ns = 1e9 * vecmax((t - 2*tph) * outc)
* ---- both start-ups reached the operating point: final VBN of A and of C agree
*      within 1 %, VBN is well above zero, and each settled before its window
let settled_a = start_vdd_ns lt 1e9 * (tph - twin)
let settled_c = start_ns lt 1e9 * (tph - twin)
let started = (abs(vbn_a - vbn_v) lt 0.01 * vbn_v) and (vbn_v gt 0.2) and settled_a and settled_c
* ---- shut-state supply current: a DC operating point with VDD up and EN = 0
*      (the transient's sub-nA currents are below its integration error)
set trplot = $curplot
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vddm[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @ven[pwl] = [ 0 0 1 0 ]
op
let ioff_na = -1e9 * i(vdd)
print ioff_na
setplot $trplot
print ib_ua ibp_ua gm_us gmn_us vbn_v vbp_v imirror_n_ua imirror_p_ua power_mw
print vbn_off_v vbp_off_v
print start_vdd_ns start_ns started
.endc
.end
