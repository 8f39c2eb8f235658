* c2c_sb -- CML-to-CMOS buffer of AC-coupled self-biased inverters: a variant of c2c for the
* spine copy only, a recorded attempt at the fabric duty's mismatch
* (docs/notes/fabric-c2c-replica-mismatch.md). Measured in bench fabric alone
* (python3 benches/fabric.py --spine-cell c2c_sb); not in the loop, not a cell of
* signoff/shrewdclock.toml. It uses rhigh, which is not among the specification's devices (sg13_lv
* MOS, cap_cmim, rppd): adopted, its three resistors would be rppd of ~800, 800 and 170 squares.
* Each CML phase is AC-coupled onto a CMOS inverter biased by a resistor from its
* own output, so its input sits at its own switching threshold: the replica inverter
* of c2c, whose threshold mismatches the input inverter's, is gone. The INN half's
* second and output inverters are AC-coupled and self-biased the same way, so no
* inverter compares its input with another's threshold (c2c's second and output
* inverters do: fabric bench, forms 1 and 2 of the note). The last feedback also sets
* the output's duty: a rail-to-rail OUT whose mean is held at the output inverter's
* threshold has duty ~ threshold / VDD, so the output inverter's N/P ratio is the duty
* trim (M13: 4.4u, centred on the spine at slow through spine_gate).
*
* Ports (in order), as c2c:
*   VDD   supply      1.2 V +-5 %
*   VSS   ground
*   INP   in   div2_ms OUTP, 2.0 GHz CML (~0.3 to 0.45 V single-ended swing)
*   INN   in   div2_ms OUTN
*   OUT   out  2.0 GHz rail-to-rail, in phase with INP
* Parameter: drive -- scales the output inverter as in c2c (1 = spine copy).
* Budget: 0.307 mW at slow (spine copy, 30 mismatch samples; c2c 0.340 mW): no
*   replica and its ~50 uA, two more AC couplings; three rhigh of 150, 150 and 32
*   squares beside c2c's two rppd, two more cap_cmim.
*
.subckt c2c_sb VDD VSS INP INN OUT drive=1
XCP INP AP cap_cmim w=6.5u l=6.5u
XCN INN AN cap_cmim w=6.5u l=6.5u
*   XCP/XCN 63 fF (6.5u x 6.5u), as c2c: ~80 % of the CML swing reaches the gate
XRBP XP AP VSS rhigh w=0.5u l=70u
XRBN XN AN VSS rhigh w=0.5u l=70u
*   XRBP/XRBN ~210 kOhm (150 squares of rhigh at 1.36 kOhm; ~25 % less at 125 C):
*           a feedback resistor, so the inverter's gain A divides it: R/(1+A) with
*           A ~ 8 is ~20 kOhm, and 20k x 75 fF puts the input's high-pass corner near
*           100 MHz, far below 1.65 GHz; rppd would need 800 squares for the same
XM3 XP AP VSS VSS sg13_lv_nmos w=2u l=0.13u
XM4 XP AP VDD VDD sg13_lv_pmos w=4u l=0.13u
XM5 XN AN VSS VSS sg13_lv_nmos w=2u l=0.13u
XM6 XN AN VDD VDD sg13_lv_pmos w=4u l=0.13u
*   M3..M6  input inverters, as c2c (2u/4u, P/N 2:1); XP carries no load but its
*           own bias resistor: it keeps the divider's loads equal
XC2 XN BN cap_cmim w=5u l=5u
*   XC2     37 fF (5u x 5u): the second inverter AC-coupled too, ~4 x its gate
XRB2 Y BN VSS rhigh w=0.5u l=70u
*   XRB2    ~210 kOhm from its own output, as XRBN: the second inverter switches at
*           its own threshold, not at the first one's (their mismatch is not seen)
XM11 Y BN VSS VSS sg13_lv_nmos w=2u l=0.13u
XM12 Y BN VDD VDD sg13_lv_pmos w=4u l=0.13u
*   M11/M12 second inverter, as c2c
XC3 Y BO cap_cmim w=6u l=6u
*   XC3     54 fF (6u x 6u): the output inverter AC-coupled too, ~4 x its gate
XRB3 OUT BO VSS rhigh w=0.5u l=15u
*   XRB3    ~45 kOhm (32 squares) from its own output: OUT is rail to rail, so the
*           loop's gain is low and it settles at R x C; 210 kOhm x 66 fF (14 ns)
*           still drifted 0.2 % over 5 ns after 40 ns
XM13 OUT BO VSS VSS sg13_lv_nmos w={4.4u*drive} l=0.13u
XM14 OUT BO VDD VDD sg13_lv_pmos w={8u*drive} l=0.13u
*   M13/M14 output inverter, c2c's 4u/8u with the NMOS 10 % wider: its lower
*           threshold moves the output's duty -0.5 % and the spine's -1.0 % at
*           slow (spine_gate adds +0.5 % after 4u/8u, ~0 after 4.4u/8u)
.ends c2c_sb
