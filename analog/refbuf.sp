* refbuf -- the reference's path to the detector: a replica of clk_fb's output stage
* and load (R8, L4).
*
* clk_fb reaches the detector's FB pin from the retiming latch (retime.sp): its rising
* edge is the latch's output stage (M4-M6) turning on as the clock CK (stage 2's Q)
* falls, into clk_fb's 30 fF wire, the logic's clock-buffer input and the FB pin. This
* block gives the reference the same last stage and the same load, so REF reaches the
* detector's REF pin with clk_fb's edge shape and nearly its delay, and whatever level
* the detector's input pair trips at is crossed by both edges at the same time. An
* input inverter turns REFIN's rising edge into the falling gate edge that the copied
* stage needs (CK's role in the latch).
*
* Ports, in order:
*   VDD    in   supply, 1.2 V +-5 %
*   VSS    in   ground
*   REFIN  in   the reference pad's output: full-swing 125 MHz square (30 ps edges in
*               the loop deck); ~3 um of gate (~3 fF): MI1, MI2, MX1, MX2
*   REF    out  to the detector's REF pin (~8 fF, the same gates as its FB pin); carries
*               its own copy of clk_fb's other loads (CW, CLB)
* Supply: VDD only, no static current. Budget: within the detector's 0.3 mW; 0.017 mW
*   at typ measured (refbuf_power_mw, benches/bbpd.py).
* Devices: 7 MOS, two load capacitors.
*
* Delay. Skew is taken at the sources (REFIN against CK, both at mid-rail), so this
* path's delay, REFIN to the REF pin, must equal clk_fb's, CK to the FB pin (82 ps at
* typ, 116 ps at slow, 58 ps at fast, benches/bbpd.py d_fb_ps). This path has one stage
* more, the input inverter, and makes up for it with a gate edge much faster than CK's
* (CKR falls 20-80 % in 16 ps at typ, CK in 61 ps), which turns M5 on sooner. How far
* that makes up follows the corner: CK slows with the process and the supply, REFIN
* does not. MI1 and MI2 set the balance (nominal models, d_fb_ps - d_ref_ps at
* typ / slow / fast):
*   N 1.3u / P 0.4u   -1.2 / +1.3 / -2.8 ps   (chosen: centred over the corners)
*   N 1.0u / P 0.5u   -7.5 / -7.8 / -7.5 ps   (follows the corners, 7.5 ps late)
*   N 1.5u / P 0.75u  +0.5 / +3.8 / -1.4 ps
*   N 2.0u / P 2.0u   +2.9 / +7.8 / +1.0 ps   (at typ; slow, fast from one transient)
* The low switching point (P 0.4u) starts CKR's fall before REFIN's mid-rail; a slower
* REFIN still delays it: a 60 ps REFIN edge adds 7.9 ps at typ (bench, nominal models),
* so the pad's output must keep its 30 ps edge.

.subckt refbuf VDD VSS REFIN REF
* MI1/MI2  input inverter, CKR = not REFIN: the gate edge of M5, in the role of CK
*          (stage 2's Q) in the latch. N 1.3u / P 0.4u into M5's 7u gate (~9 fF):
*          the balance above; the 0.4u PMOS lets CKR rise slowly (~0.1 ns), which
*          only delays REF's falling edge, unused by the detector
XMI1 CKR REFIN VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
XMI2 CKR REFIN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
* MX1/MX2  XR = not REFIN for M6's gate, in the role of the latch's X. In the latch X
*          is low long before CK falls (D moved while the latch was closed), so M6 is
*          off when clk_fb rises: N 1u into M6's 2u gate alone falls ahead of CKR and
*          turns M6 off before M5 turns on. P 0.5u: REF's falling edge, unused
XMX1 XR  REFIN VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMX2 XR  REFIN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* M4-M6    copy of the retiming latch's output stage (retime.sp M4-M6, same devices,
*          same sizes). M4's gate is tied low: in the latch M4 is on (X low) with its
*          series node b at VDD when CK falls, and so it is here at every rising edge.
*          REF rises as M5 turns on, a 2-stack of 7u PMOS into the same load as
*          clk_fb's: a 72 ps 20-80 % edge at typ (clk_fb: 79 ps, with CK's slower gate
*          edge); the detector's own offset between the two edges is 0.6 ps at typ
*          (offset_pin_ps). M6 2u: the falling edge
XM4  b   VSS VDD VDD sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XM5  REF CKR b   VDD sg13_lv_pmos w=7u l=0.13u ng=1 m=1
XM6  REF XR  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* wire load, removed once drawn: the copy of clk_fb's 30 fF route (divchain.sp CW)
CW   REF VSS 30f
* CLB      copy of the logic's clk_fb buffer input (the loop deck's CLOGB, 3 fF); it
*          becomes a gate of the same cell when the logic's buffer is chosen
CLB  REF VSS 3f
.ends refbuf
