* refbuf -- the reference's path to the detector: a replica of clk_fb's output stage
* and load (R8, L4), gated through a replica of the pull-down that makes its clock.
*
* clk_fb reaches the detector's FB pin from the retiming latch (retime.sp): its rising
* edge is the latch's output stage (M4-M6) turning on as the clock CK (stage 2's Q)
* falls, into clk_fb's 30 fF wire, the logic's clock-buffer input and the FB pin. CK
* falls through stage 2's NMOS 2-stack (tspc_div2.sp, tspc_div2_rst M9/M10, 1.2u each,
* its lower device held on by Y). This block gives the reference the same last stage
* and the same load, and gates its copy of M5 through the same kind of pull-down, an
* NMOS 2-stack whose lower device is held on, so the gate edge into the copied M5 slows
* with the corner as CK does.
*
* Ports, in order:
*   VDD    in   supply, 1.2 V +-5 %
*   VSS    in   ground
*   REFIN  in   the reference pad's output: 125 MHz square, rising 0 to VDD in 30 ps
*               (a linear ramp) at every corner, from 50 Ohm or less; ~3.7 um of gate
*               (~4 fF): MI1, MI2, MX1, MX2
*   REF    out  to the detector's REF pin (~8 fF, the same gates as its FB pin); carries
*               its own copy of clk_fb's other loads (CW, CLB)
* Supply: VDD only, no static current. Budget: within the detector's 0.3 mW; 0.018 mW
*   at typ measured (refbuf_power_mw, benches/bbpd.py, nominal).
* Devices: 8 MOS, two load capacitors.
*
* Delay. Skew is taken at the sources (REFIN against CK, both at mid-rail), so this
* path's delay, REFIN to the REF pin, must equal clk_fb's, CK to the FB pin (88 ps at
* typ, 128 at slow, 62 at fast with the real divider chain, benches/bbpd.py d_fb_ps).
* Of d_fb_ps about a third is CK's slope: M5 turns on as CK passes below VDD - |Vtp| and
* CK falls 20-80 % in 74 ps at typ, 108 at slow, 59 at fast (the stack and the slow
* rise of stage 1's Q that gates it). This path has one stage more (REFIN to CKR) and
* makes up for it with a faster gate edge than CK's. The former input inverter (N 1.3u
* / P 0.4u, a 16 ps edge) barely slowed with the corner: from typ to slow clk_fb's path
* slows by 39 ps and the inverter's path did by 31, so its balance against the real
* chain was +4.8 / +12.9 / +0.9 ps. A 2-stack, like CK's pull-down, slows with the
* corner as CK does; its width trades the balance's level against its spread over the
* corners, because REFIN's own 30 ps edge adds ~10 ps to this path that no corner moves
* (a stack of 1.2u, whose edge takes 0.43 of CK's time, follows clk_fb's path within
* 0.4 ps over the corners, but 15 ps behind it). Nominal models, d_fb_ps - d_ref_ps at
* typ / slow / fast, one-cycle transients in the bbpd deck at zero skew (by hand,
* 2026-12-23; more in docs/notes/refbuf-matched-delay.md):
*   inverter N 1.3u / P 0.4u  +4.8 / +12.7 / +0.9 ps  (the former refbuf)
*   stack 2.6u   / P 0.4u     +4.2 / +12.2 / +0.1 ps
*   stack 2.0u   / P 0.4u     -0.9 /  +5.1 / -3.9 ps
*   stack 1.75u  / P 0.4u     -4.0 /  +0.5 / -6.4 ps  (chosen)
*   stack 1.6u   / P 0.4u     -6.5 /  -2.9 / -8.2 ps
*   stack 1.2u   / P 0.2u    -14.9 / -14.9 / -14.8 ps
* The chosen stack in bench bbpd itself: -4.10 / +0.56 / -6.44 ps (sys_path_ps, nominal,
* `signoff sim signoff/shrewdclock.toml bbpd --corner C --samples 0`, 2026-12-23).
* Chosen: the slow corner, where the row's mismatch spread is the widest (sigma ~3 ps,
* 30 samples), sits near zero, and typ and fast, with less spread, lie a few ps early
* (the row's margins and the runs: docs/notes/refbuf-matched-delay.md).
* REFIN's edge still matters (port list above): a slower one needs the stack re-balanced.

.subckt refbuf VDD VSS REFIN REF
* MI1/MI3 CKR's pull-down, in the role of CK's (stage 2's M9/M10): a 2-stack, the upper
*         device gated by REFIN, the lower held on as Y holds M10, so its node s rests
*         at VSS as stage 2's d does. 1.75u each into M5's 7u gate (~10 fF): CKR falls
*         20-80 % in 22 ps at typ, 31 at slow, 18 at fast (CK: 74, 108, 59), the
*         balance above
XMI1 CKR REFIN s   VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 m=1
XMI3 s   VDD   VSS VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 m=1
* MI2     CKR's pull-up, in the role of stage 2's M8: 0.4u, a small fight while REFIN
*         rises; CKR then rises slowly (~0.1 ns), which only delays REF's falling edge,
*         unused by the detector
XMI2 CKR REFIN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
* MX1/MX2 XR = not REFIN for M6's gate, in the role of the latch's X. In the latch X
*         is low long before CK falls (D moved while the latch was closed), so M6 is
*         off when clk_fb rises: N 1u into M6's 2u gate alone falls ahead of CKR and
*         turns M6 off before M5 turns on. P 0.5u: REF's falling edge, unused
XMX1 XR  REFIN VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMX2 XR  REFIN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* M4-M6   copy of the retiming latch's output stage (retime.sp M4-M6, same devices,
*         same sizes). M4's gate is tied low: in the latch M4 is on (X low) with its
*         series node b at VDD when CK falls, and so it is here at every rising edge.
*         REF rises as M5 turns on, a 2-stack of 7u PMOS into the same load as
*         clk_fb's. M6 2u: the falling edge
XM4  b   VSS VDD VDD sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XM5  REF CKR b   VDD sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XM6  REF XR  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* wire load, removed once drawn: the copy of clk_fb's 30 fF route (divchain.sp CW)
CW   REF VSS 30f
* CLB     copy of the logic's clk_fb buffer input (the loop deck's CLOGB, 3 fF); it
*         becomes a gate of the same cell when the logic's buffer is chosen
CLB  REF VSS 3f
.ends refbuf
