# Noise sources: c2c's input crosses its threshold before div2_ms's output crosses zero

**Seen.** Tracing clk_fb's rising edge back through the divider chain (benches/noise_sources.py,
typ, 2026-12-21), div2_ms's differential output was found crossing zero 0.50 ns before
c2c's input node AN crossed its threshold: a whole divide-by-2 period too early. Its
.noise would have been taken at the wrong bias point.

**Cause.** The trace took, for each edge, the last crossing of the driving node before
the driven node's crossing. AN is AC-coupled and biased at c2c's replica threshold VM
(0.609 V at typ), a little above its swing's middle (0.418 to 0.790 V), so falling AN
reaches VM 4.2 ps before the differential output it follows crosses zero (26.4183 ns
against 26.4225 ns): for a linear node the levels, not the causes, set the order.

**Fix.** For a linear node the trace looks up to 100 ps past the driven edge
(`LINEAR_SLACK_S`); switched nodes keep the strict order. The trace then finds the
differential crossing at 26.4225 ns, 4.2 ps after AN's.
