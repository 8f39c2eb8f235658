"""cocotb checks of regs, the APB register block (pclk 100 MHz, clk_fb 125 MHz,
unrelated phases).

test_reset_values           ID; every configuration register reads its default
                            (model/registers.toml), every cfg_* output holds it
                            once cfg_valid rises; each default written back is taken
test_good_writes            a legal new value to every register: read back, and on
                            its cfg_* output in clk_fb
test_out_of_range_refused   PRE_C 64, PRE_INT above 32.0 units, KI2 >= KI1, a zero
                            window, a count limit past its partner, high bits, ...:
                            pslverr, the old value kept (APB and clk_fb), FLAGS.BAD
                            and ERR_ADDR; the boundary values are taken
test_unmapped_and_read_only reads of unmapped or unaligned addresses give 0 and
                            pslverr; writes to read-only registers and undefined
                            CTRL bits give pslverr
test_gain_write_while_locked a gain written while locked waits (gains_pending) for
                            a gear change or the unlock; other registers act at once
test_flags_and_reports      monitor events, lost reference, unlock, watchdog, RPH
                            time-out, no band, self-test fail set sticky FLAGS,
                            cleared by writing 1; the reports carry the live values
test_actions                CTRL bit 0 gives one st_start pulse, bit 1 one mon_clear
test_clk_fb_stopped         with clk_fb stopped APB still answers at once, the
                            writes wait (cfg_busy) and arrive when clk_fb runs
test_en_reset_refresh       en's reset (both sides of the crossing) returns the clk_fb
                            copy to the defaults (cfg_valid low) and the answer table
                            brings back the written values as cfg_valid rises, about
                            6 cycles after the clk_fb side's release (the time the cold
                            start waits); values written while en is low arrive too;
                            a burst of back-to-back writes goes in one table, after it
test_presetn_alone          PRESETn alone returns the registers to the defaults, and
                            the clk_fb copy follows; cfg_valid stays high
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from models import INDEX, Apb, DcoClock, defaults, start_soon, val

TOPLEVEL = "regs"

REG = defaults()
ID = 0x5343_0001
FIXED = {"WD_CYCLES", "WD_PULSE", "RPH_TIMEOUT"}      # build-time, no APB field
CTRL, FLAGS, STATUS, CODES, MONCNT, MONDENS, WDCNT, ERRADDR = 0x004, 0x008, 0x00C, 0x010, 0x014, 0x018, 0x01C, 0x020
F = dict(FREQ=0, DENS=1, RUN=2, REF_LOST=3, WD=4, NO_BAND=5, ST_FAIL=6, BAD=7, UNLOCK=8, RPH_TO=9)
S = dict(lock=0, ref_lost=9, st_fail=13, gains_pending=15, cfg_valid=16, cfg_busy=17, fb_alive=18, rph_kill=19)
# a legal value different from the default, for every register
NEW = dict(
    KP0=6, KI0=700, G0_STEPS=2, KI1=40, KI2=9, SHIFT_WIN_LOG2=4, SHIFT_RUN=5, G0_MIN=9,
    G0_MAX=150, G1_MIN=7, G1_MAX=60, CENTRE_MARGIN=6, SETTLE_CYCLES=3, LOCK_WIN=40,
    LOCK_GOOD=2, RUN_LOCK=20, RUN_MAX=70, HOP_STEP=12000, RPH_HOLD=3, SPINE_FORCE=1,
    SHIFT_WIN1_LOG2=3, RUN_RIDE=40,
    PRELOAD=1, PRE_C=40, PRE_INT=32000, PRE_FRAC=300, MAN_BAND=1, MAN_C=41, LOCK_RULE=1, PRE_CORR_DN=0x85, PRE_CORR_UP=0xFB,
    SEARCH_SETTLE=20, SEARCH_MARGIN=2, MON_SLICE=16, MON_CNT_MAX=530, MON_CNT_MIN=500,
    MON_DENS_LO=60, MON_DENS_HI=200, MON_RUN_MAX=60, MON_REF_LOST=80,
    ST_STEP=6, ST_MIN_COUNTS=2, ST_SETTLE=12,
)


def addr(name):
    return 0x100 + 4 * INDEX[name]    # the register map (docs/blocks/logic.md): index k at 0x100 + 4 k


def out(dut, name):
    return val(getattr(dut, "cfg_" + name.lower()))


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.apb = Apb(dut)
        self.fb = DcoClock(dut.clk_fb, lambda: 32 * 125e6)
        self.st_start = 0
        self.mon_clear = 0

    async def count_pulses(self):
        while True:
            await RisingEdge(self.dut.clk_fb)
            await Timer(1, unit="ps")
            self.st_start += val(self.dut.st_start)
            self.mon_clear += val(self.dut.mon_clear)

    async def reset(self):
        d = self.dut
        for name in ("lock", "no_band", "search_done", "ref_lost", "freq_ok", "freq_ev", "dens_ev",
                     "run_ev", "lost_ev", "st_busy", "st_pass", "st_fail", "clk_valid",
                     "wd_tog", "fb_alive", "rph_kill"):
            getattr(d, name).value = 0
        for name, v in (("gear", 3), ("seq_state", 0), ("c", 32), ("hops", 0), ("longest_run", 0),
                        ("mon_cnt", 0), ("mon_dens", 0), ("mon_run", 0), ("mon_hops", 0), ("st_delta", 0)):
            getattr(d, name).value = v
        d.rst_p_n.value = 0
        d.rst_pe_n.value = 0
        d.rst_fb_n.value = 0
        start_soon(Clock(d.pclk, 10, unit="ns").start())
        await Timer(3100, unit="ps")
        start_soon(self.fb.run())
        start_soon(self.count_pulses())
        await Timer(50, unit="ns")
        d.rst_p_n.value = 1
        d.rst_pe_n.value = 1
        d.rst_fb_n.value = 1
        await self.wait_valid()

    async def en_reset(self, hold_ns=40, during=None):
        """en's reset: the crossings' pclk side and the clk_fb side, asserted together
        (as clkgen's synchronisers do); `during` runs while it is held. Returns the
        clk_fb cycles from the clk_fb side's release to cfg_valid."""
        d = self.dut
        await RisingEdge(d.clk_fb)
        d.rst_pe_n.value = 0
        d.rst_fb_n.value = 0
        await Timer(1, unit="ns")
        assert not val(d.cfg_valid)
        if during:
            await during()
        await Timer(hold_ns, unit="ns")
        await RisingEdge(d.pclk)
        d.rst_pe_n.value = 1
        await RisingEdge(d.clk_fb)
        await Timer(1, unit="ns")
        d.rst_fb_n.value = 1
        n = 0
        while not val(d.cfg_valid):
            await RisingEdge(d.clk_fb)
            await Timer(1, unit="ps")
            n += 1
            assert n < 5000, "no answer table after en's reset"
        return n

    async def wait_valid(self, limit_ns=20000):
        for _ in range(limit_ns // 10):
            await RisingEdge(self.dut.pclk)
            if val(self.dut.cfg_valid):
                return
        raise AssertionError("cfg_valid never rose")

    async def settle(self, limit=2000):
        """Waits until every write has reached clk_fb (STATUS.cfg_busy low) and a snapshot more."""
        for _ in range(limit):
            st, _ = await self.apb.read(STATUS)
            if not (st >> S["cfg_busy"]) & 1:
                break
        else:
            raise AssertionError("writes never reached clk_fb")
        await Timer(300, unit="ns")

    async def status(self):
        st, err = await self.apb.read(STATUS)
        assert not err
        return st

    async def flags(self):
        fl, err = await self.apb.read(FLAGS)
        assert not err
        return fl


@cocotb.test()
async def test_reset_values(dut):
    b = Bench(dut)
    await b.reset()
    data, err = await b.apb.read(0x000)
    assert data == ID and not err, f"ID {data:#x}"
    missing = set(REG) - set(INDEX) - FIXED
    assert not missing, f"registers of model/registers.toml with no APB field: {missing}"
    for name, k in INDEX.items():
        data, err = await b.apb.read(addr(name))
        assert not err and data == REG[name], f"{name} reads {data}, default {REG[name]}"
        assert out(dut, name) == REG[name], f"cfg_{name.lower()} = {out(dut, name)}, default {REG[name]}"
    for name in INDEX:
        err = await b.apb.write(addr(name), REG[name])
        assert not err, f"default of {name} refused when written back"
    await b.settle()
    st = await b.status()
    assert (st >> S["cfg_valid"]) & 1 and not (st >> S["gains_pending"]) & 1
    assert await b.flags() == 0, "flags raised by legal accesses"
    dut._log.info("%d configuration registers at their defaults, on APB and on cfg_*", len(INDEX))


@cocotb.test()
async def test_good_writes(dut):
    b = Bench(dut)
    await b.reset()
    for name in NEW:                      # in an order that keeps every pair legal (MAX before MIN)
        err = await b.apb.write(addr(name), NEW[name])
        assert not err, f"legal write of {name} = {NEW[name]} refused"
    await b.settle()
    for name in INDEX:
        data, _ = await b.apb.read(addr(name))
        assert data == NEW[name], f"{name} reads {data} after writing {NEW[name]}"
        assert out(dut, name) == NEW[name], f"cfg_{name.lower()} = {out(dut, name)} after writing {NEW[name]}"
    assert await b.flags() == 0


BAD_WRITES = [
    ("PRE_C", 64), ("MAN_C", 64), ("PRE_INT", 32769), ("PRE_FRAC", 1024), ("HOP_STEP", 0),
    ("HOP_STEP", 32769), ("KI2", REG["KI1"]), ("KI2", REG["KI1"] + 5), ("KI1", REG["KI2"]),
    ("LOCK_WIN", 0), ("LOCK_WIN", 3), ("LOCK_GOOD", 0), ("MON_SLICE", 0), ("MON_SLICE", 33),
    ("SEARCH_SETTLE", 0), ("ST_STEP", 0), ("ST_STEP", 64), ("MON_REF_LOST", 7),
    ("MON_CNT_MIN", REG["MON_CNT_MAX"] + 1), ("MON_CNT_MAX", REG["MON_CNT_MIN"] - 1),
    ("MON_DENS_HI", REG["MON_DENS_LO"] - 1), ("G0_MIN", REG["G0_MAX"] + 1), ("G1_MAX", REG["G1_MIN"] - 1),
    ("KP0", 0x10000 | 4), ("LOCK_RULE", 0), ("SPINE_FORCE", 2), ("SHIFT_WIN_LOG2", 1),
    ("SHIFT_WIN_LOG2", 5), ("SHIFT_WIN1_LOG2", 5),
]
EDGE_WRITES = [("PRE_C", 63), ("PRE_INT", 32768), ("HOP_STEP", 32768), ("LOCK_WIN", 4), ("MON_SLICE", 32),
               ("MON_REF_LOST", 8), ("KI2", REG["KI1"] - 1)]


@cocotb.test()
async def test_out_of_range_refused(dut):
    b = Bench(dut)
    await b.reset()
    for name, value in BAD_WRITES:
        err = await b.apb.write(addr(name), value)
        assert err, f"{name} = {value:#x} taken"
        data, _ = await b.apb.read(addr(name))
        assert data == REG[name], f"{name} changed to {data} by a refused write"
        fl = await b.flags()
        assert (fl >> F["BAD"]) & 1, "FLAGS.BAD not set"
        ea, _ = await b.apb.read(ERRADDR)
        assert ea == (1 << 16) | addr(name), f"ERR_ADDR {ea:#x}"
        assert not await b.apb.write(FLAGS, 1 << F["BAD"])
        assert not (await b.flags() >> F["BAD"]) & 1, "FLAGS.BAD not cleared by writing 1"
    await b.settle()
    for name, _ in BAD_WRITES:
        assert out(dut, name) == REG[name], f"cfg_{name.lower()} moved by a refused write"
    for name, value in EDGE_WRITES:
        err = await b.apb.write(addr(name), value)
        assert not err, f"boundary value {name} = {value} refused"
    await b.settle()
    for name, value in EDGE_WRITES:
        assert out(dut, name) == value
    dut._log.info("%d out-of-range writes refused, %d boundary values taken", len(BAD_WRITES), len(EDGE_WRITES))


@cocotb.test()
async def test_unmapped_and_read_only(dut):
    b = Bench(dut)
    await b.reset()
    for a in (0x024, 0x0FC, 0x17C, 0x19C, 0x1DC, 0x200, 0x300, 0xFFC, 0x101, 0x102, 0x003):
        data, err = await b.apb.read(a)
        assert err and data == 0, f"read of unmapped {a:#x}: {data:#x}, pslverr {err}"
        assert await b.apb.write(a, 1), f"write to unmapped {a:#x} taken"
    for a in (0x000, STATUS, CODES, MONCNT, MONDENS, WDCNT, ERRADDR):
        assert await b.apb.write(a, 0), f"write to read-only {a:#x} taken"
    assert await b.apb.write(CTRL, 4), "undefined CTRL bit taken"
    data, err = await b.apb.read(CTRL)
    assert data == 0 and not err
    data, _ = await b.apb.read(0x000)
    assert data == ID
    await Timer(2, unit="us")
    assert b.st_start == 0 and b.mon_clear == 0, "a refused CTRL write acted"


@cocotb.test()
async def test_gain_write_while_locked(dut):
    """Safe point: while locked the loop keeps its gains; they change on a gear change or the unlock."""
    b = Bench(dut)
    await b.reset()
    dut.gear.value = 2
    dut.lock.value = 1
    await Timer(100, unit="ns")
    assert not await b.apb.write(addr("KI2"), 5)
    assert not await b.apb.write(addr("KP0"), 7)
    assert not await b.apb.write(addr("MON_RUN_MAX"), 50)     # not a gain: at once
    await b.settle()
    assert out(dut, "KI2") == REG["KI2"] and out(dut, "KP0") == REG["KP0"], "gain changed while locked"
    assert out(dut, "MON_RUN_MAX") == 50
    assert val(dut.gains_pending) == 1 and (await b.status() >> S["gains_pending"]) & 1
    for _ in range(200):
        await RisingEdge(dut.clk_fb)
    assert out(dut, "KI2") == REG["KI2"], "gain changed while locked, without a gear change"
    # a gear change (a hop in tracking drops to gear 1) is the safe point
    await RisingEdge(dut.clk_fb)
    dut.gear.value = 1
    await RisingEdge(dut.clk_fb)
    await RisingEdge(dut.clk_fb)
    await Timer(1, unit="ps")
    assert out(dut, "KI2") == 5 and out(dut, "KP0") == 7 and not val(dut.gains_pending)
    dut._log.info("gains taken at the gear change, lock still high")
    # a write while locked, applied at the unlock
    dut.gear.value = 2
    assert not await b.apb.write(addr("KI1"), 30)
    await b.settle()
    assert out(dut, "KI1") == REG["KI1"] and val(dut.gains_pending)
    await RisingEdge(dut.clk_fb)
    dut.lock.value = 0
    await RisingEdge(dut.clk_fb)
    await RisingEdge(dut.clk_fb)
    await Timer(1, unit="ps")
    assert out(dut, "KI1") == 30 and not val(dut.gains_pending)
    dut._log.info("gain taken at the unlock")


async def fb_pulse(dut, name):
    await RisingEdge(dut.clk_fb)
    getattr(dut, name).value = 1
    await RisingEdge(dut.clk_fb)
    getattr(dut, name).value = 0


@cocotb.test()
async def test_flags_and_reports(dut):
    b = Bench(dut)
    await b.reset()
    await Timer(500, unit="ns")
    assert await b.flags() == 0
    for name, bit in (("freq_ev", "FREQ"), ("dens_ev", "DENS"), ("run_ev", "RUN"), ("lost_ev", "REF_LOST")):
        await fb_pulse(dut, name)            # one clk_fb cycle: must not be lost
        await Timer(300, unit="ns")
        fl = await b.flags()
        assert fl == 1 << F[bit], f"{name}: FLAGS {fl:#x}"
        assert not await b.apb.write(FLAGS, 1 << F[bit])
        assert await b.flags() == 0, f"{bit} not cleared"
    # levels: lock falling, no band, self-test fail, watchdog, RPH time-out
    dut.lock.value = 1
    await Timer(300, unit="ns")
    dut.lock.value = 0
    dut.no_band.value = 1
    dut.st_fail.value = 1
    dut.wd_tog.value = 1
    dut.rph_kill.value = 1
    await Timer(300, unit="ns")
    fl = await b.flags()
    want = (1 << F["UNLOCK"]) | (1 << F["NO_BAND"]) | (1 << F["ST_FAIL"]) | (1 << F["WD"]) | (1 << F["RPH_TO"])
    assert fl == want, f"FLAGS {fl:#x}, expected {want:#x}"
    wd, _ = await b.apb.read(WDCNT)
    assert wd == 1
    dut.no_band.value = 0
    dut.st_fail.value = 0
    dut.rph_kill.value = 0
    await Timer(300, unit="ns")
    assert not await b.apb.write(FLAGS, 0x3FF)
    assert await b.flags() == 0
    # reports
    dut.c.value = 45
    dut.hops.value = 7
    dut.longest_run.value = 33
    dut.mon_cnt.value = 258
    dut.st_delta.value = (-6) & 0x1FFF
    dut.mon_dens.value = 130
    dut.mon_run.value = 12
    dut.mon_hops.value = 3
    dut.gear.value = 2
    dut.seq_state.value = 8
    dut.lock.value = 1
    dut.fb_alive.value = 1
    await Timer(300, unit="ns")
    codes, _ = await b.apb.read(CODES)
    cnt, _ = await b.apb.read(MONCNT)
    dens, _ = await b.apb.read(MONDENS)
    st = await b.status()
    assert codes == (33 << 16) | (7 << 8) | 45, f"CODES {codes:#x}"
    assert cnt == (((-6) & 0x1FFF) << 16) | 258, f"MON_CNT {cnt:#x}"
    assert dens == (3 << 24) | (12 << 16) | 130, f"MON_DENS {dens:#x}"
    assert st & 0x7F == 1 | (2 << 1) | (8 << 3), f"STATUS {st:#x}"
    assert (st >> S["fb_alive"]) & 1 and (st >> S["cfg_valid"]) & 1


@cocotb.test()
async def test_actions(dut):
    b = Bench(dut)
    await b.reset()
    assert not await b.apb.write(CTRL, 1)
    await Timer(1, unit="us")
    assert b.st_start == 1 and b.mon_clear == 0, f"st_start pulses {b.st_start}"
    assert not await b.apb.write(CTRL, 2)
    await Timer(1, unit="us")
    assert b.st_start == 1 and b.mon_clear == 1, f"mon_clear pulses {b.mon_clear}"
    assert not await b.apb.write(CTRL, 3)
    await Timer(1, unit="us")
    assert b.st_start == 2 and b.mon_clear == 2


@cocotb.test()
async def test_clk_fb_stopped(dut):
    """APB never waits on clk_fb: with clk_fb stopped writes complete, wait, and arrive later."""
    b = Bench(dut)
    await b.reset()
    b.fb.stop()
    await Timer(100, unit="ns")
    for name in ("PRE_C", "PRE_INT", "MON_RUN_MAX"):
        assert not await b.apb.write(addr(name), NEW[name])
    await Timer(2, unit="us")
    st = await b.status()
    assert (st >> S["cfg_busy"]) & 1, "cfg_busy low with writes waiting for a stopped clk_fb"
    assert out(dut, "PRE_C") == REG["PRE_C"]
    data, _ = await b.apb.read(addr("PRE_C"))
    assert data == NEW["PRE_C"], "APB does not read back the written value"
    b.fb.start()
    await b.settle()
    for name in ("PRE_C", "PRE_INT", "MON_RUN_MAX"):
        assert out(dut, name) == NEW[name], f"{name} not delivered after clk_fb came back"


@cocotb.test()
async def test_en_reset_refresh(dut):
    """en's reset loses the clk_fb copy; the answer table restores it as cfg_valid rises."""
    b = Bench(dut)
    await b.reset()
    names = ("PRELOAD", "PRE_C", "PRE_INT", "KI2", "ST_STEP")
    for name in names:
        assert not await b.apb.write(addr(name), NEW[name])
    await b.settle()
    assert out(dut, "PRE_C") == NEW["PRE_C"]
    checked = []

    async def look():   # while en's reset is held: the copy at its defaults
        checked.append(out(dut, "PRE_C") == REG["PRE_C"] and not val(dut.cfg_valid))

    n = await b.en_reset(during=look)
    assert checked == [True], "the clk_fb copy not at its defaults during en's reset"
    dut._log.info("cfg_valid %d clk_fb cycles after the clk_fb side's release", n)
    assert n <= 8, f"cfg_valid {n} cycles after the release"
    await RisingEdge(dut.clk_fb)        # the gains (safe point) take the table one edge later
    await Timer(1, unit="ps")
    for name in INDEX:
        want = NEW[name] if name in names else REG[name]
        assert out(dut, name) == want, f"{name} = {out(dut, name)} after the answer table, expected {want}"
    # values written while en is low arrive with the answer table
    async def write_while_low():
        assert not await b.apb.write(addr("MAN_C"), NEW["MAN_C"])
        assert not await b.apb.write(addr("KI2"), REG["KI2"])

    n = await b.en_reset(during=write_while_low)
    await RisingEdge(dut.clk_fb)
    await Timer(1, unit="ps")
    assert out(dut, "MAN_C") == NEW["MAN_C"] and out(dut, "KI2") == REG["KI2"], "writes made while en was low lost"
    dut._log.info("with writes while en was low: cfg_valid %d clk_fb cycles after the release", n)
    # a burst of back-to-back writes goes in one table, after its last write
    await b.settle()
    loads = []

    async def count_tables():
        while True:
            await RisingEdge(dut.clk_fb)
            await Timer(1, unit="ps")
            if val(dut.u_table.dst_load):
                loads.append(out(dut, "PRE_C"))

    watcher = start_soon(count_tables())
    d = dut
    await RisingEdge(d.pclk)
    d.psel.value = 1
    d.pwrite.value = 1
    for name, v in (("PRE_C", 11), ("PRE_INT", 2000), ("PRE_FRAC", 5), ("MAN_C", 12)):
        d.penable.value = 0
        d.paddr.value = addr(name)
        d.pwdata.value = v
        await RisingEdge(d.pclk)
        d.penable.value = 1
        await RisingEdge(d.pclk)
    d.psel.value = 0
    d.penable.value = 0
    await b.settle()
    watcher.cancel()
    assert loads == [11], f"tables landed during and after the burst: PRE_C {loads}"
    assert out(dut, "PRE_INT") == 2000 and out(dut, "PRE_FRAC") == 5 and out(dut, "MAN_C") == 12


@cocotb.test()
async def test_presetn_alone(dut):
    """PRESETn alone: the registers return to their defaults, and so does the clk_fb copy."""
    b = Bench(dut)
    await b.reset()
    for name in ("PRE_C", "KI2", "MON_RUN_MAX"):
        assert not await b.apb.write(addr(name), NEW[name])
    await b.settle()
    assert out(dut, "PRE_C") == NEW["PRE_C"]
    await RisingEdge(dut.pclk)
    dut.rst_p_n.value = 0
    await Timer(30, unit="ns")
    await RisingEdge(dut.pclk)
    dut.rst_p_n.value = 1
    await b.settle()
    for name in ("PRE_C", "KI2", "MON_RUN_MAX"):
        data, _ = await b.apb.read(addr(name))
        assert data == REG[name] and out(dut, name) == REG[name], f"{name} not back at its default"
    assert val(dut.cfg_valid), "cfg_valid fell on PRESETn alone"
