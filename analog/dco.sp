* dco -- 4.0 GHz LC digitally controlled oscillator of shrewdclock (the drawn cell).
*
* A current-reuse CMOS LC core with three capacitor banks on the tank:
*   dco_core    cross-coupled NMOS pair (the oscillator's main -gm) on a cross-coupled
*               PMOS pair that reuses the same current for a second -gm and feeds the
*               tank; the NMOS sources return to the virtual ground X through the
*               degeneration coil (LS -> LT), which with the source node's
*               capacitance resonates near 2 x f0 and takes the place of tail shaping
*   dco_coarse  6-bit binary switched cap_cmim bank, code 0 = lowest frequency; one
*               switch a unit cell, its gate driven by the unit's own inverter from
*               the code line, bits 1 to 5 in two halves (one a quarter RF period
*               later), the switch nodes held at VB (two diodes from VDD on an rppd)
*   dco_fine    32 thermometer MOS varactors, 1 MHz each, F[k]=1 raises f
*   dco_prop    proportional cell behind capacitive taps: UP=1 raises f by
*               400 kHz (ACQ=1 TRK=1) or 100 kHz (ACQ=0 TRK=1); parked at mid (TRK=0)
* MOS count (the loop deck's cost; m= and ng= count once): core 5, coarse 35 (11 unit
* instances of 3: switch and two driver devices; VB's two diodes), fine 32, proportional
* 17 (4 varactors, 13 logic): 89 (74 with the first attempt's bank, 60 with the
* code-line-biased bank before it); the coarse bank adds 5 rppd (the B halves' inputs).
*
* Ports, in order:
*   VDD      in     supply, 1.2 V +-5 %
*   VSS      in     ground
*   OUTP     out    tank node + (tank coil terminal A); drives div2_ms (AC-coupled)
*   OUTN     out    tank node - (tank coil terminal B)
*   LT       inout  virtual ground X: drain of the enable foot switch; degeneration
*                   coil terminal on the ground side
*   LS       inout  common source of the NMOS cross-coupled pair; degeneration coil
*                   terminal on the pair side
*   VBN      in     bias_cgm NMOS gate voltage; not used by this revision: the core is
*                   self-biased (docs/notes/dco-headroom.md) and the coarse bank makes
*                   its VB from VDD (the first attempt's drawing sank VB from VBN)
*   VBP      in     bias_cgm PMOS gate voltage; not used by this revision
*   EN       in     1 = run; 0 = foot switch off, core current 0 (full-swing logic)
*   C5..C0   in     coarse code, binary, MSB first; 0 = lowest frequency
*   F31..F0  in     fine thermometer units; F[k]=1 raises the frequency by one unit
*   UP       in     detector decision; 1 raises the frequency
*   ACQ      in     1 = acquisition step (400 kHz), 0 = tracking step (100 kHz)
*   TRK      in     1 = proportional cell follows UP, 0 = parked at mid
* Level above: analog/dco_tank.sp puts the tank coil (2 nH) across OUTP-OUTN and the
* degeneration coil (1.2 nH) across LT-LS.
* Supply and budget: VDD, 3.0 mW at typ (2.7 mW measured at the 4 GHz code with the
* code-line-biased coarse bank). The coarse bank's VB generator draws 21 uA at typ
* (~25 uW; operating point, 2026-12-22); its drivers draw only while switching; the
* proportional cell's FB load draws 23 uA while acquiring only.
* Control inputs: UP sees ~6 um of gate (two NAND2 inputs); C5..C0 each drive 2^k
* driver inputs (NMOS 0.5u and PMOS 2.4u at L 0.39u a unit, ~1.13 um2 of gate, ~15 fF
* from the gate area at the first attempt's 13.6 fF/um2: ~15 fF at C0 to ~0.5 pF at
* C5; the B halves' half behind a 4.2 kOhm rppd a unit), no DC.
* Load: div2_ms input on OUTP/OUTN plus 20 fF wire each side.
* Tank: 2 nH differential; about 0.66 pF (top code) to 0.96 pF (code 0) differential.

.subckt dco VDD VSS OUTP OUTN LT LS VBN VBP EN C5 C4 C3 C2 C1 C0
+ F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16
+ F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 UP ACQ TRK
XCORE VDD VSS OUTP OUTN LT LS EN dco_core
XCRS  VDD VSS OUTP OUTN C5 C4 C3 C2 C1 C0 dco_coarse
XFIN  VSS OUTP OUTN F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16
+ F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 dco_fine
XPRP  VDD VSS OUTP OUTN UP ACQ TRK dco_prop
* CFIX     fixed tank capacitor cap_cmim 7.6u x 7.6u (~0.09 pF differential), sized on the
*          extracted cell: the drawn tank's wiring, the junctions and the core's RF fingers
*          add ~0.09 to 0.12 pF differential and took 7.8 % off the top code at slow with
*          the schematic's 10.8u (3.99 GHz, under dco_high's 4.08); 7.6u centres the
*          extracted range at every corner (docs/notes/dco-extracted-shift.md). The
*          schematic alone now runs ~4 % above the extracted cell.
*          As MIM it follows the cap corners (+-10 %), which widens the range at the
*          corners the way R4 needs (slow: lower, fast: higher) only by ~1 % in f
XCFIX OUTP OUTN cap_cmim w=7.6u l=7.6u m=1
.ends dco

* ---------------------------------------------------------------------------------
* dco_core -- current-reuse CMOS negative resistance with degeneration coil and foot.
.subckt dco_core VDD VSS OUTP OUTN LT LS EN
* MN1/MN2  cross-coupled NMOS pair: W=40u (ng=8 x 5u) L=0.26u (2 x Lmin: flicker).
*          ~1.1 mA each at Vgs ~0.5 V (moderate inversion, gm/Id ~10/V): gm ~11 mS,
*          with the PMOS pair ~22 mS against the 2/Rp ~8 mS a ~250 Ohm/side tank needs
XMN1 OUTP OUTN LS VSS sg13_lv_nmos w=40u l=0.26u ng=8 m=1
XMN2 OUTN OUTP LS VSS sg13_lv_nmos w=40u l=0.26u ng=8 m=1
* MP1/MP2  cross-coupled PMOS pair, the current-reuse devices: W=80u (ng=16 x 5u)
*          L=0.26u (flicker). Same DC current as the NMOS pair, second -gm for free;
*          sized so that |Vgs,p| + Vgs,n fits 1.14 V with the outputs' common mode
*          near VDD/2 (the PMOS needs ~2x the NMOS width per current here)
XMP1 OUTP OUTN VDD VDD sg13_lv_pmos w=80u l=0.26u ng=16 m=1
XMP2 OUTN OUTP VDD VDD sg13_lv_pmos w=80u l=0.26u ng=16 m=1
* MF       enable foot switch from the virtual ground X (LT) to VSS: W=60u (ng=12)
*          L=0.13u, ~8 Ohm on at EN=1 (~20 mV at 2.2 mA); EN=0 cuts the whole stack.
*          Its drain capacitance (~60 fF) helps hold X at AC ground
XMF  LT EN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 m=1
.ends dco_core

* ---------------------------------------------------------------------------------
* dco_coarse -- 6-bit binary switched-capacitor bank, differential, with a gate driver
* a unit cell and bits 1 to 5 in two halves (issue 13 part A, the third attempt of
* docs/notes/dco-coarse-hop-kick.md; drawn since: layout/dco.tcl).
* Unit cell (written as one instance per device with m = the units of the instance):
* cap_cmim from each tank node to a switch node, one NMOS switch between the two switch
* nodes, its gate G driven by the unit's own inverter from the code line, and an rppd
* resistor from each switch node to the bank's bias VB:
*   CK=0  G = VDD, Vgs = VDD - VB: switch on, unit IN (lower frequency)
*   CK=1  G = 0 V, Vgs = -VB: switch off, unit OUT
* so code 0 = all 63 units in = lowest frequency, 63 = highest.
* Why (docs/notes/dco-coarse-hop-kick.md): with the switch nodes biased from the code
* lines (the cell drawn before the first attempt), a hop across the binary carry kicked
* the extracted DCO's phase by up to 35.8 ps (bench dco's hops). At a carry (31 -> 32)
* 31 units go in and 32 go out on the same clk_fb edge. Two parts of the kick are set
* here:
* - the RF phase at the switching moment: a switch closing on its swinging node pair
*   dumps a charge whose phase effect goes as sin 2 theta (theta the RF phase at the
*   closing). Each bit from 1 to 5 is split into two equal halves, A driven straight
*   from the code line (dco_cunit) and B through an rppd into its drivers' inputs
*   (dco_cunitd), which moves B's switching by about a quarter RF period at ~4.2 GHz:
*   B's sin 2 theta part is then about A's with the opposite sign, and the two cancel.
*   Bit 0 (one unit) stays whole.
* - the skew between the units going in (G rising) and those going out (G falling): the
*   drivers' P/N ratio and VB set where the two edges change C. With PMOS 2.4u the
*   balance VB is ~209 / ~173 / ~272 mV at typ / slow / fast (ideal-VB runs of the
*   note), and the kick moves -34 / -51 / -25 ps for each volt of VB off it; VB (below)
*   follows that balance over the corners.
* On the schematic (with the third attempt's rhigh sink, VB 210 / 174 / 274 mV) the
* one-code hops kicked at most 0.83 / 0.93 / 0.93 ps at typ / slow / fast over six RF
* phases (runs of 2026-12-22, branch wip-cunit3), within row hop_kick's 1 ps a hop; the
* row is judged on the drawn, extracted cell (bench dco's hops).
* VBN is not a port of the bank: VB is made from VDD (the dco keeps its VBN port, which
* neither the core nor the bank uses).
.subckt dco_coarse VDD VSS OUTP OUTN C5 C4 C3 C2 C1 C0
XB5A VDD VSS VB OUTP OUTN C5 dco_cunit mu=16
XB5B VDD VSS VB OUTP OUTN C5 dco_cunitd mu=16
XB4A VDD VSS VB OUTP OUTN C4 dco_cunit mu=8
XB4B VDD VSS VB OUTP OUTN C4 dco_cunitd mu=8
XB3A VDD VSS VB OUTP OUTN C3 dco_cunit mu=4
XB3B VDD VSS VB OUTP OUTN C3 dco_cunitd mu=4
XB2A VDD VSS VB OUTP OUTN C2 dco_cunit mu=2
XB2B VDD VSS VB OUTP OUTN C2 dco_cunitd mu=2
XB1A VDD VSS VB OUTP OUTN C1 dco_cunit mu=1
XB1B VDD VSS VB OUTP OUTN C1 dco_cunitd mu=1
XB0  VDD VSS VB OUTP OUTN C0 dco_cunit mu=1
* VB -- the switch nodes' DC level, VDD - Vgs(MG1) - |Vgs(MG2)|: 166.9 / 136.9 /
*       229.3 mV at typ / slow / fast at DC (operating point at each corner). The
*       diodes were searched at DC (2026-12-22, a scratch sweep, not kept) to follow the
*       schematic's balance (~209 / ~173 / ~272 mV); on the extracted cell the carry's
*       kicks then came out of one sign both ways (-1.3 / -1.5 / -1.3 ps mean at typ /
*       slow / fast, RG 200u: the drawn gate and switch-node wiring moves the balance),
*       and RG was set again on the extracted cell, 200u -> 125u, which lowers VB by
*       41 / 40 / 46 mV and centres the carry's kicks (at most 0.86 / 0.65 / 0.62 ps over
*       two RF phases; docs/notes/dco-coarse-hop-kick.md, "Drawn (the third attempt)").
*       VDD's -60 / +60 mV at the corners carries most of the move; the two diodes'
*       drop, ~2 uA a finger, stays within a few mV over the corners. m=8 keeps VB's
*       source resistance at a few kOhm: the third attempt's m=1 generator sat 20 to
*       35 mV above its DC value while oscillating.
* MG1  NMOS diode from VDD, W=0.4u L=1u (m=8); L 1u: long-channel Vgs, and flicker
XMG1 VDD VDD NG VSS sg13_lv_nmos w=0.4u l=1u ng=1 m=8
* MG2  PMOS diode below it, W=8u L=1u (m=8), drain and gate at VB, bulk at VDD
XMG2 VB VB NG VDD sg13_lv_pmos w=8u l=1u ng=1 m=8
* RG   the sink, rppd 0.5u x 125u (m=8: ~8 kOhm at typ; 21 / 15 / 32 uA at typ / slow / fast): the specification's
*      devices have no rhigh (the third attempt's sink on the schematic); with rppd's
*      small tempco the diodes' sizes above were searched again, and its length sets
*      VB's level on the drawn cell (above)
XRG VB VSS VSS rppd w=0.5u l=125u m=8
* CVB  VB decoupling, cap_cmim 4 x 13u x 13u (~1 pF): a carry's net switch charge
*      moves VB by a few mV (~5 fC for each unit that switches, mostly cancelled
*      between the units going in and out)
XCVB VB VSS cap_cmim w=13u l=13u m=4
.ends dco_coarse

* dco_cunit -- one coarse unit cell, half A (straight from the code line); CK=0
* switches the unit IN (lower frequency), CK=1 switches it out. mu = number of unit
* cells in the instance; every device below carries m={mu}.
.subckt dco_cunit VDD VSS VB OUTP OUTN CK mu=1
* CA/CB  unit capacitor cap_cmim 3u x 3u (~14 fF each): with ~9 fF on each switch node
*        when out (switch junction, RA's end capacitance) a unit moves ~4.3 fF
*        differential at typ (small-signal at 4 GHz, VB 211 mV; in-state Q 24.7, out
*        17.0: the note's third attempt)
XCA OUTP SA cap_cmim w=3u l=3u m={mu}
XCB OUTN SB cap_cmim w=3u l=3u m={mu}
* MS     switch NMOS W=4u L=0.13u: on at Vgs = VDD - VB ~1.0 V, off at Vgs = -VB
XMS SA G SB VSS sg13_lv_nmos w=4u l=0.13u ng=1 m={mu}
* MDN/MDP  gate driver, CMOS inverter W=0.5u/2.4u L=0.39u a unit (each instance drives
*        its mu gates, ~5 fF each, with the same edge). L = 3 x Lmin slows the gate
*        edges from the code line's 100 ps edges, so a closing switch spreads over part
*        of an RF period; the P/N ratio 2.4/0.5 puts the balance VB where the
*        generator's VDD - Vgs - |Vgs| follows it over the corners (PMOS 1.2u wanted
*        ~100 / ~49 / ~165 mV, which no DC reference tried came within 17 mV of at
*        every corner), and lowers the kick's slope against VB to -34 / -51 / -25 ps/V
XMDN G CK VSS VSS sg13_lv_nmos w=0.5u l=0.39u ng=1 m={mu}
XMDP G CK VDD VDD sg13_lv_pmos w=2.4u l=0.39u ng=1 m={mu}
* RA/RB  switch-node bias to VB, rppd 0.5u x 100u (~52 kOhm): DC only; after a gate
*        edge the switch's charge leaves the nodes in R x ~22 fF ~1.2 ns. At 4 GHz it
*        loads a node by ~48 kOhm and ~4.8 fF (half the body's capacitance at each
*        end, the kit's model). A shorter RA costs Q (~25 kOhm at 50u), a longer one
*        range (~9.5 fF at 200u)
XRA SA VB VSS rppd w=0.5u l=100u m={mu}
XRB SB VB VSS rppd w=0.5u l=100u m={mu}
.ends dco_cunit

* dco_cunitd -- the delayed half's unit (half B): dco_cunit with an rppd in series with
* its driver's input.
.subckt dco_cunitd VDD VSS VB OUTP OUTN CK mu=1
* CA/CB, MS, MDN/MDP, RA/RB as dco_cunit
XCA OUTP SA cap_cmim w=3u l=3u m={mu}
XCB OUTN SB cap_cmim w=3u l=3u m={mu}
XMS SA G SB VSS sg13_lv_nmos w=4u l=0.13u ng=1 m={mu}
* RIN    rppd 0.5u x 8u a unit (4.2 kOhm at typ; m={mu} in parallel for the instance's
*        mu drivers): into the driver's input (~12 fF, estimated from its gate area) it
*        moves the half's gate edges by about a quarter RF period; 14u with a 1.2u PMOS
*        (about the same RC) cancelled best of 11u, 14u and 22u there
XRIN CK CKD VSS rppd w=0.5u l=8u m={mu}
XMDN G CKD VSS VSS sg13_lv_nmos w=0.5u l=0.39u ng=1 m={mu}
XMDP G CKD VDD VDD sg13_lv_pmos w=2.4u l=0.39u ng=1 m={mu}
XRA SA VB VSS rppd w=0.5u l=100u m={mu}
XRB SB VB VSS rppd w=0.5u l=100u m={mu}
.ends dco_cunitd

* ---------------------------------------------------------------------------------
* dco_fine -- 32 thermometer MOS varactors, one device per unit, straight on the tank.
* Each unit: sg13_lv_nmos with rfmode=1, gate on a tank node, source and drain tied to
* its control line Fk, bulk VSS. Fk=0: gate ~0.6 V above the channel -> inversion,
* high C; Fk=1: channel at 1.2 V -> depletion, low C; so Fk=1 raises the frequency.
* One device per unit, units alternating between OUTP (even k) and OUTN (odd k): at an
* odd count one side carries one unit more, ~1.6 fF on ~1.5 pF a side (0.1 %), whose
* effect on duty and common mode is negligible next to the device mismatch.
* A unit is ~1.6 fF single-ended (0.4 fF differential, ~1 MHz at 4 GHz).
.subckt dco_fine VSS OUTP OUTN F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18
+ F17 F16 F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 wv_um=0.65 lv_um=0.26
XV0 F0 OUTP F0 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV1 F1 OUTN F1 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV2 F2 OUTP F2 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV3 F3 OUTN F3 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV4 F4 OUTP F4 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV5 F5 OUTN F5 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV6 F6 OUTP F6 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV7 F7 OUTN F7 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV8 F8 OUTP F8 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV9 F9 OUTN F9 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV10 F10 OUTP F10 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV11 F11 OUTN F11 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV12 F12 OUTP F12 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV13 F13 OUTN F13 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV14 F14 OUTP F14 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV15 F15 OUTN F15 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV16 F16 OUTP F16 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV17 F17 OUTN F17 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV18 F18 OUTP F18 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV19 F19 OUTN F19 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV20 F20 OUTP F20 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV21 F21 OUTN F21 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV22 F22 OUTP F22 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV23 F23 OUTN F23 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV24 F24 OUTP F24 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV25 F25 OUTN F25 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV26 F26 OUTP F26 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV27 F27 OUTN F27 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV28 F28 OUTP F28 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV29 F29 OUTN F29 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV30 F30 OUTP F30 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
XV31 F31 OUTN F31 VSS sg13_lv_nmos w={wv_um*1u} l={lv_um*1u} ng=1 m=1 rfmode=1
.ends dco_fine

* ---------------------------------------------------------------------------------
* dco_prop -- proportional cell: four varactors, each behind its own capacitive tap.
* The steps (0.16 fF and 0.04 fF differential) are below any single varactor, so each
* varactor sits at a tap: CS from a tank node to the tap, CP from the tap to VSS, RB
* setting the tap's DC level. A varactor at the tap changes the tank by its own change
* times k^2, k = CS/(CS+CP+Cv). Each varactor is an sg13_lv_nmos (rfmode=1) with its
* gate on a control line and its source/drain on the tap: high C when the gate is
* ~VDD above the tap's DC level, low C otherwise, i.e. high C = gate AND NOT tap.
*   tracking part:     VTA (OUTP side), VTB (OUTN side), k ~0.2
*   acquisition part:  VAA (OUTP side), VAB (OUTN side), k ~0.41 (~3x k^2)
* Both halves of a part share one gate line, NOT UP while the part follows and 1 while
* it is parked; the A tap sits at 0 V, the B tap at 0 V while following and at VDD while
* parked. So following, both halves are at high C for UP=0 and low C for UP=1; parked,
* A sits at high C and B at low C with no control moving, which is the mean of a 50 %
* UP pattern when the two halves have the same step (leaving acquisition, ACQ 1->0, or
* tracking, TRK 1->0, keeps the mean capacitance). With F = TRK & ACQ:
*   CTA = NAND2(UP, TRK)   gate of VTA and VTB; VTB tap at TRKB
*   CAA = NAND2(UP, F)     gate of VAA and VAB; VAB tap at FB = NOT F
* A parked B half has its tap junctions at VDD rather than 0 V (slightly less junction
* capacitance than its low state while following): park_shift_khz of +5 to +9 over
* the corners (dco_slim runs).
* (A first version shared one tap a side among all four: the taps loaded each other,
* docs/notes/dco-prop-acq-step.md.)
.subckt dco_prop VDD VSS OUTP OUTN UP ACQ TRK cp_trk_um=2.8 cp_acq_um=1.3 cdec_um=8
* The A and B taps of a part are identical (cp_trk_um, cp_acq_um for both).
* tracking taps: CS cap_cmim 1.6u x 1.6u (~4.2 fF), CP 2.8u x 2.8u (~12 fF; with RB's
*    ~3.8 fF end capacitance the tap holds ~24 fF): k ~0.2
XCSTA OUTP TTA cap_cmim w=1.6u l=1.6u m=1
XCPTA TTA VSS cap_cmim w={cp_trk_um*1u} l={cp_trk_um*1u} m=1
XCSTB OUTN TTB cap_cmim w=1.6u l=1.6u m=1
XCPTB TTB VSS cap_cmim w={cp_trk_um*1u} l={cp_trk_um*1u} m=1
* acquisition taps: CS 1.7u x 1.7u (~4.6 fF), CP 1.3u x 1.3u (~2.6 fF): k ~0.41,
*    ~3x the tracking k^2, so the acquisition part adds 300 kHz to the tracking
*    100 kHz. CS was 1.6u: 361 / 368 / 343 kHz in all at typ / slow / fast (a CI run of
*    the extracted cell); 1.7u gave 394 / 405 / 371 kHz on the schematic (issue 13),
*    against the specification's 400 (CP 1.7u with a 25 kOhm RB gave 382 kHz, earlier
*    cell)
XCSAA OUTP TAA cap_cmim w=1.7u l=1.7u m=1
XCPAA TAA VSS cap_cmim w={cp_acq_um*1u} l={cp_acq_um*1u} m=1
XCSAB OUTN TAB cap_cmim w=1.7u l=1.7u m=1
XCPAB TAB VSS cap_cmim w={cp_acq_um*1u} l={cp_acq_um*1u} m=1
* RB tap DC bias, rppd 0.5u x 80u (~42 kOhm): >0.3 MOhm seen from the tank through
*    the tap ratio, no Q loss of note; A taps to VSS, B taps to TRKB and FB (tau
*    ~0.6 ns; those move only with the gear). RB in series with the bias line's own
*    impedance loads the tap with a small capacitance (~X/RB^2); the long RB and
*    FB's decoupling keep the parked and following B taps alike (a 25 kOhm RB
*    onto an undecoupled FB moved the parked mean by -18 kHz, dco_slim steps run)
XRTA TTA VSS  VSS rppd w=0.5u l=80u
XRTB TTB TRKB VSS rppd w=0.5u l=80u
XRAA TAA VSS  VSS rppd w=0.5u l=80u
XRAB TAB FB   VSS rppd w=0.5u l=80u
* varactors: sg13_lv_nmos rfmode=1 W=0.3u L=0.26u, one a tap
XVTA TTA CTA TTA VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 rfmode=1
XVTB TTB CTA TTB VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 rfmode=1
XVAA TAA CAA TAA VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 rfmode=1
XVAB TAB CAA TAB VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 rfmode=1
* gear logic (TRK and ACQ move only at gear changes)
* TRKB = NOT TRK, CMOS inverter: full-swing tap level for VTB, and the sink of FB;
*    MG1 W=1u (~2 kOhm: FB's 23 uA leave TRKB at ~50 mV while acquiring)
XMG1 TRKB TRK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMG3 TRKB TRK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* FB = NOT (TRK & ACQ), rppd load 0.5u x 100u (~52 kOhm) and MG2 from FB into TRKB,
*    so FB falls only when TRKB is low too: one device for a NAND2. 23 uA (28 uW)
*    static while acquiring only
XRFB VDD FB VSS rppd w=0.5u l=100u
XMG2 FB ACQ TRKB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* CFB    FB decoupling, cap_cmim 4.4u x 4.4u (~30 fF): FB is the VAB tap's AC ground
*        while parked (~1.3 kOhm at 4 GHz against the 52 kOhm load); rise ~1.6 ns
XCFB FB VSS cap_cmim w=4.4u l=4.4u m=1
* F = NOT FB, minimum CMOS inverter: a full-swing input for the CAA gate
XI1N F FB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XI1P F FB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* CTA = NAND2(UP, TRK), CAA = NAND2(UP, F): the UP path, static CMOS, all W=1.5u
*    (UP sees 6 um of gate, as with the earlier four-gate cell); each drives two
*    varactor gates and its line's decoupling capacitor: rise ~0.4 ns (one PMOS,
*    ~4 kOhm), fall ~0.3 ns (two series NMOS, ~3 kOhm), against the 8 ns reference
XC1N CTA UP  NC1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XC2N NC1 TRK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XC1P CTA UP  VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XC2P CTA TRK VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XA1N CAA UP  NA1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XA2N NA1 F   VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XA1P CAA UP  VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XA2P CAA F   VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
* CDT/CDA gate-line decoupling, cap_cmim 8u x 8u (~100 fF). A part's two varactors
*        share the gate line, one on each tank side, so when parked (one high C, one
*        low C) the line carries RF, and its AC ground must not depend on the NAND's
*        output resistance, which changes with UP (one or two PMOS on): with 20 fF, UP
*        still moved a parked cell by 3.8 kHz (dco_slim steps run). The residual goes
*        as 1/(C x rise time) at a given rise time, hence a large C and wide drivers
XCDT CTA VSS cap_cmim w={cdec_um*1u} l={cdec_um*1u} m=1
XCDA CAA VSS cap_cmim w={cdec_um*1u} l={cdec_um*1u} m=1
.ends dco_prop
