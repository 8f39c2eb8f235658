* retime -- the divider chain's retiming stage and its re-phase synchroniser.
* Two subcircuits, both single-phase clocked (no local clock inverter):
*
* retime       TSPC p-latch (6 devices): Q follows D while CK is low and holds
*              while CK is high. It retimes because D changes only while it is
*              closed: in divchain.sp, CK is stage 2's Q (500 MHz) and D is
*              stage 4's Q, whose edges come two ripple delays after a rising
*              CK. So Q (clk_fb) changes on CK's falling edge only, and the
*              rising edge of clk_fb, the one the detector and the logic use,
*              is one stage from that falling edge. The ripple delay can never
*              cross the closing edge (D is caused by it); the bench prints how
*              far it lands from both edges. While the chain is held, CK rests
*              low and the latch passes stage 4's held Q = 1 statically.
* retime_sync  negative-edge TSPC flop (9 devices): samples RPH on ck2g's
*              falling edge, so the hold reaches the chain only in ck2g's low
*              phase. Outputs QB (hold, active low, static) and HG, its
*              precharged node: high in every ck2g low phase while the hold is
*              sampled, else low (the pulsed hold of stages 2 and 4).
*
* Ports, retime (in order):
*   VDD   supply      1.2 V +-5 %
*   VSS   ground
*   D     in   data, rail-to-rail (stage 4's Q, 125 MHz)
*   CK    in   clock, rail-to-rail (stage 2's Q, 500 MHz): low = transparent
*   Q     out  clk_fb; load ~41 fF (30 fF clk_fb wire in divchain, 7.8 fF the
*              detector's clock input as the bbpd bench measures it, 3 fF the
*              logic's clock buffer)
* Ports, retime_sync (in order):
*   VDD, VSS   supply
*   D     in   RPH from the logic, asynchronous to CK
*   CK    in   ck2g, 1.65 to 2.45 GHz
*   QB    out  not D, sampled on CK's falling edge (~2.5 fF: stage 1's cut and
*              stage 3's hold pull-up)
*   HG    out  D sampled and CK low (~1 fF: stage 2's and stage 4's hold devices)
* Budget: 0.2 mW at typ for retime with its ~41 fF (measured:
*   docs/blocks/retime.md); retime_sync runs at ck2g's rate, within the
*   chain's 0.5 mW.
*
* Widths in um, L = 0.13u (Lmin): both sit in clock paths, delay and slope
* are what matter.

.subckt retime VDD VSS D CK Q
XM1 a D VDD VDD sg13_lv_pmos w=1u l=0.13u
XM2 X CK a VDD sg13_lv_pmos w=1u l=0.13u
XM3 X D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
*   M1-M3  first half, X = not D while CK is low; while CK is high X can only
*          fall. 1u PMOS charge X (~9 fF: M4 and M6) for the falling clk_fb
*          edge; M3 0.5u pulls X down long before the latch opens
XM4 b X VDD VDD sg13_lv_pmos w=7u l=0.13u
XM5 Q CK b VDD sg13_lv_pmos w=7u l=0.13u
XM6 Q X VSS VSS sg13_lv_nmos w=2u l=0.13u
*   M4-M6  second half, Q = not X while CK is low; while CK is high Q can only
*          fall (and X cannot rise then). Clk_fb's rising edge is M5 turning
*          on as CK falls, X already low and node b already at VDD: a
*          2-stack of 7u (a 3.5u PMOS) gives 45 fF a 60 to 120 ps 20-80 %
*          edge (fast to slow); wider would load stage 2's Q further.
*          M6 2u: the falling edge, which neither the detector nor the
*          logic uses
.ends retime

.subckt retime_sync VDD VSS D CK QB HG
XS1 A D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XS2 A D e VSS sg13_lv_nmos w=0.5u l=0.13u
XS3 e CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
*   S1-S3  n-half-latch, A = not D while CK is high; while CK is low A can
*          only rise. D (RPH) sees two small gates
XS4 HG CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XS5 f A VDD VDD sg13_lv_pmos w=1u l=0.13u
XS6 HG CK f VDD sg13_lv_pmos w=1u l=0.13u
*   S4-S6  pre-discharged stage: HG low while CK is high, HG = not A after
*          the falling edge. 1u PMOS 2-stack: HG (~3 fF) rises well inside a
*          2.45 GHz low phase and ahead of QB's PMOS stack (the TSPC bump on
*          QB = 0 at each falling edge while held stays small; it is harmless
*          in any case: stage 1's cut acts only in the high phase)
XS7 QB HG VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XS8 g CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XS9 QB HG g VDD sg13_lv_pmos w=0.8u l=0.13u
*   S7-S9  p-latch output, QB = not HG while CK is low: QB changes only just
*          after a falling edge, a half period before stage 1 acts on it
.ends retime_sync
