* bbpd: bang-bang phase detector of shrewdclock.
*
* A StrongARM sense amplifier whose input pair is driven by REF and FB themselves
* decides which rising edge came first; an SR latch holds the decision for the whole
* cycle. UP = 1: the reference edge came first (REF already high when FB rises), the
* DCO is slow and UP raises its frequency.
*
* Ports, in order:
*   VDD  in   supply, {vdd}
*   VSS  in   ground
*   REF  in   reference, 125 MHz CMOS square from the reference pad's replica path
*   FB   in   clk_fb, 125 MHz; at lock its rising edge fires the decision (a reference
*             that leads fires it a lead earlier: the amplifier is armed while both
*             inputs are low and decides on the first rising edge)
*   UP   out  decision to the DCO's proportional cell (a few fF of gate plus 5 fF wire)
*   UPD  out  the same decision to the logic, buffered apart from UP; the logic
*             captures it on the falling edge of clk_fb, 4 ns after the decision (R9)
* Supply: VDD only; no static current (every stage is dynamic or CMOS).
* Budget: 0.3 mW at typ (uses ~0.01 mW). Pin load: on each of REF and FB one 2u NMOS
*         gate, two 1u and one 0.5u PMOS gates (~6 fF), the same devices by
*         construction.
* Devices: 26 MOS, one wire-load capacitor.
*
* Balance (R8). The circuit is its own mirror image: exchanging REF with FB exchanges
* XP with XN, AP with AN, and every device with its twin, and each pin drives the same
* set of gates (one pair device, the top of one precharge stack, the bottom of the
* other, one half of the AP-AN equaliser). REF and FB therefore see the same load, and
* at zero skew the two halves see the same waveforms, so the amplifier's own timing is
* common to both sides and cancels; nothing has to be matched by a delay. What is left
* is mismatch. There is no clock net: the precharge is on only while both inputs are
* low (two PMOS in series, one gated by each input), so no net carries a working load
* on one side and a dummy on the other. Rejected first:
*   - REFT against its own complement: the complement's device turns off while the
*     latch regenerates, so a late reference still wins, a 50 ps offset
*     (docs/notes/bbpd-complement-input.md);
*   - REFT against the clock net: the clock net also carries the tail's Miller load,
*     a 5.8 ps offset (docs/notes/bbpd-shared-clock-input.md);
*   - a clocked tail with one inverter per input and a stand-in for the clock loads
*     on REF's side: 0.75 ps (typ) to 1.4 ps (slow) offset from the stand-in, 0.8 ps
*     hysteresis from set devices on XP/XN (docs/notes/bbpd-device-budget.md).
* A late input can't overturn a decision: once XP has fallen, M4's gate is low and M2
* no longer reaches XN (and the mirror). While one input is high and the other low the
* precharge is off, so an early edge draws no current against it.
* Mismatch: the pair's Vt (kit: 3.9 mV um / sqrt(WL), ~7.6 mV each on 2u/0.13u,
* ~11 mV between them) on the pins' edges (15 mV/ps at typ, 10 mV/ps at slow with the
* bench's drivers) is ~0.7 to 1 ps; there are no input buffers to add their own.
* Four mismatch draws at typ: sigma ~0.6 ps at the pins.

.subckt bbpd VDD VSS REF FB UP UPD
* ---- StrongARM sense amplifier: REF against FB, no tail --------------------------
* M1/M2    input pair on the pins: W=2u L=0.13u; sources on VSS (no tail): each input
*          switches its own half on, so the first rising edge starts the decision
* M3/M4    NMOS latch: W=2u L=0.13u; sources on the pair's drains AP/AN, so the side
*          whose input is low can't pull its output down
* M5/M6    PMOS latch: W=2u L=0.13u; regeneration tau ~50 ps at slow (XP-XN split
*          from 20 mV to 200 mV in 112 ps, 0.5 ps from balance)
* M7-M10   precharge of XP and XN, one stack each of a FB-gated and a REF-gated PMOS
*          (XP's stack FB over REF, XN's REF over FB, so each pin drives one top and
*          one bottom): on only while both inputs are low. W=1u L=0.13u each: XP or
*          XN (with AP or AN behind it) is back at 0.9 VDD 0.48 ns after the later
*          falling edge at slow (0.5u: 0.77 ns). The both-low window is 4 ns - |skew|;
*          below ~0.25 ns of it (slow; ~0.15 ns typ and fast), i.e. a skew within that
*          of half a period, the last decision is kept (docs/notes/bbpd-device-budget.md)
* ME1/ME2  AP-AN equaliser, the same kind of stack, W=0.5u: AP and AN are not
*          precharged (M3/M4 take them to VDD - Vtn, 0.80 V at slow, while XP/XN are
*          high); without the equaliser the flip moved with the last decision, a
*          hysteresis of -0.06 ps (typ) to -0.18 ps (slow)
XM1  AP  REF  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2  AN  FB   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM3  XP  XN   AP  VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4  XN  XP   AN  VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM5  XP  XN   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM6  XN  XP   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM7  PP  FB   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8  XP  REF  PP  VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9  PN  REF  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10 XN  FB   PN  VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XME1 AP  REF  EQ  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XME2 AN  FB   EQ  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* ---- SR latch behind two inverters ------------------------------------------------
* MA1-MA4  inverters XP -> SP, XN -> SN: N 0.5u / P 1u, switching near mid-rail; they
*          give XP and XN the same load whatever the latch holds (a latch on XP/XN
*          loads the two sides by its state: docs/notes/bbpd-decision-history.md)
* MS1/MS2  set (SP high pulls LQB down: UP = 1) and reset (SN high pulls LQ down):
*          NMOS W=2u L=0.13u, ~5x the 1u latch PMOS they overpower; both off while
*          XP = XN = VDD (precharge), so the latch holds through the both-low half
* ML1-ML4  cross-coupled inverters LQ <-> LQB: N 0.5u / P 1u
XMA1 SP  XP  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMA2 SP  XP  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMA3 SN  XN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMA4 SN  XN  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMS1 LQB SP  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMS2 LQ  SN  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML1 LQB LQ  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XML2 LQB LQ  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XML3 LQ  LQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XML4 LQ  LQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* ---- output buffers: UP and UPD apart, so the logic's load does not move UP -------
* MU1/MU2  UP inverter from LQB: N 1u / P 2u, ~30 ps into ~10 fF (cell + wire)
* MD1/MD2  UPD inverter from LQB: N 0.5u / P 1u into ~5 fF (capture flop and route)
XMU1 UP  LQB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMU2 UP  LQB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMD1 UPD LQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD2 UPD LQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* (UP's route to the DCO's proportional cell is one 5 fF wire load, carried by the dco
*  cell with the other bank control lines: analog/dco.sp CWUP)
.ends bbpd
