* dco_coarse_gd -- the DCO's coarse bank with a gate driver a unit cell: the design
* attempt of issue 13 part A (review T1), measured on the schematic and NOT in the drawn
* DCO. analog/dco.sp's dco_coarse (the code-line-biased unit) is what the layout draws,
* what every bench simulates and what the loop holds.
*
* Why it is apart: a coarse hop across a binary carry kicks the DCO's phase (31 <-> 32:
* +23.5 / +18.4 ps at typ, -8.7 / -14.9 at slow, +35.7 / +31.9 at fast on the extracted
* drawn DCO, bench dco's hops). This bank is the third recorded attempt at row hop_kick
* (docs/notes/dco-coarse-hop-kick.md, "Third attempt", its method and figures): on the
* schematic its one-code hops kick at most 0.83 / 0.93 / 0.93 ps at typ,
* slow and fast over six RF phases a hop (runs of 2026-12-22 on branch wip-cunit3, a
* deck of benches/dco.sp's DUT with dco_coarse swapped for this one, fine 16, the
* proportional cell parked, 100 ps code edges, 5 ps steps), against 2.0 / 3.3 / 3.0 ps
* for the first attempt and the 1 ps a hop of row hop_kick: within it on the schematic,
* with 0.07 ps to spare at slow and fast; not drawn yet, and the row is judged on the
* drawn cell.
* Ports as dco_coarse plus VBN (kept so the bank drops in where the first attempt's did;
* not used by this revision, VB is made from VDD):
*   VDD VSS VBN OUTP OUTN C5 C4 C3 C2 C1 C0
* Cost against dco_coarse: 35 MOS for 6 (a driver a unit instance, bits 1 to 5 in two
* halves, and VB's two diodes), 5 rppd in the delayed halves' inputs, VB's ~17 uA at typ
* (~20 uW), a 1 pF VB decoupling; unit Q and range in the note.

* dco_coarse_gd -- 6-bit binary switched-capacitor bank, differential.
* Unit cell (written as one instance per device with m = the units of the instance):
* cap_cmim from each tank node to a switch node, one NMOS switch between the two switch
* nodes, its gate G driven by the unit's own inverter from the code line, and an rppd
* resistor from each switch node to the bank's bias VB:
*   CK=0  G = VDD, Vgs = VDD - VB: switch on, unit IN (lower frequency)
*   CK=1  G = 0 V, Vgs = -VB: switch off, unit OUT
* so code 0 = all 63 units in = lowest frequency, 63 = highest.
* Hops (docs/notes/dco-coarse-hop-kick.md): at a carry (31 -> 32) 31 units go in and 32
* go out on the same clk_fb edge. Two parts of the kick are set here:
* - the RF phase at the switching moment: a switch closing on its swinging node pair
*   dumps a charge whose phase effect goes as sin 2 theta (theta the RF phase at the
*   closing). Each bit from 1 to 5 is split into two halves, A driven straight from the
*   code line and B through an RC (rppd into the driver's input) that moves its switching
*   by about a quarter RF period at ~4.2 GHz: B's sin 2 theta is then about A's with the
*   opposite sign, and the two cancel (the carry's spread over the RF phases fell from
*   +-1 to 2 ps to 0.4 to 1.0 ps peak to peak). Bit 0 (one unit) stays whole.
* - the skew between the units going in (G rising) and those going out (G falling): the
*   driver's P/N ratio and VB set where the two edges change C. With PMOS 2.4u the
*   balance VB is ~209 / ~173 / ~272 mV at typ / slow / fast (ideal-VB runs), and the
*   kick moves -34 / -51 / -25 ps for each volt of VB off it; VB (below) is made to
*   follow that balance over the corners.
.subckt dco_coarse_gd VDD VSS VBN OUTP OUTN C5 C4 C3 C2 C1 C0
XB5A VDD VSS VB OUTP OUTN C5 dco_cunit_gd mu=16
XB5B VDD VSS VB OUTP OUTN C5 dco_cunit_gdd mu=16
XB4A VDD VSS VB OUTP OUTN C4 dco_cunit_gd mu=8
XB4B VDD VSS VB OUTP OUTN C4 dco_cunit_gdd mu=8
XB3A VDD VSS VB OUTP OUTN C3 dco_cunit_gd mu=4
XB3B VDD VSS VB OUTP OUTN C3 dco_cunit_gdd mu=4
XB2A VDD VSS VB OUTP OUTN C2 dco_cunit_gd mu=2
XB2B VDD VSS VB OUTP OUTN C2 dco_cunit_gdd mu=2
XB1A VDD VSS VB OUTP OUTN C1 dco_cunit_gd mu=1
XB1B VDD VSS VB OUTP OUTN C1 dco_cunit_gdd mu=1
XB0  VDD VSS VB OUTP OUTN C0 dco_cunit_gd mu=1
* VB -- the switch nodes' DC level, VDD - Vgs(MG1) - |Vgs(MG2)|: 211 / 174 / 274 mV at
*       typ / slow / fast at DC and while oscillating (210 / 174 / 274 mV in the hop
*       runs), against the balance's ~209 / ~173 / ~272. VDD's -60 / +60 mV at the
*       corners carries most of the move; the two diodes' drop, ~2 uA a finger, stays
*       within a few mV over the corners. m=8 (~17 uA) keeps VB's source resistance at
*       ~5 kOhm: at m=1 (~3 uA) VB sat 20 to 35 mV above its DC value while oscillating.
* MG1  NMOS diode from VDD, W=0.5u L=0.5u (m=8)
* MG2  PMOS diode below it, W=4u L=0.8u (m=8), drain and gate at VB, bulk at VDD
* RG   the sink, rhigh 0.5u x 30u (m=8: ~12 kOhm): ~17 uA at typ, 14 at slow, 25 at
*      fast; rhigh's negative tempco raises the current at 125 C and holds the diodes'
*      drop up there, so VB falls with VDD at slow
XMG1 VDD VDD NG VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8
XMG2 VB VB NG VDD sg13_lv_pmos w=4u l=0.8u ng=1 m=8
XRG VB VSS VSS rhigh w=0.5u l=30u m=8
* CVB  VB decoupling, cap_cmim 4 x 13u x 13u (~1 pF): a carry's net switch charge
*      moves VB by a few mV (~5 fC for each unit that switches, mostly cancelled
*      between the units going in and out)
XCVB VB VSS cap_cmim w=13u l=13u m=4
.ends dco_coarse_gd

* dco_cunit_gd -- one coarse unit cell; CK=0 switches the unit IN (lower frequency),
* CK=1 switches it out. mu = number of unit cells in the instance; every device
* below carries m={mu}, so the instance is mu identical cells in parallel.
.subckt dco_cunit_gd VDD VSS VB OUTP OUTN CK mu=1
* CA/CB  unit capacitor cap_cmim 3u x 3u (~14 fF each): with ~9 fF on each switch node
*        when out (switch junction, RA's end capacitance) a unit moves ~4.3 fF
*        differential
XCA OUTP SA cap_cmim w=3u l=3u m={mu}
XCB OUTN SB cap_cmim w=3u l=3u m={mu}
* MS     switch NMOS W=4u L=0.13u (as the first attempt): on at Vgs = VDD - VB ~1.0 V,
*        off at Vgs = -VB
XMS SA G SB VSS sg13_lv_nmos w=4u l=0.13u ng=1 m={mu}
* MDN/MDP  gate driver, CMOS inverter W=0.5u/2.4u L=0.39u a unit (each instance drives
*        its mu gates, ~5 fF each, with the same edge). L = 3 x Lmin slows the gate
*        edges from the code line's 100 ps edges, as in the first attempt; the P/N
*        ratio 2.4/0.5 puts the balance VB where the generator's VDD - Vgs - |Vgs|
*        follows it over the corners (PMOS 1.2u: ~100 / ~49 / ~165 mV, which no DC
*        reference tried came closer than 17 mV to at every corner), and lowers the
*        kick's slope against VB to -34 / -51 / -25 ps/V
XMDN G CK VSS VSS sg13_lv_nmos w=0.5u l=0.39u ng=1 m={mu}
XMDP G CK VDD VDD sg13_lv_pmos w=2.4u l=0.39u ng=1 m={mu}
* RA/RB  switch-node bias to VB, rppd 0.5u x 100u (~52 kOhm): DC only; after a gate
*        edge the switch's charge leaves the nodes in R x ~22 fF ~1.2 ns. At 4 GHz it
*        loads a node by ~48 kOhm and ~4.8 fF (half the body's capacitance at each
*        end, the kit's model)
XRA SA VB VSS rppd w=0.5u l=100u m={mu}
XRB SB VB VSS rppd w=0.5u l=100u m={mu}
.ends dco_cunit_gd

* dco_cunit_gdd -- the delayed half's unit: dco_cunit_gd with an rppd in series with the
* driver's input.
.subckt dco_cunit_gdd VDD VSS VB OUTP OUTN CK mu=1
XCA OUTP SA cap_cmim w=3u l=3u m={mu}
XCB OUTN SB cap_cmim w=3u l=3u m={mu}
XMS SA G SB VSS sg13_lv_nmos w=4u l=0.13u ng=1 m={mu}
* RIN    rppd 0.5u x 8u a unit (4.2 kOhm at typ; m={mu} in parallel for the instance's mu
*        drivers): into the driver's input (~12 fF, estimated from its gate area) it
*        moves the half's gate edges by about a quarter RF period; 14u with a 1.2u PMOS
*        (about the same RC) cancelled best of 11u, 14u and 22u there
XRIN CK CKD VSS rppd w=0.5u l=8u m={mu}
XMDN G CKD VSS VSS sg13_lv_nmos w=0.5u l=0.39u ng=1 m={mu}
XMDP G CKD VDD VDD sg13_lv_pmos w=2.4u l=0.39u ng=1 m={mu}
XRA SA VB VSS rppd w=0.5u l=100u m={mu}
XRB SB VB VSS rppd w=0.5u l=100u m={mu}
.ends dco_cunit_gdd
