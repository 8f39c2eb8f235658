"""cocotb checks of clkgen, the whole logic, closed around the loop (tb/models.py,
ClkgenEnv): a 125 MHz reference that can stop, a DCO at the lock band (code 40
with 16.0 fine units is 4.0 GHz - 2 MHz, coarse step 13.2 MHz, fine unit 1.1 MHz,
proportional steps 416 / 104 kHz), the divider chain (clk_fb stands still while
RPH holds it, or while the test kills the DCO) and the detector on edge times.
Registers are written through APB (pclk 100 MHz) while en is low; the rest keep
their reset values (model/registers.toml).

test_watchdog_resets_core      R5: clk_fb stops in tracking; the watchdog resets the
                               loop core within WD_CYCLES reference cycles (parked,
                               C mid, lock and spine gate low); clk_fb back: the core
                               starts again from START and relocks; FLAGS.WD, WD_COUNT.
test_lost_reference_freezes    the reference stops in tracking: ref_lost within 4 us;
                               while it is lost the integrator, C, F are frozen, the
                               proportional cell parked, no re-phase; on its return a
                               re-phase after fresh ref/4 edges and a relock from the
                               kept codes; FLAGS.REF_LOST.
test_spine_and_clock_valid     R12 and R1: cold start with the band search (PRELOAD 0),
                               spine_en = lock and clock-valid = lock, count whole and
                               in its window, at every edge; a 1 % DCO step (runs of
                               ~50 on the wrapped phase, below RUN_MAX) is caught by
                               the count: lock, spine gate and clock-valid fall within
                               4 us; the loop relocks from the kept codes (gear 0 hops
                               C) and both open again.
test_selftest_real_monitor     CTRL.ST_START while locked: the loop parks (lock and
                               spine gate low), C steps by ST_STEP, the monitor's count
                               moves by ~7 and flags it: ST_PASS; C restored, relock.
test_register_write_while_locked  while locked: a gain (KI2) waits for the safe point
                               (GAINS_PENDING), a monitor threshold acts at once, a
                               preload write does not touch the kept codes; lock and
                               spine gate hold throughout.
test_no_band_no_lock           R12, R1: a DCO 1 GHz fast (no band in reach), cold start
                               with the band search: it parks at C 0 with no_band, seq
                               parks in NOBAND (gear 3, no re-phase); lock, spine_en and
                               clock-valid never rise over 40 us; STATUS.NO_BAND,
                               SEQ_STATE 14 and FLAGS.NO_BAND read over APB.
test_far_dco_count_blocks_lock R1: the same DCO from a manual band at C 0 (the search
                               skipped, so the loop runs): the phase criteria hold on
                               the fast phase wrap, but the window so far (a slice
                               since the re-phase, missing slices at their aim) is off,
                               so lock, spine_en and clock-valid never rise over 40 us.
"""
import cocotb
from cocotb.triggers import First, RisingEdge, Timer

from models import (CODES, CTRL, FLAG, FLAGS, MONCNT, STAT, STATUS, WDCNT, ClkgenEnv, addr, env_dco,
                    now_ps, val, write_regs)

S_NOBAND = 14     # seq's state: no band in reach, parked until the next en
FAR_HZ = 1.0e9    # the DCO's offset with no band in reach (code 0 is ~470 MHz above 4.0 GHz)

UNIT = 1024
PRELOADED = dict(PRELOAD=1, PRE_C=40, PRE_INT=16 * UNIT)


def bit(word, name):
    return (word >> STAT[name]) & 1


async def locked_env(dut, regs=PRELOADED, **kw):
    env = ClkgenEnv(dut, **kw)
    await env.start(regs=regs)
    t = await env.until(lambda: val(dut.lock) == 1, 20.0, "lock")
    dut._log.info("locked %.2f us after en", t)
    return env


@cocotb.test()
async def test_watchdog_resets_core(dut):
    """R5: a stopped clk_fb resets the loop core; the loop restarts and relocks."""
    env = await locked_env(dut)
    await env.fb_cycles(50)
    assert val(dut.lock) and val(dut.spine_en) and val(dut.gear) == 2
    c_kept = val(dut.c)
    env.kill()                                  # the DCO or divider fails: clk_fb stands still
    t0 = now_ps()
    # the core's reset is asynchronous: parked, mid coarse code, lock and spine gate low
    while not (val(dut.gear) == 3 and val(dut.c) == 32):
        await Timer(1, unit="ns")
        assert now_ps() - t0 < 16 * 8000 + 1000, "loop core not reset within WD_CYCLES reference cycles"
    t_rst = (now_ps() - t0) / 8000
    assert val(dut.lock) == 0 and val(dut.spine_en) == 0 and val(dut.clk_valid) == 0
    assert val(dut.acq) == 0 and val(dut.trk) == 0
    dut._log.info("clk_fb stopped: loop core in reset after %.1f reference cycles (C %d -> 32)", t_rst, c_kept)
    await Timer(300, unit="ns")                 # it fires again every WD_CYCLES + WD_PULSE while clk_fb stays stopped
    env.revive()
    t_re = await env.until(lambda: val(dut.lock) == 1, 20.0, "relock after the watchdog reset")
    dut._log.info("clk_fb back: relocked %.2f us later (cold start from START, preload kept in regs)", t_re)
    assert val(dut.c) in (39, 40, 41)
    wd, _ = await env.apb.read(WDCNT)
    fl, _ = await env.apb.read(FLAGS)
    st, _ = await env.apb.read(STATUS)
    dut._log.info("WD_COUNT %d, FLAGS %#x, STATUS %#x", wd, fl, st)
    assert (fl >> FLAG["WD"]) & 1 and wd >= 1, "watchdog firing not reported"
    assert bit(st, "fb_alive") and bit(st, "cfg_valid") and bit(st, "lock")


@cocotb.test()
async def test_lost_reference_freezes(dut):
    """The reference stops in tracking: flagged, loop frozen and parked, no re-phase;
    on its return a re-phase on fresh edges and a relock from the kept codes."""
    env = await locked_env(dut)
    await env.fb_cycles(50)
    c_kept = val(dut.c)
    env.ref_stop()
    t0 = now_ps()
    await env.until(lambda: val(dut.ref_lost) == 1, 4.0, "lost reference flag")
    t_flag = (now_ps() - t0) * 1e-6
    dut._log.info("reference stopped in tracking: ref_lost after %.2f us", t_flag)
    await env.fb_cycles(2)
    frozen = (val(dut.u_lf.int_q), val(dut.c), val(dut.f), val(dut.u_dsm.acc_q), val(dut.u_lf.hops))
    rph_seen = False
    for _ in range(200):
        await env.fb_cycles(1)
        rph_seen |= bool(val(dut.rph))
        assert val(dut.gear) == 3 and val(dut.acq) == 0 and val(dut.trk) == 0, "loop not parked"
        now = (val(dut.u_lf.int_q), val(dut.c), val(dut.f), val(dut.u_dsm.acc_q), val(dut.u_lf.hops))
        assert now == frozen, f"integrator, C, F, DSM or hops moved while the reference is lost: {frozen} -> {now}"
        assert val(dut.lock) == 0 and val(dut.spine_en) == 0 and val(dut.clk_valid) == 0
    assert not rph_seen, "a re-phase while the reference is lost"
    fl, _ = await env.apb.read(FLAGS)
    assert (fl >> FLAG["REF_LOST"]) & 1, f"FLAGS {fl:#x}"
    # the reference returns: the flag falls after fresh ref/4 edges, then the re-phase
    env.ref_start()
    rises0 = env.ref_rises
    await env.until(lambda: val(dut.ref_lost) == 0, 2.0, "ref_lost falling")
    fresh = env.ref_rises - rises0
    await First(RisingEdge(dut.rph), Timer(1, unit="us"))
    assert val(dut.rph) == 1, "no re-phase after the reference's return"
    dut._log.info("reference back: ref_lost fell after %d reference edges, then the re-phase", fresh)
    assert fresh >= 4 * 4, "re-phase before four fresh ref/4 edges"
    t_re = await env.until(lambda: val(dut.lock) == 1, 10.0, "relock")
    assert val(dut.c) == c_kept, "coarse code not kept through the lost reference"
    dut._log.info("relocked %.2f us after the re-phase, C %d kept", t_re, c_kept)


@cocotb.test()
async def test_spine_and_clock_valid(dut):
    """R12, R1: spine gate and clock-valid through cold start (band search), a 1 % step
    that only the count catches, and the relock."""
    env = ClkgenEnv(dut)
    log = []          # per clk_fb edge: (time us, gear, lock, spine_en, clk_valid, cnt_full, freq_ok, c)

    def watch(e):
        d = e.dut
        lock, spine, cv = val(d.lock), val(d.spine_en), val(d.clk_valid)
        full, ok = val(d.u_mon.cnt_full), val(d.u_mon.freq_ok)
        if log:   # clock-valid is the register of the edge before's lock, count whole, count in window
            _, _, lock_1, _, _, full_1, ok_1, _ = log[-1]
            assert cv == (lock_1 and full_1 and ok_1), "clock-valid is not lock, count whole and in its window"
            assert not cv or lock, "clock-valid without lock"
        log.append((now_ps() * 1e-6, val(d.gear), lock, spine, cv, full, ok, val(d.c)))
        assert spine == lock, f"spine_en {spine} with lock {lock} (no override)"

    env.on_edge(watch)
    t_en = now_ps() * 1e-6
    await env.start()                                      # every register at its default: PRELOAD 0
    await env.until(lambda: val(dut.u_seq.c_search) == 1, 2.0, "band search")
    await env.until(lambda: val(dut.gear) == 0, 20.0, "gear 0 after the band search")
    found = val(dut.c)
    t_g0 = now_ps() * 1e-6 - t_en
    assert all(not r[3] and not r[4] for r in log), "spine gate or clock-valid open before the loop ran"
    dut._log.info("band search found C %d (4.0 GHz at 40 with 16 units, -2 MHz); gear 0 %.2f us after en",
                  found, t_g0)
    await env.until(lambda: val(dut.lock) == 1, 10.0, "lock")
    t_lock = now_ps() * 1e-6 - t_en
    await env.until(lambda: val(dut.clk_valid) == 1, 10.0, "clock-valid")
    t_cv = now_ps() * 1e-6 - t_en
    dut._log.info("from en: lock %.2f us, clock-valid %.2f us (the count whole after the re-phase)", t_lock, t_cv)
    await env.fb_cycles(300)
    assert val(dut.lock) and val(dut.clk_valid)
    # a 1 % step of the DCO: runs of ~50 on the wrapped phase, so the run check stays quiet
    env.f_offset_hz = 0.01 * 4.0e9
    t0 = now_ps()
    await env.until(lambda: val(dut.lock) == 0, 4.0, "loss of lock after a 1 % step")
    t_loss = (now_ps() - t0) * 1e-6
    assert val(dut.spine_en) == 0 and val(dut.clk_valid) == 0
    runs = val(dut.u_ld.longest_run)
    dut._log.info("1 %% step: lock, spine gate and clock-valid fell %.2f us later (count %d; longest run %d "
                  "< RUN_MAX)", t_loss, val(dut.u_mon.cnt), runs)
    t_re = await env.until(lambda: val(dut.lock) == 1, 10.0, "relock after the 1 % step")
    await env.until(lambda: val(dut.clk_valid) == 1, 10.0, "clock-valid after the relock")
    dut._log.info("relocked %.2f us after the loss at C %d (from %d), clock-valid again", t_re, val(dut.c), found)
    assert val(dut.c) < found, "the relock did not hop the coarse code down"
    await Timer(500, unit="ns")                            # the status snapshot crosses into pclk
    fl, _ = await env.apb.read(FLAGS)
    st, _ = await env.apb.read(STATUS)
    assert (fl >> FLAG["UNLOCK"]) & 1 and (fl >> FLAG["FREQ"]) & 1, f"FLAGS {fl:#x}"
    assert bit(st, "clk_valid") and bit(st, "lock")


@cocotb.test()
async def test_selftest_real_monitor(dut):
    """Self-test on the real monitor: parks, steps C, sees the count move, passes, relocks."""
    env = await locked_env(dut)
    await env.fb_cycles(300)
    c_kept = val(dut.c)
    assert not await env.apb.write(CTRL, 1)                # ST_START
    await env.until(lambda: val(dut.u_st.busy) == 1, 1.0, "self-test start")
    await env.until(lambda: val(dut.u_seq.open_ack) == 1, 1.0, "loop parked for the self-test")
    await env.fb_cycles(1)                                 # lock_detect clears on the edge after the park
    assert val(dut.gear) == 3 and val(dut.lock) == 0 and val(dut.spine_en) == 0
    int_kept = val(dut.u_lf.int_q)
    stepped = set()
    while val(dut.u_st.busy):
        await env.fb_cycles(1)
        stepped.add(val(dut.c))
        assert val(dut.u_lf.int_q) == int_kept, "integrator moved during the self-test"
        assert val(dut.spine_en) == 0, "spine gate open during the self-test"
        assert now_ps() < 200e6, "self-test did not end"
    assert stepped <= {c_kept, c_kept + 8}, f"codes during the test {sorted(stepped)}"
    assert c_kept + 8 in stepped, "C never stepped"
    st_pass, st_fail, delta = val(dut.u_st.passed), val(dut.u_st.failed), dut.u_st.delta.value.to_signed()
    dut._log.info("self-test: C %d -> %d, count change %+d, pass %d fail %d", c_kept, c_kept + 8, delta, st_pass, st_fail)
    assert st_pass == 1 and st_fail == 0 and delta >= 3
    t_re = await env.until(lambda: val(dut.lock) == 1, 10.0, "relock after the self-test")
    assert val(dut.c) == c_kept, "coarse code not restored"
    dut._log.info("relocked %.2f us after the self-test, C %d", t_re, val(dut.c))
    await Timer(500, unit="ns")
    st, _ = await env.apb.read(STATUS)
    cnt, _ = await env.apb.read(MONCNT)
    fl, _ = await env.apb.read(FLAGS)
    d_apb = (cnt >> 16) & 0x1FFF
    d_apb = d_apb - 0x2000 if d_apb & 0x1000 else d_apb
    assert bit(st, "st_pass") and not bit(st, "st_fail") and d_apb == delta, f"STATUS {st:#x} MON_CNT {cnt:#x}"
    assert not (fl >> FLAG["ST_FAIL"]) & 1 and not (fl >> FLAG["FREQ"]) & 1, f"FLAGS {fl:#x}"


@cocotb.test()
async def test_register_write_while_locked(dut):
    """Writes while locked: the gain waits for the safe point, a threshold acts at once,
    a preload does not move the kept codes; lock and spine gate never drop."""
    env = await locked_env(dut)
    drops = []
    env.on_edge(lambda e: drops.append(now_ps()) if not (val(e.dut.lock) and val(e.dut.spine_en)) else None)
    await env.fb_cycles(20)
    c_kept = val(dut.c)
    ki2 = val(dut.u_regs.cfg_ki2)
    await write_regs(env.apb, dict(KI2=4, MON_RUN_MAX=80, PRE_C=10, PRE_INT=1000, RUN_LOCK=20))
    t0 = now_ps()
    await env.until(lambda: val(dut.u_regs.cfg_run_lock) == 20, 1.0, "RUN_LOCK (the last write) in clk_fb")
    dut._log.info("the last write in clk_fb %.2f us after its APB access", (now_ps() - t0) * 1e-6)
    assert val(dut.u_regs.cfg_mon_run_max) == 80 and val(dut.u_regs.cfg_pre_c) == 10
    await env.fb_cycles(400)
    assert val(dut.u_regs.cfg_ki2) == ki2, "a gain changed while locked"
    assert val(dut.u_regs.gains_pending) == 1
    assert val(dut.c) == c_kept, "a preload write moved the kept coarse code"
    assert not drops, f"lock or spine gate dropped after a register write ({len(drops)} edges)"
    await Timer(500, unit="ns")
    st, _ = await env.apb.read(STATUS)
    assert bit(st, "gains_pending") and bit(st, "lock") and not bit(st, "cfg_busy"), f"STATUS {st:#x}"
    for name, v in dict(KI2=4, MON_RUN_MAX=80, PRE_C=10, PRE_INT=1000).items():
        data, err = await env.apb.read(addr(name))
        assert not err and data == v, f"{name} reads {data}"
    dut._log.info("KI2 pending while locked, MON_RUN_MAX, RUN_LOCK, PRE_C in force; C %d kept, lock held", c_kept)


def far_dco():
    """The test's DCO 1 GHz fast: no coarse code reaches 4.0 GHz."""
    d = env_dco()
    d.f0_hz += FAR_HZ
    return d


def watch_closed(log):
    """An on_edge watcher: lock, spine_en and clock-valid must stay low at every edge."""
    def watch(e):
        d = e.dut
        row = (now_ps() * 1e-6, val(d.lock), val(d.spine_en), val(d.clk_valid), val(d.u_ld.plock),
               val(d.u_mon.part_in), val(d.u_mon.part_ok), val(d.u_seq.state_q))
        log.append(row)
        assert not (row[1] or row[2] or row[3]), f"lock {row[1]}, spine_en {row[2]}, clock-valid {row[3]} " \
                                                 f"at {row[0]:.2f} us with no band in reach"
    return watch


@cocotb.test()
async def test_no_band_no_lock(dut):
    """R12, R1: no band in reach: parked in NOBAND, no lock, spine gate and clock-valid
    closed over 40 us, the status readable."""
    env = ClkgenEnv(dut, dco=far_dco())
    log = []
    env.on_edge(watch_closed(log))
    await env.start()                                      # every register at its default: PRELOAD 0
    t_en = now_ps()
    await env.until(lambda: val(dut.u_seq.state_q) == S_NOBAND, 25.0, "NOBAND after the band search")
    t_nb = (now_ps() - t_en) * 1e-6
    assert val(dut.c) == 0 and val(dut.u_bs.no_band) == 1, f"C {val(dut.c)}, no_band {val(dut.u_bs.no_band)}"
    dut._log.info("band search: no band, parked at C 0 (count %d of 256), NOBAND %.2f us after en",
                  val(dut.u_bs.last_cnt), t_nb)
    rph_seen = False
    while now_ps() - t_en < 40e6 or now_ps() - t_en < (t_nb + 20.0) * 1e6:
        await env.fb_cycles(1)
        rph_seen |= bool(val(dut.rph))
        assert val(dut.u_seq.state_q) == S_NOBAND and val(dut.gear) == 3, "seq left NOBAND"
        assert val(dut.acq) == 0 and val(dut.trk) == 0 and val(dut.c) == 0, "loop not parked at C 0"
    assert not rph_seen, "a re-phase after no band was found"
    t_end = (now_ps() - t_en) * 1e-6
    st, fl = await env.read(STATUS), await env.read(FLAGS)
    assert bit(st, "no_band"), f"STATUS {st:#x}"
    assert (st >> STAT["seq_state"]) & 0xF == S_NOBAND and not bit(st, "lock") and not bit(st, "clk_valid"), \
        f"STATUS {st:#x}"
    assert (fl >> FLAG["NO_BAND"]) & 1 and not (fl >> FLAG["UNLOCK"]) & 1, f"FLAGS {fl:#x}"
    assert not any(r[1] or r[2] or r[3] for r in log), "lock, spine gate or clock-valid rose"
    dut._log.info("%.1f us from en, %d clk_fb edges: lock, spine_en, clock-valid never rose; STATUS %#x "
                  "(NO_BAND, SEQ_STATE %d), FLAGS %#x", t_end, len(log), st, S_NOBAND, fl)


@cocotb.test()
async def test_far_dco_count_blocks_lock(dut):
    """R1: a manual band at C 0 with the DCO 1 GHz fast: the loop runs, the phase criteria
    hold on the fast wrap, the count so far keeps the lock, spine gate and clock-valid low."""
    env = ClkgenEnv(dut, dco=far_dco())
    log = []
    env.on_edge(watch_closed(log))
    await env.start(regs=dict(MAN_BAND=1, MAN_C=0))
    t_en = now_ps()
    while now_ps() - t_en < 40e6:
        await env.fb_cycles(1)
    plock_edges = sum(r[4] for r in log)
    gated = sum(1 for r in log if r[4] and r[5] and not r[6])
    g2 = sum(1 for r in log if r[7] == 8)
    dut._log.info("40 us, %d clk_fb edges (%d in G2): the phase criteria held at %d edges, %d of them with "
                  "a slice in and the count so far off; lock, spine_en, clock-valid never rose",
                  len(log), g2, plock_edges, gated)
    assert plock_edges > 0 and gated > 0, "the phase criteria never held: the case does not test the count rule"
    assert not any(r[1] or r[2] or r[3] for r in log)
    fl = await env.read(FLAGS)
    assert not (fl >> FLAG["NO_BAND"]) & 1, f"FLAGS {fl:#x} (a manual band sets no NO_BAND)"
