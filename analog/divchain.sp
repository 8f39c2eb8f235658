* divchain -- the feedback divider after c2c: four TSPC divide-by-2 stages
* (ck2g / 16), the re-phase synchroniser and the retiming latch that makes
* clk_fb. It only connects cells: the loop deck includes it after the cells
* tspc_div2 and retime.
*
* Ports (in order):
*   VDD    supply      1.2 V +-5 %
*   VSS    ground
*   CK2G   in   ck2g, rail-to-rail from the ck2g copy of c2c, 1.65 to 2.45 GHz
*              (load ~6 fF: stage 1's clock gates and the synchroniser's)
*   RPH    in   re-phase hold from the logic, full swing, asynchronous to ck2g;
*              raised to hold, dropped on a reference rising edge to release
*   CLKFB  out  clk_fb, ck2g / 16 = 125 MHz at lock; drives the detector's
*              clock input and the logic's clock buffer through its wire
*
* Device count: 9 (synchroniser) + 10 + 10 + 10 + 10 (stages) + 6 (retiming
* latch) = 55 MOS, plus the wire-load capacitor and three 0 V sense sources.
*
* Chain. Each stage toggles on the rising edge of the previous stage's Q
* (no output inverters). Stage 1 toggles on every rising ck2g edge, so
* stage 2's edges fall on ck2g's odd rising edges after a release.
*
* Re-phase scheme. RPH is sampled on ck2g's falling edge (Xsync), so the
* hold reaches the chain in ck2g's low phase, and the first rising ck2g edge
* after the release is the one on which stage 1 starts (edge 1). Held, the
* stages sit at Q = 0, 0, 1, 1; from there stage 2 falls on edges 3, 7, 11,
* 15 and stage 4 falls after edge 5 and rises after edge 13, so the
* retiming latch (open while stage 2 is low) lets clk_fb fall on edge 7 and
* rise on edge 15. With the ~0.2 ns of the logic's flop, the wait for a
* falling ck2g edge (0 to 0.5 ns) and the half period to edge 1, clk_fb's
* first rising edge comes one reference period after the releasing reference
* edge, within 1 ns of the next reference edge (R2; rephase_ns in
* benches/divider.py). While held with ck2g running, stage 2's Q = 0 keeps the
* latch open and stage 4's Q = 1 keeps clk_fb high, so its first rising edge
* after the release is always the designed one. With en low (no ck2g) the chain
* is not held: the stages, clocked at mid-rail, run by themselves.
*
* Retiming (R10). clk_fb changes only on stage 2's falling edge (500 MHz).
* Stage 4's edges follow a rising edge of stage 2 by the ripple delays of
* stages 3 and 4 (110 to 200 ps, fast to slow), so they land while the
* latch is closed, 30 to 44 % of a 500 MHz period before it opens again, over
* corners and the DCO's whole 3.3 to 4.9 GHz range (R10: 25..75 %;
* benches/divider.py prints both distances).
*
* Current-sense points (0 V sources) let the bench split the supply current
* between the stages, the synchroniser and the retiming latch; they carry no
* current of their own.
.subckt divchain VDD VSS CK2G RPH CLKFB
VMT VDD vddt 0
VMS VDD vdds 0
VMR VDD vddr 0
*   VMT/VMS/VMR 0 V current-sense points: stages, synchroniser, retiming
*
Xsync vdds VSS RPH CK2G rphsb hg retime_sync
*   rphsb  the hold, active low, changes just after falling ck2g edges:
*          stage 1's cut and stage 3's hold pull-up
*   hg     the pulsed hold (high in each ck2g low phase while held): the hold
*          pull-downs of stages 2 and 4
*
* Divider stages, rippled; hold state Q = 0, 0, 1, 1
X1 vddt VSS CK2G rphsb q1 tspc_div2
X2 vddt VSS q1 hg q2 tspc_div2_rst
X3 vddt VSS q2 rphsb q3 tspc_div2_set
X4 vddt VSS q3 hg q4 tspc_div2_seth
*
* Retiming latch: clk_fb, open while stage 2's Q is low
Xrt vddr VSS q4 q2 CLKFB retime
CW CLKFB VSS 30f
*   CW  wire load, removed once drawn: clk_fb's route to the detector and
*       the logic's clock buffer, 30 fF (architecture plan)
.ends divchain
