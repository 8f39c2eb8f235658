* dco_tank -- the level above the drawn DCO: the dco cell with its two coils.
* Used by the benches and the loop. Ports as dco, less LT and LS (internal here).
* Both coils are coil_pi with their design values below; each takes the corner's
* global parameter coil_l_scale (inductance = design x coil_l_scale, series R from
* Q = 10 at 4 GHz on the scaled inductance; see analog/coil_pi.sp). A deck that
* includes this file needs that .param: signoff's header ($SIGNOFF_HEADER) or
* benches/spice.py's corner_header gives it; without it ngspice stops.
*   LTANK  tank coil across OUTP-OUTN: 2 nH differential (design), Q = 10 at 4 GHz
*          (5.0 Ohm at design), 20 fF shunt at each end
*   LDEG   degeneration coil from the virtual ground X (dco LT) to the NMOS pair's
*          sources (dco LS): 1.2 nH (design), Q = 10 (3.0 Ohm), 10 fF each end; with
*          ~0.3 pF on the source node it resonates near 8 GHz = 2 x f0, so the sources
*          see a high impedance at the second harmonic (in place of tail shaping)
.subckt dco_tank VDD VSS OUTP OUTN VBN VBP EN C5 C4 C3 C2 C1 C0
+ F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16
+ F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 UP ACQ TRK
XDCO VDD VSS OUTP OUTN LT LS VBN VBP EN C5 C4 C3 C2 C1 C0
+ F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16
+ F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 UP ACQ TRK dco
XLTANK OUTP OUTN coil_pi l_nh=2 q=10 f_q_ghz=4 cpar_ff=20
XLDEG  LT LS coil_pi l_nh=1.2 q=10 f_q_ghz=4 cpar_ff=10
.ends dco_tank
