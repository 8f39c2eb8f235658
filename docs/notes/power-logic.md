# The logic's power (row `power`, its OpenSTA part)

**What is measured.** `benches/logic_power.py`: the switching activity of a gate-level
simulation of clkgen's netlist (the kit's sg13g2_stdcell Verilog models, Icarus, zero
delay), in the wrapper `tb/clkgen_power.v`, closed through cocotb against the fitted
loop model's DCO, divider and detector as the logic's cocotb tests close it
(`tb/models.py` ClkgenEnv, `model/loop.py` Dco). It starts as the loop bench starts:
the bench's preload (PRELOAD, PRE_C, PRE_INT, PRE_FRAC) written through APB while en
is low, every other register at its reset value, pclk at the SDC's 50 MHz (the loop
bench's d_cosim wrapper clocks APB with the reference instead). The run goes to the lock,
2 reference cycles more (where the loop bench's analog window starts), then dumps a VCD
of u_clkgen over 128 reference cycles (1.024 us), gear 2 and locked throughout (checked).
OpenSTA then reads the typical Liberty, the netlist, the SPEF when given, the SDC when
given and the three clocks, `read_vcd` of the window, `report_activity_annotation` and
`report_power`. The netlist's run is also checked edge for edge against the RTL's from
the same start (codes, gear, lock at every clk_fb edge), which would catch a race of
zero-delay cells.

**Activity.** OpenSTA annotates pins, not nets: every pin of the netlist gets its
activity from the VCD (37,497 of 37,497 on the development netlist, 51,270 of 51,270 on
the clock-tree netlist, 51,428 of 51,428 on the routed one). A pin without activity
fails the run.

**Figures** (runs of 2026-12-21, commit 3b74285, `python3 benches/logic_power.py` with
the arguments named, typical Liberty, 128-cycle window, the by-hand DCO of
`typ_dco()`, lock 225 reference cycles after en in each; mW):

| netlist | total | internal | switching | leakage | sequential | combinational | clock |
|---|---|---|---|---|---|---|---|
| Yosys with tb/synth.sh's script (no arguments), no SPEF | 10.967 | 10.740 | 0.225 | 0.002 | 10.583 | 0.382 | 0.002 |
| wip-flow's clock-tree stage (4_cts.odb written out; its SDC), no SPEF | 22.202 | 19.291 | 2.908 | 0.004 | 10.579 | 0.648 | 10.975 |
| wip-flow's routed 6_final.v with its SPEF and SDC | 23.166 | 19.195 | 3.968 | 0.004 | 10.522 | 0.834 | 11.810 |

The last two are wip-flow's own build (build/flowtest, 22:26, its branch at 400b45a),
read from its tree; the loop bench runs the flow itself. On the routed netlist with the
DCO and preload of a loop-bench probe run by hand at typ (schematic DCO, code 14) the
figure is 23.557 mW. A 512-cycle window gives 10.996 mW on the development netlist. The
activity simulation took 2.6 to 3.7 s, OpenSTA 1.2 to 4.2 s, the RTL run beside the
netlist's about 1 s.

**Failure: OpenSTA gives a clock network its clock's rate, not the VCD's.** With the
SDC's clk_fb at 6.8 ns the figure would carry its fastest clock, not the locked one.
Cause: report_power takes a clock network's activity from `create_clock`'s period even
where the VCD annotates it (by hand on the two inverters of tests/test_logic_power.py,
build/power/try: a clock of 20 ns on a net the VCD toggles every 10 ns halved its
switching power; OpenSTA warns "vcd period differs from SDC clock period", 1452). Fix:
each clock's period is taken from the window's own count of its port's edges (8.000,
8.000 and 20.078 ns; pclk's 51.2 periods in the window count as 51), checked within 2 %
of 8, 8 and 20 ns, and any OpenSTA warning fails the run (the one kind let through: the
SPEF's antenna diodes, which the flow's netlist leaves out; 4 on the routed netlist).

**Failure: cocotb's Icarus runner suppresses the dump.** It starts vvp with `-none`
(or `-fst` when asked for waves), which overrides `$dumpfile`. Fix: a runner subclass
that passes `-vcd` in its place.

**Failure: the logic alone takes most of the row's budget.** 23.2 mW on the routed
netlist, with the analog supply's 7.220 mW (loop bench, extracted DCO, clean-clone CI run
of 0b2dfd9), is 30.4 mW against the row's 24 mW. Cause: a flop whose data stands still
still takes about 54 fJ of internal energy a clock cycle (6.7 uW at 125 MHz, 2.7 uW at
50 MHz), and the development netlist holds 1,168 flops on clk_fb (283 of them the
register table's clk_fb side, 96 the status snapshot's) and 830 on pclk (282 the table's
pclk side, 278 the configuration words); the flow's clock tree (522 sg13g2_buf_16 at
CTS_CLUSTER_SIZE 8) is the clock group's 11.8 mW on the routed netlist. Not fixed here:
gating the clock of the register copies that change only on a write, and a tree of
smaller buffers, are for the logic's and the flow's owners.

**Fix of the clock tree (2026-12-21).** CTS_BUF_LIST names one buffer in flow/config.mk.
The same RTL (main at 6f0f638) through the flow with `python3 benches/flow.py --threads 2
--no-drc`, then `python3 benches/logic_power.py --netlist .../6_final.v --spef
.../6_final.spef --sdc .../6_final.sdc` (the by-hand DCO, 128 cycles):

| clock tree | cells | clock group | total of the logic | setup slow / fast | hold slow / fast |
|---|---|---|---|---|---|
| inferred (buf_16), run of 611ac04 | 15,798 | 11.810 | 23.166 | -6.059 / -0.530 | +0.308 / +0.102 |
| buf_4 only | 15,813 | 4.391 | 15.677 | -5.705 / -0.399 | +0.312 / +0.103 |
| buf_2 only (kept) | 15,819 | 3.369 | 14.576 | -5.928 / -0.492 | +0.317 / +0.104 |

Each tree has 522 buffers (337 on clk_fb, 176 on pclk, 9 on clk_ref) and no slew or
capacitance violation. With buf_2 the logic and the analog supply's 7.220 mW of the
last clean-clone CI run make 21.8 mW against the row's 24 mW. The sequential group
(10.36 mW: the flops' own clock energy) is now the largest share; gating the clock of
the register copies that change only on a write is the next step for margin.

**In the clean-clone CI run of 6c8c549 (2026-12-21).** The loop bench at typ ran the flow
in the background on 1 thread beside the transistor run and gave `power_logic_mw =
14.874` (sequential 10.415, clock 3.369, combinational 1.091 mW) with its own probe's DCO
and preload, and `power_mw = 22.094` with the analog supply's 7.220 mW: the row `power`
meets its 24 mW. The first clean-clone CI, of 8386450, had no figure: ORFS stopped at the
floorplan under make check's parallel make (docs/notes/flow-parallel-make.md).
