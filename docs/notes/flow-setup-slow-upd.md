# flow: setup misses at slow on UPD's half-cycle path

**Seen.** Bench flow in `signoff sim signoff/shrewdclock.toml flow --corner typ` at commit
611ac04 (2026-12-21; the same figures as the first run by hand, build/flowtest, with the
flow/ of 400b45a): after routing, OpenSTA with the kit's slow Liberty alone (1.08 V,
125 C) and OpenRCX's SPEF gives setup_slack_slow_ns = -6.059; with the fast Liberty
alone -0.530. Every other path group meets setup at both corners (the worst of them at
slow: APB pwdata[3] -> prdata[28], +0.169 ns; the reset release into the monitor,
+1.767 ns). Hold meets at both (+0.308 ns slow, +0.102 ns fast).

**Path.** Start `upd_q` (the one flop that takes UPD, on clk_fb's falling edge, R9),
end `u_dsm.f[25]` (a bit of the fine thermometer, clk_fb's rising edge): 45 cells after
the launch flop, of them 14 buffers the flow inserted (place*, rebuffer*) and 31 gates of
logic: loop_filter's integrator sum (`int_q +- ki`) and its gear mux into int_d, then
dsm's accumulator carry, `units_raw = int_units + carry + prop_d`, the clip to 0..32 and
the thermometer decode. Launched at 3.4 ns (half of 6.8 ns) and 0.98 ns of clock tree,
it arrives at 13.62 ns against 7.56 ns required: 8.9 ns of logic in a 3.4 ns window.

**Cause.** The RTL, not the flow: R9's falling-edge capture gives UPD 4 ns to resolve
and leaves the loop core half a period for the whole update of the integrator and the
thermometer in one cycle. No setting of the flow closes 8.9 ns into 3.4 ns; the repair
after the tree and after global routing ran to its end (RSZ-0062, unable to repair).

**Not fixed here.** rtl/ is another helper's (timing of the RTL): the row
logic_setup_slack stays unmet until the RTL splits this path (for example, the
integrator's update from upd_q in the rising edge's cycle after the capture, or the
thermometer registered from units one cycle later, each a change of the loop's
latency that the model and the cocotb regression must follow).
