* spine_gate -- clock gate and spine driver (design review R12):
* a latch transparent while CK is low captures EN, then Q = CK AND EN_latched.
* EN must settle before CK rises. An EN edge just before CK's rise cuts a short
* pulse on the spine, and lock, loss of lock and SPINE_FORCE are not timed to CK.
* Its output inverter drives the 500 fF fabric spine, so this block is the
* spine driver (project notes, issue 4): its rise and fall are matched for
* duty cycle.
*
* Ports (in order):
*   VDD   supply      1.2 V +-5 %
*   VSS   ground
*   CK    in   2.0 GHz rail-to-rail from the spine's c2c
*   EN    in   full-swing level from the logic (gate open = 1)
*   Q     out  the fabric clock, into the 500 fF spine
* Budget: CV^2f of the spine alone is 0.5 pF x 1.2^2 x 2 GHz = 1.44 mW;
*   measured figures in docs/blocks/spine_gate.md.
*
.subckt spine_gate VDD VSS CK EN Q
XM1 CKB CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM2 CKB CK VDD VDD sg13_lv_pmos w=1u l=0.13u
*   M1/M2   local CK inverter for the latch's transmission gate; minimum
*           useful size, it drives only the latch
XM3 L CKB EN VSS sg13_lv_nmos w=0.5u l=0.13u
XM4 L CK EN VDD sg13_lv_pmos w=0.5u l=0.13u
*   M3/M4   transmission gate, on while CK is low: EN settles within the
*           250 ps low phase into ~3 fF
XM5 LB L VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM6 LB L VDD VDD sg13_lv_pmos w=1u l=0.13u
*   M5/M6   latch forward inverter
XM7 L LB F1 VSS sg13_lv_nmos w=0.5u l=0.13u
XM8 F1 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM9 L LB F2 VDD sg13_lv_pmos w=0.5u l=0.13u
XM10 F2 CKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
*   M7..M10 clocked feedback inverter, on while CK is high: holds L static
*           (the gate stays correct with CK stopped)
XM11 ENL LB VSS VSS sg13_lv_nmos w=1u l=0.13u
XM12 ENL LB VDD VDD sg13_lv_pmos w=2u l=0.13u
*   M11/M12 latched enable, true polarity, buffered off the latch node to
*           drive the NAND's 8 um gates
XM13 QB CK N1 VSS sg13_lv_nmos w=12u l=0.13u ng=2
XM14 N1 ENL VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XM15 QB CK VDD VDD sg13_lv_pmos w=14u l=0.13u ng=2
XM16 QB ENL VDD VDD sg13_lv_pmos w=14u l=0.13u ng=2
*   M13..M16 NAND(CK, ENL): CK on the device next to the output (the late
*           input); two 12u NMOS in series against one 14u PMOS (NMOS ~2x
*           the current per um); fan-out ~3 to M17/M18
XM17 Q QB VSS VSS sg13_lv_nmos w=27u l=0.13u ng=6
XM18 Q QB VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12
*   M17/M18 spine driver: 27u / 48u, fan-out ~4 into 500 fF; 16u/32u was
*           too slow at slow for a 2.45 GHz spine. The NAND's PMOS and this
*           NMOS set the duty: (8u, 16u) gave +2 %, (10u, 20u) -3 %, the
*           chosen ratio (14u/12u, 27u/48u) matches rise and fall delay to
*           1 ps at typ and slow (note clkpath-gate-duty)
.ends spine_gate
