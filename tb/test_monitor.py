"""cocotb checks of the monitor.

clk_fb comes from a DCO model and the detector's decision from the edge times:
at each clk_fb rising edge the decision is UP when the reference edge came
first (fb late, the DCO slow). In the closed-loop cases the DCO is steered by
a noise-free gear-2 loop: the analog proportional step (100 kHz) and the
integral KI2 of the register defaults (1 fine unit = 1 MHz); this is the loop
the review's R11 speaks of. ref4_rise comes from the reference through the
model of refdiv4_sync.

test_count_at_lock          count 256 +-1 with clk_fb at 125 MHz, no flag; 103 and
                            153 MHz give their counts (206, 313)
test_freq_step_flagged      a 1 % DCO step in tracking, up and down, flagged by the
                            count within 4 us (the sliding window: within 2.6 us);
                            the detector's wrapped phase gives runs of only 50
                            cycles then, so the run check (MON_RUN_MAX) does not flag it
test_phase_step_not_flagged a 15 ps reference phase step in tracking: the run
                            stays below MON_RUN_MAX (R11), no flag
test_lost_reference         the reference stops: ref_lost within 4 us (64 clk_fb
                            cycles, at 103 and 153 MHz); it falls after its return
test_density_and_blank      alternating decisions pass, 4 UP in 5 flags the density,
                            a run of MON_RUN_MAX + 16 the run; blank
                            (hop settling, R3) and enable low hold every check
test_hops                   hop pulses counted, saturating, cleared
test_restart_and_check      clk_fb stopped for a re-phase inside restart: no short
                            count, no flag; check low: freq_hi without freq_ev
test_partial_window         after a restart, before the window is whole (R12, R1): part_in
                            rises with the first slice, within 37 cycles; part_ok judges
                            the window so far with its missing slices at their aim: at
                            every slice at 4.0 GHz, off from the first slice at +-10 %,
                            off by the fourth at +-2 %; once whole it is freq_ok
"""
import cocotb
from cocotb.triggers import RisingEdge, Timer

from models import DcoClock, Ref4Sync, T_REF_PS, defaults, now_ps, start_soon, val

TOPLEVEL = "monitor"

REG = defaults()
F0 = 4.0e9
KP_TRK_HZ = 100e3                     # analog proportional step in tracking
KI2_HZ = REG["KI2"] / 1024 * 1e6      # integral step a cycle (fine unit 1 MHz)


class Loop:
    """Noise-free gear-2 loop around the DCO model; decisions go to upd_q."""

    def __init__(self, dut, f_hz=F0, closed=True, ref_phase_ps=0.0):
        self.dut = dut
        self.f_free = f_hz            # the DCO's frequency before the loop's correction
        self.closed = closed
        self.integ = 0.0
        self.s = 1
        self.ref_shift_ps = 0.0       # reference phase step
        self.ref_phase_ps = ref_phase_ps
        self.upd = 0
        self.dco = DcoClock(dut.clk_fb, self.freq, on_rise=self.decide)
        self.ref = Ref4Sync(dut.clk_fb, dut.ref4_rise, phase_ps=ref_phase_ps)

    def freq(self):
        if not self.closed:
            return self.f_free
        return self.f_free + self.integ + self.s * KP_TRK_HZ

    def decide(self, t_ps):
        ref = self.ref_phase_ps + self.ref_shift_ps
        k = round((t_ps - ref) / T_REF_PS)
        e = t_ps - (ref + k * T_REF_PS)        # > 0: fb late, the DCO slow
        self.upd = 1 if e > 0 else 0
        self.s = 1 if self.upd else -1
        if self.closed:
            self.integ += self.s * KI2_HZ
        self.dut.upd_q.value = self.upd


async def setup(dut, loop, enable=1):
    """Registers at their defaults, reset, clocks. A closed loop starts locked: the
    reference's edges 0.3 ps before clk_fb's first rising edge."""
    d = dut
    if loop.closed:
        loop.ref_phase_ps = (now_ps() - 0.3) % T_REF_PS
        loop.ref.phase_ps = loop.ref_phase_ps
    d.upd_q.value = 0
    d.enable.value = 0
    d.blank.value = 0
    d.hop.value = 0
    d.clear.value = 0
    d.restart.value = 0
    d.check.value = 1
    d.cfg_slice.value = REG["MON_SLICE"]
    d.cfg_cnt_min.value = REG["MON_CNT_MIN"]
    d.cfg_cnt_max.value = REG["MON_CNT_MAX"]
    d.cfg_dens_lo.value = REG["MON_DENS_LO"]
    d.cfg_dens_hi.value = REG["MON_DENS_HI"]
    d.cfg_run_max.value = REG["MON_RUN_MAX"]
    d.cfg_ref_lost.value = REG["MON_REF_LOST"]
    d.rst_fb_n.value = 0
    start_soon(loop.dco.run())
    start_soon(loop.ref.run())
    for _ in range(3):
        await RisingEdge(d.clk_fb)
    d.rst_fb_n.value = 1
    d.enable.value = enable


class Watch:
    """Counts the monitor's pulses over the cycles it is awaited for."""

    def __init__(self, dut):
        self.dut = dut
        self.n = dict(freq_ev=0, dens_ev=0, run_ev=0, lost_ev=0, cnt_valid=0)
        self.first = {}
        self.counts = []
        self.run_long = 0

    async def cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.clk_fb)
            await Timer(1, unit="ps")
            for name in self.n:
                if val(getattr(self.dut, name)):
                    self.n[name] += 1
                    self.first.setdefault(name, now_ps())
            if val(self.dut.cnt_valid):
                self.counts.append(val(self.dut.cnt))
            self.run_long = max(self.run_long, val(self.dut.run_long))


@cocotb.test()
async def test_count_at_lock(dut):
    """clk_fb at 125 MHz, same frequency as the reference: every count 256 +-1, no flag."""
    loop = Loop(dut, closed=False, ref_phase_ps=2500.0)
    await setup(dut, loop, enable=0)
    w = Watch(dut)
    await w.cycles(256 * 8 + 300)
    dut._log.info("counts at 125 MHz: %s", w.counts)
    assert len(w.counts) >= 7
    assert all(255 <= c <= 257 for c in w.counts), f"counts {w.counts}"
    assert w.n["freq_ev"] == 0 and val(dut.freq_ok) == 1
    for f_fb, expect in ((103e6, 256 * 103 / 125), (153e6, 256 * 153 / 125)):
        loop.f_free = 32 * f_fb
        w = Watch(dut)
        await w.cycles(int(256 * 2.5 * f_fb / 125e6) + 100)
        dut._log.info("counts at %.0f MHz: %s (expected %.1f)", f_fb / 1e6, w.counts, expect)
        assert all(abs(c - expect) <= 1.5 for c in w.counts[9:]), f"counts {w.counts}"
        assert val(dut.freq_ok) == 0 and (val(dut.freq_lo) if f_fb < 125e6 else val(dut.freq_hi))


async def lock_then(dut, loop, cycles=600):
    """Lets the closed loop settle (decisions alternating) and checks no flag was raised."""
    w = Watch(dut)
    await w.cycles(cycles)
    assert w.n["run_ev"] == 0 and w.n["dens_ev"] == 0, f"flags while locked: {w.n}"
    return w


@cocotb.test()
async def test_freq_step_flagged(dut):
    """A 1 % DCO step (80 ps a cycle) in tracking, up then down: flagged within 4 us."""
    for sign in (+1, -1):
        loop = Loop(dut, closed=True, ref_phase_ps=1234.0)
        await setup(dut, loop)
        await lock_then(dut, loop)
        assert val(dut.freq_ok) == 1, "count outside its window while locked"
        loop.f_free *= 1 + sign * 0.01
        t_step = now_ps()
        w = Watch(dut)
        await w.cycles(600)
        t_freq = (w.first.get("freq_ev", 1e18) - t_step) / 1e6
        longest = w.run_long
        dut._log.info("1 %% step %s: count flag after %.2f us, counts %s; run flags %d, "
                      "longest run of the last density window %d (wrapped phase: 8 ns / 80 ps / 2 = 50)",
                      "up" if sign > 0 else "down", t_freq, w.counts, w.n["run_ev"], longest)
        assert t_freq <= 4.0, "1 % step not flagged within 4 us"
        assert t_freq <= 2.7, f"count flag after {t_freq:.2f} us: the sliding window needs at most 2.6 us"
        assert (val(dut.freq_hi) if sign > 0 else val(dut.freq_lo)) == 1
        assert w.n["run_ev"] == 0 and longest <= 52, "runs longer than half the beat period"
        dut.rst_fb_n.value = 0            # next direction from reset, a fresh loop
        loop.dco.stop()
        await Timer(100, unit="ns")


@cocotb.test()
async def test_phase_step_not_flagged(dut):
    """A 15 ps reference phase step in tracking: the longest run stays below MON_RUN_MAX (R11)."""
    for step in (15.0, -15.0):
        loop = Loop(dut, closed=True, ref_phase_ps=777.0)
        await setup(dut, loop)
        await lock_then(dut, loop)
        loop.ref_shift_ps = step
        w = Watch(dut)
        await w.cycles(1024)
        dut._log.info("15 ps step %+.0f: longest run %d (MON_RUN_MAX %d), events %s",
                      step, w.run_long, REG["MON_RUN_MAX"], w.n)
        assert 20 <= w.run_long < REG["MON_RUN_MAX"], f"longest run {w.run_long}"
        assert w.n["run_ev"] == 0 and w.n["freq_ev"] == 0, f"a 15 ps step flagged: {w.n}"
        dut.rst_fb_n.value = 0
        loop.dco.stop()
        await Timer(100, unit="ns")


@cocotb.test()
async def test_lost_reference(dut):
    """The reference stops: ref_lost within 4 us at 103 and 153 MHz; it falls after the return."""
    for f_fb in (103e6, 153e6):
        loop = Loop(dut, f_hz=32 * f_fb, closed=False)
        await setup(dut, loop, enable=0)
        w = Watch(dut)
        await w.cycles(300)
        assert w.n["lost_ev"] == 0 and not val(dut.ref_lost)
        loop.ref.stop()
        t_stop = now_ps()
        w = Watch(dut)
        await w.cycles(200)
        t_flag = (w.first.get("lost_ev", 1e18) - t_stop) / 1e6
        dut._log.info("clk_fb %.0f MHz: lost reference flagged %.3f us after it stopped", f_fb / 1e6, t_flag)
        assert t_flag <= 4.0 and val(dut.ref_lost) == 1
        assert t_flag <= 0.7, f"flag after {t_flag:.2f} us: 64 cycles are at most 0.62 us"
        assert w.n["lost_ev"] == 1 and val(dut.freq_ok) == 0
        loop.ref.start()
        for n in range(60):
            await RisingEdge(dut.clk_fb)
            if not val(dut.ref_lost):
                break
        assert not val(dut.ref_lost), "ref_lost held after the reference returned"
        dut._log.info("ref_lost fell %d cycles after the return", n)
        w = Watch(dut)
        await w.cycles(int(256 * 2.5 * f_fb / 125e6))
        assert w.n["cnt_valid"] >= 1, "no window counted after the return"
        dut.rst_fb_n.value = 0
        loop.dco.stop()
        await Timer(100, unit="ns")


@cocotb.test()
async def test_density_and_blank(dut):
    """Alternating decisions pass; 4 UP in 5 (205 of 256 > 192) flags the density and a
    run of MON_RUN_MAX + 16 the run; with blank (hop settling, R3) or enable low nothing is flagged."""
    loop = Loop(dut, closed=False)
    loop.dco.on_rise = None               # the test drives upd_q itself
    await setup(dut, loop, enable=0)
    for enable, blank in ((1, 0), (1, 1), (0, 0)):
        dut.enable.value = 0
        await RisingEdge(dut.clk_fb)      # a fresh density window
        dut.enable.value = enable
        dut.blank.value = blank
        await RisingEdge(dut.clk_fb)      # the first cycle counted is the next
        w = Watch(dut)
        for k in range(256):
            dut.upd_q.value = k % 2
            await w.cycles(1)
        dens_alt, ev_alt = val(dut.dens), dict(w.n)
        for k in range(256):
            dut.upd_q.value = int(k % 5 != 4)
            await w.cycles(1)
        dens_biased, run_biased = val(dut.dens), val(dut.run_long)
        dut.upd_q.value = 1
        await w.cycles(REG["MON_RUN_MAX"] + 16)
        dut._log.info("enable %d blank %d: alternating dens %d, 4 in 5 dens %d run_long %d, events %s",
                      enable, blank, dens_alt, dens_biased, run_biased, w.n)
        if enable and not blank:
            assert ev_alt["dens_ev"] == 0 and ev_alt["run_ev"] == 0
            assert 127 <= dens_alt <= 129 and 204 <= dens_biased <= 206 and run_biased <= 5
            assert w.n["dens_ev"] == 1 and w.n["run_ev"] == 1
        else:
            assert w.n["dens_ev"] == 0 and w.n["run_ev"] == 0


@cocotb.test()
async def test_hops(dut):
    """Hop pulses are counted, saturate at 255, and clear clears them."""
    loop = Loop(dut, closed=False)
    await setup(dut, loop, enable=0)
    for n in range(5):
        dut.hop.value = 1
        await RisingEdge(dut.clk_fb)
        dut.hop.value = 0
        await RisingEdge(dut.clk_fb)
    await Timer(1, unit="ps")
    assert val(dut.hop_cnt) == 5
    dut.hop.value = 1
    for _ in range(300):
        await RisingEdge(dut.clk_fb)
    dut.hop.value = 0
    await RisingEdge(dut.clk_fb)
    await Timer(1, unit="ps")
    assert val(dut.hop_cnt) == 255
    dut.clear.value = 1
    await RisingEdge(dut.clk_fb)
    dut.clear.value = 0
    await RisingEdge(dut.clk_fb)
    await Timer(1, unit="ps")
    assert val(dut.hop_cnt) == 0


@cocotb.test()
async def test_restart_and_check(dut):
    """A re-phase (clk_fb stopped 40 reference cycles) inside restart leaves no short
    window and no flag; with check low an off window sets freq_hi but no freq_ev."""
    loop = Loop(dut, closed=False)
    await setup(dut, loop, enable=0)
    w = Watch(dut)
    await w.cycles(256 * 3)
    dut.restart.value = 1
    await RisingEdge(dut.clk_fb)
    loop.dco.stop()
    await Timer(40 * 8, unit="ns")
    loop.dco.start()
    for _ in range(4):
        await RisingEdge(dut.clk_fb)
    dut.restart.value = 0
    w = Watch(dut)
    await w.cycles(256 * 3)
    dut._log.info("counts after a re-phase inside restart: %s", w.counts)
    assert w.counts and all(255 <= c <= 257 for c in w.counts) and w.n["freq_ev"] == 0
    assert val(dut.freq_ok) == 1
    dut.check.value = 0
    loop.f_free *= 1.02
    w = Watch(dut)
    await w.cycles(256 * 3)
    assert val(dut.freq_hi) == 1 and w.n["freq_ev"] == 0, "freq_ev with check low"


@cocotb.test()
async def test_partial_window(dut):
    """part_in and part_ok from the first slice after a restart, at and off 4.0 GHz."""
    loop = Loop(dut, closed=False)
    await setup(dut, loop, enable=0)
    for pct, bad_from in ((0.0, None), (10.0, 1), (-10.0, 1), (2.0, 4), (-2.0, 4)):
        loop.f_free = F0 * (1 + pct / 100)
        dut.restart.value = 1
        for _ in range(8):
            await RisingEdge(dut.clk_fb)
        dut.restart.value = 0
        oks, last, cycles, first_at = [], 0, 0, None
        while len(oks) < 8:                          # the 8 slice ends after the restart
            await RisingEdge(dut.clk_fb)
            await Timer(1, unit="ps")
            cycles += 1
            filled = val(dut.filled)
            if filled != last:
                last = filled
                oks.append(val(dut.part_ok))
                first_at = first_at or cycles
                assert val(dut.part_in) == 1
                if filled == 8:
                    assert val(dut.cnt_full) == 1 and val(dut.part_ok) == val(dut.freq_ok)
            elif filled == 0:
                assert val(dut.part_in) == 0 and val(dut.part_ok) == 0, "part_in or part_ok before a slice"
            assert cycles < 400, "the slices did not come"
        dut._log.info("DCO %+.0f %%: part_ok at each slice's end %s (first slice %d cycles after the restart)",
                      pct, oks, first_at)
        if bad_from is None:
            assert all(oks) and first_at <= 38, f"part_ok {oks}, first slice after {first_at} cycles"
        else:
            assert not any(oks[bad_from - 1:]), f"part_ok {oks} at {pct:+.0f} %"
