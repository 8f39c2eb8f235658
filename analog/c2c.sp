* c2c -- CML-to-CMOS buffer: five CMOS inverters from the INN phase to the output,
* in two gain pairs and an output stage, each pair and the output stage AC-coupled
* and self-biased by a resistor from its own output. Every self-biased inverter
* switches about its own threshold, whatever the divider's common mode and whatever
* the stage before it, so no inverter compares its input's mean with another's
* threshold; the pairs give the gain that a near-threshold inverter lacks at 2 GHz
* with ss devices at -40 C and 1.14 V (docs/notes/c2c-cold-gain.md). The INP phase
* drives the same input stage with no load of its own: the divider sees equal loads.
*
* Ports (in order):
*   VDD   supply      1.2 V +-5 %
*   VSS   ground
*   INP   in   div2_ms OUTP, 2.0 GHz CML (~0.25 to 0.45 V single-ended swing)
*   INN   in   div2_ms OUTN
*   OUT   out  2.0 GHz rail-to-rail, in phase with INP
* Parameter: drive -- scales the output inverter (1 = spine copy, which drives
*   spine_gate's CK input, ~50 fF; 0.5 = ck2g copy, which drives the TSPC
*   chain, ~20 fF). Everything before the output stage is the same in both.
* Budget: spine copy 2.5 mW, ck2g copy 0.5 mW at typ (plan); the figures
*   measured are in docs/blocks/c2c.md.
*
.subckt c2c VDD VSS INP INN OUT drive=1
XCP INP AP cap_cmim w=6.5u l=6.5u
XCN INN AN cap_cmim w=6.5u l=6.5u
*   XCP/XCN 63 fF (6.5u x 6.5u): ~5 x the input inverter's gate, ~85 % of the
*           CML swing reaches it; div2_ms sees ~14 fF a side per c2c
XRBP XP AP VSS rppd w=0.5u l=100u
XRBN XN AN VSS rppd w=0.5u l=100u
*   XRBP/XRBN ~52 kOhm (200 squares) from the inverter's own output: AN's mean is
*           the inverter's own threshold (no DC current through it); 52k x 75 fF =
*           4 ns before the inverter's gain divides it, far below 1.65 GHz; at 2 GHz
*           it returns ~2 % of XN's swing against XCN's 1.3 kOhm
XM3 XP AP VSS VSS sg13_lv_nmos w=2u l=0.13u
XM4 XP AP VDD VDD sg13_lv_pmos w=4u l=0.13u
XM5 XN AN VSS VSS sg13_lv_nmos w=2u l=0.13u
XM6 XN AN VDD VDD sg13_lv_pmos w=4u l=0.13u
*   M3..M6  input inverters: P/N = 2:1 (PMOS half the NMOS's current per um);
*           2u/4u: driven by only +-0.2 V around the threshold, 1u/2u slewed too
*           slowly at slow; XP carries no load but its own bias resistor
XM7 Y2 XN VSS VSS sg13_lv_nmos w=1u l=0.13u
XM8 Y2 XN VDD VDD sg13_lv_pmos w=2u l=0.13u
*   M7/M8   second inverter of the first pair, DC-coupled: XN swings about M5/M6's
*           threshold, which this inverter of the same ratio shares to its mismatch;
*           half size (fan-out 0.5 on XN): at ss, -40 C, 1.14 V an inverter at its
*           threshold gains only ~1.6 at 2 GHz, so light loads keep each stage's gain
XC2 Y2 BN cap_cmim w=6u l=6u
*   XC2     54 fF (6u x 6u): ~10 x M11/M12's gate, the second pair AC-coupled
XRB2 Y3 BN VSS rppd w=0.5u l=100u
*   XRB2    ~52 kOhm from M11/M12's own output, as XRBN
XM11 Y3 BN VSS VSS sg13_lv_nmos w=1u l=0.13u
XM12 Y3 BN VDD VDD sg13_lv_pmos w=2u l=0.13u
XM9 Y4 Y3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XM10 Y4 Y3 VDD VDD sg13_lv_pmos w=2u l=0.13u
*   M11/M12, M9/M10  the second pair, as the first: self-biased, then DC-coupled;
*           by Y4 the clock is rail to rail at every corner and at ss, -40 C, 1.14 V
XC3 Y4 BO cap_cmim w=6u l=6u
*   XC3     54 fF (6u x 6u): the output inverter AC-coupled, ~4 x its gate
XRB3 OUT BO VSS rppd w=0.5u l=40u
*   XRB3    ~21 kOhm (80 squares) from its own output: OUT is rail to rail, so the
*           loop's gain is low and it settles at R x C, ~1.4 ns
XM13 OUT BO VSS VSS sg13_lv_nmos w={4.2u*drive} l=0.13u
XM14 OUT BO VDD VDD sg13_lv_pmos w={8u*drive} l=0.13u
*   M13/M14 output inverter, fan-out ~4 from M9/M10 at drive=1. OUT's mean is held
*           at this inverter's threshold, so a rail-to-rail OUT has a duty of about
*           threshold / VDD: the NMOS's width is the duty trim, 4.2u (4u/8u put the
*           spine at 50.3 to 50.5 %, 4.2u at 49.9 to 50.0 % over the corners and at
*           ss, -40 C, 1.14 V; spine_gate's own share included); drive=0.5 (ck2g)
*           halves only this stage
.ends c2c
