# Registers into clk_fb: one table word, not a mailbox per register

**Failure.** The first `regs` carried each register into clk_fb through its own
handshake (sync_bus), one after another. At start-up the sequencer must wait for all
of them (cfg_valid) before it loads the codes: about 0.53 us with five registers
written, some 60 reference cycles of transistor loop run before gear 0 (at about
20 s a reference cycle, 20 minutes of the loop bench's budget).

**Cause.** A refresh of N registers through N four-phase handshakes in a row costs N
round trips across two synchronisers.

**Fix.** The whole register table crosses into clk_fb as one word through one
handshake, sent once the clk_fb side is out of reset and no APB write is under way (a
burst of writes goes in one table). cfg_valid rises 6 clk_fb cycles after the clk_fb
side's release; in tb/test_bench_schedule.py gear 0 now starts at clk_fb edge 15
(10 before the register block was wired in). Cost: 1,322 flops in `regs` against 1,083
(the table is held three times: pclk side, word in flight, clk_fb side), 100,485 um2 at
typ against 92,153 (`tb/synth.sh`, 2026-12-20).
