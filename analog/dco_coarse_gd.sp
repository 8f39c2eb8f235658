* dco_coarse_gd -- the DCO's coarse bank with a gate driver a unit cell: the design
* attempt of issue 13 part A (review T1), measured on the schematic and NOT in the drawn
* DCO. analog/dco.sp's dco_coarse (the code-line-biased unit) is what the layout draws,
* what every bench simulates and what the loop holds.
*
* Why it is apart: a coarse hop across a binary carry kicks the DCO's phase (31 <-> 32:
* +23.5 / +18.4 ps at typ, -8.7 / -14.9 at slow, +35.7 / +31.9 at fast on the extracted
* drawn DCO, bench dco's hops). This bank cuts the one-code hops to at most 2.0 ps at typ,
* 3.3 at slow and 3.0 at fast on the schematic (runs of 2026-12-22 on branch wip-cunit,
* a deck of benches/dco.sp's DUT with dco_coarse swapped for this one, fine 16, the
* proportional cell parked, 100 ps code edges, 5 ps steps), still over the 1 ps a hop of
* row hop_kick, so it was not drawn: the phase of the RF cycle at the hop (+-1 to 2 ps)
* and VB about 40 mV above the balance point at slow remain
* (docs/notes/dco-coarse-hop-kick.md, its figures and attempts).
* Ports as dco_coarse plus VBN (bias_cgm's NMOS gate: the VB follower's sink):
*   VDD VSS VBN OUTP OUTN C5 C4 C3 C2 C1 C0
* Cost against dco_coarse: 20 MOS for 6 (a driver a bit, VB's follower and sink), VB's
* ~27 uA (~32 uW), a 1 pF VB decoupling; range ~7 % narrower (f_high 4.697 GHz against
* 4.764 at typ, schematic); unit Q 30.8 in / 17.3 out against 26.8 / 14.0.

* dco_coarse_gd -- 6-bit binary switched-capacitor bank, differential.
* Unit cell (bit k is 2^k unit cells, written as one instance per device with
* m=2^k): cap_cmim from each tank node to a switch node, one NMOS switch between the
* two switch nodes, its gate G driven by the unit's own inverter from the code line,
* and an rppd resistor from each switch node to the bank's bias VB:
*   CK=0  G = VDD, Vgs = VDD - VB: switch on, unit IN (lower frequency)
*   CK=1  G = 0 V, Vgs = -VB: switch off, unit OUT
* so code 0 = all 63 units in = lowest frequency, 63 = highest.
* Hops (docs/notes/dco-coarse-hop-kick.md): at a carry (31 -> 32) 31 units go in and 32
* go out on the same clk_fb edge, and the phase kick is ~0.1 ps for each ps between
* their effective instants. The drivers are one inverter a unit cell (m=2^k), so every
* bit's gate edge is alike; their P/N ratio and VB set where a rising and a falling
* gate edge change C, and those two instants agree at typ. A switch that closes fast
* on a swinging node pair dumps its charge at one RF phase (a kick ~ sin 2 theta,
* +-3 ps with 45/80 ps gate edges): the drivers' L = 0.39u spreads the closing over
* about half an RF period, where that kick averages out (+-0.9 ps left at typ, more
* at slow and fast). VB follows VM - Vgs (MVF below), which moves the balance over the
* corners only partly (it wants VB ~45 mV at slow and ~150 mV at fast): one-code hops
* still kick up to 2.0, 3.3 and 3.0 ps at typ, slow and fast, over the 1 ps budget.
.subckt dco_coarse_gd VDD VSS VBN OUTP OUTN C5 C4 C3 C2 C1 C0 rd1_l_um=93
XB5 VDD VSS VB OUTP OUTN C5 dco_cunit_gd mu=32
XB4 VDD VSS VB OUTP OUTN C4 dco_cunit_gd mu=16
XB3 VDD VSS VB OUTP OUTN C3 dco_cunit_gd mu=8
XB2 VDD VSS VB OUTP OUTN C2 dco_cunit_gd mu=4
XB1 VDD VSS VB OUTP OUTN C1 dco_cunit_gd mu=2
XB0 VDD VSS VB OUTP OUTN C0 dco_cunit_gd mu=1
* VB -- the switch nodes' DC level, VM - Vgs(MVF): MVF's Vgs at ~20 uA/um rises with
*       Vth and temperature, so VB falls at the slow corner and rises at the fast
*       one: 98, 83 and 134 mV at typ, slow, fast while oscillating (hop runs of the
*       note). The kick's balance wants ~100, ~45 and ~150 mV.
* RD1/RD2  divider, rppd 0.5u x 93u over 0.5u x 100u (~48 and ~52 kOhm): VM = 0.52 VDD,
*          12 uA
* CVM      divider decoupling, cap_cmim 6u x 6u (~60 fF): MVF's gate quiet
XRD1 VDD VM VSS rppd w=0.5u l={rd1_l_um*1u}
XRD2 VM VSS VSS rppd w=0.5u l=100u
XCVM VM VSS cap_cmim w=6u l=6u m=1
* MVF  follower W=0.67u L=0.26u (2 x Lmin: its Vgs above the zero-tempco point),
*      ~15 uA from MVK at typ
* MVK  its current sink, a copy of bias_cgm's NMOS reference (W=2u L=1u at VBN, 20 uA
*      in saturation; at VB ~0.1 V it is near triode, and at slow more so, which
*      weakens VB's fall there)
XMVF VDD VM VB VSS sg13_lv_nmos w=0.67u l=0.26u ng=1 m=1
XMVK VB VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
* CVB  VB decoupling, cap_cmim 4 x 13u x 13u (~1 pF): a carry's net switch charge
*      moves VB by a few mV (~5 fC for each unit that switches, mostly cancelled
*      between the units going in and out)
XCVB VB VSS cap_cmim w=13u l=13u m=4
.ends dco_coarse_gd

* dco_cunit_gd -- one coarse unit cell; CK=0 switches the unit IN (lower frequency),
* CK=1 switches it out. mu = number of unit cells in the bit (2^k); every device
* below carries m={mu}, so the bit is 2^k identical cells in parallel.
.subckt dco_cunit_gd VDD VSS VB OUTP OUTN CK mu=1 ws_um=4 wn_um=0.5 wp_um=1.2 ld_um=0.39 rb_l_um=100
* CA/CB  unit capacitor cap_cmim 3u x 3u (~14 fF each): with ~9 fF on each switch node
*        when out (switch junction, RA's end capacitance) a unit moves ~4.5 fF
*        differential
XCA OUTP SA cap_cmim w=3u l=3u m={mu}
XCB OUTN SB cap_cmim w=3u l=3u m={mu}
* MS     switch NMOS W=4u L=0.13u: ~150 Ohm on at Vgs = VDD - VB ~1.1 V (as the 3u
*        switch at Vgs 1.2 V of the code-line cell), unit Q ~50; off at Vgs = -VB
XMS SA G SB VSS sg13_lv_nmos w={ws_um*1u} l=0.13u ng=1 m={mu}
* MDN/MDP  gate driver, CMOS inverter W=0.5u/1.2u L=0.39u a unit (m=2^k: each bit
*        drives its 2^k gates, ~5 fF each, with the same edge). L = 3 x Lmin slows
*        the gate edges to ~75 ps falling and ~135 ps rising (10-90 %, typ) from the
*        code line's 100 ps edges, so a closing switch spreads over about half an RF
*        period; the P/N ratio (1.2/0.5) puts the instant a unit goes in on that of a
*        unit going out (31 <-> 32 at typ, VB 0.10 V: wp 0.7u gave -6.9 ps, 1.2u
*        -0.9 to +0.7 ps, 1.6u +1.3 ps on average)
XMDN G CK VSS VSS sg13_lv_nmos w={wn_um*1u} l={ld_um*1u} ng=1 m={mu}
XMDP G CK VDD VDD sg13_lv_pmos w={wp_um*1u} l={ld_um*1u} ng=1 m={mu}
* RA/RB  switch-node bias to VB, rppd 0.5u x 100u (~52 kOhm): DC only; after a gate
*        edge the switch's charge leaves the nodes in R x ~22 fF ~1.2 ns. At 4 GHz it
*        loads a node by ~48 kOhm and ~4.8 fF (half the body's capacitance at each
*        end, the kit's model)
XRA SA VB VSS rppd w=0.5u l={rb_l_um*1u} m={mu}
XRB SB VB VSS rppd w=0.5u l={rb_l_um*1u} m={mu}
.ends dco_cunit_gd
