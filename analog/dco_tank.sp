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
* Wire loads of the nets this level routes (moved out of the drawn dco cell): the DCO
* outputs to div2_ms, 20 fF a side
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
* the bank control lines from the logic, 5 fF each
CWC5 C5 VSS 5f
CWC4 C4 VSS 5f
CWC3 C3 VSS 5f
CWC2 C2 VSS 5f
CWC1 C1 VSS 5f
CWC0 C0 VSS 5f
CWF31 F31 VSS 5f
CWF30 F30 VSS 5f
CWF29 F29 VSS 5f
CWF28 F28 VSS 5f
CWF27 F27 VSS 5f
CWF26 F26 VSS 5f
CWF25 F25 VSS 5f
CWF24 F24 VSS 5f
CWF23 F23 VSS 5f
CWF22 F22 VSS 5f
CWF21 F21 VSS 5f
CWF20 F20 VSS 5f
CWF19 F19 VSS 5f
CWF18 F18 VSS 5f
CWF17 F17 VSS 5f
CWF16 F16 VSS 5f
CWF15 F15 VSS 5f
CWF14 F14 VSS 5f
CWF13 F13 VSS 5f
CWF12 F12 VSS 5f
CWF11 F11 VSS 5f
CWF10 F10 VSS 5f
CWF9 F9 VSS 5f
CWF8 F8 VSS 5f
CWF7 F7 VSS 5f
CWF6 F6 VSS 5f
CWF5 F5 VSS 5f
CWF4 F4 VSS 5f
CWF3 F3 VSS 5f
CWF2 F2 VSS 5f
CWF1 F1 VSS 5f
CWF0 F0 VSS 5f
CWUP UP VSS 5f
CWACQ ACQ VSS 5f
CWTRK TRK VSS 5f
.ends dco_tank
