"""Python models of the logic's surroundings, shared by the cocotb tests.

DcoClock     clk_fb from a DCO whose frequency follows a function (of the coarse
             code, or of anything the test sets); edges keep their ideal (float)
             times, so frequencies finer than the 1 ps time step add up right.
Ref4Sync     the reference's ref/4 read into clk_fb as rtl/refdiv4_sync does
             (falling-edge flop, sync2, edge flop, pulse flop): drives a
             ref4_rise input; the
             reference can be stopped (lost) and restarted.
Apb          an APB3 master (psel, penable, pwrite, paddr, pwdata; prdata,
             pready, pslverr).
INDEX, addr()  the configuration registers' APB addresses (0x100 + 4 k).
write_regs() writes {NAME: value} through Apb, in an order its pair rules take.
ClkgenEnv    clkgen closed around the loop: the reference (may stop and
             restart), the DCO (model/loop.py's Dco at the lock band, plus a
             frequency offset the test sets), the divider chain (clk_fb stands
             still while RPH holds it, or while the test kills the DCO) and the
             detector (UPD from the edge times, 150 ps after clk_fb's edge).
defaults()   register defaults from model/registers.toml (the one source).
"""
import sys
from pathlib import Path

import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop as loop_model  # noqa: E402
import registers  # noqa: E402

F_REF_HZ = 125e6          # reference
T_REF_PS = 8000.0         # reference period
N_DIV = 32                # DCO to clk_fb


def defaults():
    """{NAME: value} of every register (model/registers.toml)."""
    return registers.defaults()


def val(sig):
    """Unsigned value of a signal."""
    v = sig.value
    return v.to_unsigned() if hasattr(v, "to_unsigned") else int(v)


def sval(sig):
    """Signed value of a signal."""
    v = sig.value
    return v.to_signed() if hasattr(v, "to_signed") else int(v)


def now_ps():
    return float(get_sim_time(unit="ps"))


class DcoClock:
    """Drives `sig` as clk_fb = f_dco / 32, f_dco = freq_hz() read once a cycle.

    stop() holds the clock low from its next falling edge; start() resumes it.
    `rise_ps` is the ideal time of the last rising edge; `on_rise(t_ps)` is
    called at each rising edge, before the edge is driven (the detector model).
    """

    def __init__(self, sig, freq_hz, on_rise=None):
        self.sig = sig
        self.freq_hz = freq_hz
        self.on_rise = on_rise
        self.running = True
        self.resume = Event()
        self.rise_ps = 0.0
        self.period_ps = 0.0
        self.edges = 0

    def stop(self):
        self.running = False
        self.resume.clear()

    def start(self):
        self.running = True
        self.resume.set()

    async def _until(self, t_ps):
        dt = round(t_ps) - round(now_ps())
        await Timer(max(dt, 1), unit="ps")

    async def run(self):
        self.sig.value = 0
        t = now_ps()
        while True:
            if not self.running:
                await self.resume.wait()
                t = now_ps()
            try:
                f_hz = self.freq_hz()
            except ValueError:      # a code still X before the reset: the DCO at its start frequency
                f_hz = N_DIV * F_REF_HZ
            self.period_ps = N_DIV * 1e12 / f_hz
            if self.on_rise:
                self.on_rise(t)
            self.rise_ps = t
            self.sig.value = 1
            self.edges += 1
            t += self.period_ps / 2
            await self._until(t)
            self.sig.value = 0
            t += self.period_ps / 2
            await self._until(t)


class Ref4Sync:
    """ref/4 of a reference with period t_ref_ps and phase phase_ps, taken at each
    falling edge of clk and then through the rising-edge flops, as refdiv4_sync
    does; drives `rise_sig`.

    The reference stops at stop() (ref/4 keeps its level) and restarts at
    start() with the same phase grid.
    """

    def __init__(self, clk, rise_sig, t_ref_ps=T_REF_PS, phase_ps=3000.0):
        self.clk = clk
        self.rise_sig = rise_sig
        self.t_ref_ps = t_ref_ps
        self.phase_ps = phase_ps
        self.frozen = None      # ref/4 level while stopped
        self.rises = 0

    def level(self, t_ps):
        if self.frozen is not None:
            return self.frozen
        return int(((t_ps - self.phase_ps) // (2 * self.t_ref_ps)) % 2)

    def stop(self):
        self.frozen = self.level(now_ps())

    def start(self):
        self.frozen = None

    async def _falling(self):
        while True:
            await FallingEdge(self.clk)
            self.neg = self.level(now_ps())

    async def run(self):
        meta = q = d = 0
        self.neg = 0
        self.rise_sig.value = 0
        cocotb.start_soon(self._falling())
        while True:
            await RisingEdge(self.clk)
            rise = q & (1 - d)
            d, q, meta = q, meta, self.neg
            self.rise_sig.value = rise
            self.rises += rise


class Apb:
    """APB3 master on pclk. read() and write() return (data, pslverr)."""

    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def _access(self, addr, write, data):
        d = self.dut
        await RisingEdge(d.pclk)
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = int(write)
        d.paddr.value = addr
        d.pwdata.value = data
        await RisingEdge(d.pclk)
        d.penable.value = 1
        while True:
            await Timer(1, unit="ps")
            if val(d.pready):
                break
            await RisingEdge(d.pclk)
        rdata, err = val(d.prdata), val(d.pslverr)
        await RisingEdge(d.pclk)
        d.psel.value = 0
        d.penable.value = 0
        return rdata, err

    async def write(self, addr, data):
        _, err = await self._access(addr, True, data)
        return err

    async def read(self, addr):
        return await self._access(addr, False, 0)


def start_soon(coro):
    return cocotb.start_soon(coro)


# ---- registers ----

# the register map (docs/blocks/logic.md, "Register map"): index k at 0x100 + 4 k
INDEX = dict(
    KP0=0, KI0=1, G0_STEPS=2, KI1=3, KI2=4, SHIFT_WIN_LOG2=5, SHIFT_RUN=6, G0_MIN=7,
    G0_MAX=8, G1_MIN=9, G1_MAX=10, CENTRE_MARGIN=11, SETTLE_CYCLES=12, LOCK_WIN=13,
    LOCK_GOOD=14, RUN_LOCK=15, RUN_MAX=16, HOP_STEP=17, RPH_HOLD=18, SPINE_FORCE=19,
    SHIFT_WIN1_LOG2=20, RUN_RIDE=21,
    PRELOAD=32, PRE_C=33, PRE_INT=34, PRE_FRAC=35, MAN_BAND=36, MAN_C=37, LOCK_RULE=38,
    SEARCH_SETTLE=40, SEARCH_MARGIN=41, PRE_CORR_DN=42, PRE_CORR_UP=43,
    MON_SLICE=44, MON_CNT_MIN=45, MON_CNT_MAX=46, MON_DENS_LO=47, MON_DENS_HI=48,
    MON_RUN_MAX=49, MON_REF_LOST=50,
    ST_STEP=52, ST_MIN_COUNTS=53, ST_SETTLE=54,
)
CTRL, FLAGS, STATUS, CODES, MONCNT, MONDENS, WDCNT, ERRADDR = 0x004, 0x008, 0x00C, 0x010, 0x014, 0x018, 0x01C, 0x020
FLAG = dict(FREQ=0, DENS=1, RUN=2, REF_LOST=3, WD=4, NO_BAND=5, ST_FAIL=6, BAD=7, UNLOCK=8, RPH_TO=9)
STAT = dict(lock=0, gear=1, seq_state=3, no_band=7, search_done=8, ref_lost=9, freq_ok=10, st_busy=11,
            st_pass=12, st_fail=13, clk_valid=14, gains_pending=15, cfg_valid=16, cfg_busy=17,
            fb_alive=18, rph_kill=19)


def addr(name):
    return 0x100 + 4 * INDEX[name]


async def write_regs(apb, values):
    """Writes {NAME: value}; a write its partner refuses (KI2 < KI1, MIN <= MAX) is
    tried again after the others. Fails when a value is refused for good."""
    todo = dict(values)
    while todo:
        refused = {}
        for name, value in todo.items():
            if await apb.write(addr(name), value):
                refused[name] = value
        if len(refused) == len(todo):
            raise AssertionError(f"register writes refused: {refused}")
        todo = refused


# ---- clkgen in a closed loop ----

T_RESOLVE_PS = 150.0      # detector decision after clk_fb's edge (bbpd bench: 92 to 227 ps)
RESIDUE_PS = 300.0        # clk_fb's first edge after a re-phase: a reference period and this after RPH falls


def env_dco(preload_err_hz=-2e6, code0=40):
    """A DCO at the lock band: code `code0` with 16.0 fine units is 4.0 GHz + preload_err_hz."""
    return loop_model.Dco(f0_hz=4.0e9 - 16 * 1.1e6 + preload_err_hz, code0=code0, kfine_hz=1.1e6,
                          kp_acq_hz=416e3, kp_trk_hz=104e3, coarse_step_hz=13.2e6)


class ClkgenEnv:
    """Drives clkgen's clk_ref, clk_fb, upd and pclk as the loop around it would.

    ref_stop() / ref_start(): the reference stops low (on its grid) and comes back on it.
    f_offset_hz: added to the DCO's frequency (a frequency step).
    residue_ps: clk_fb's first edge after a re-phase comes a reference period and this
    after RPH falls (the re-phase residue; RESIDUE_PS unless given).
    kill() / revive(): the DCO or divider fails and clk_fb stands still (R5).
    edges: clk_fb rising edges so far; on_edge(fn): fn(env) after each edge's codes are read.
    """

    def __init__(self, dut, dco=None, t_ref_ps=T_REF_PS, ref_phase_ps=3000.0, pclk_ps=10000,
                 residue_ps=RESIDUE_PS):
        self.dut = dut
        self.dco = dco or env_dco()
        self.t_ref = float(t_ref_ps)
        self.ref_phase = float(ref_phase_ps)
        self.pclk_ps = pclk_ps
        self.residue_ps = float(residue_ps)
        self.ref_running = True
        self.ref_resume = Event()
        self.last_rise = None
        self.ref_rises = 0
        self.f_offset_hz = 0.0
        self.dead = False
        self.alive = Event()
        self.edges = 0
        self.f_hz = 0.0
        self.callbacks = []

    # -- the reference
    def ref_stop(self):
        self.ref_running = False
        self.ref_resume.clear()

    def ref_start(self):
        self.ref_running = True
        self.ref_resume.set()

    async def _until(self, t_ps):
        dt = round(t_ps) - round(now_ps())
        await Timer(max(dt, 1), unit="ps")

    async def _ref(self):
        d = self.dut
        d.clk_ref.value = 0
        k = math.ceil((now_ps() - self.ref_phase) / self.t_ref)
        while True:
            t = self.ref_phase + k * self.t_ref
            await self._until(t)
            if not self.ref_running:
                await self.ref_resume.wait()
                k = math.ceil((now_ps() - self.ref_phase) / self.t_ref) + 1
                continue
            d.clk_ref.value = 1
            self.last_rise = t
            self.ref_rises += 1
            await self._until(t + self.t_ref / 2)
            d.clk_ref.value = 0
            k += 1

    # -- the DCO, the divider chain and the detector
    def kill(self):
        self.dead = True
        self.alive.clear()

    def revive(self):
        self.dead = False
        self.alive.set()

    def on_edge(self, fn):
        self.callbacks.append(fn)

    def _held(self):
        v = self.dut.rph.value
        return (not v.is_resolvable) or val(self.dut.rph) == 1

    def decide(self, t):
        """bbpd: UP (+1) when the reference's last edge came in the half period before
        clk_fb's; with the reference stopped (low) the sampler reads DOWN."""
        if not self.ref_running or self.last_rise is None or t - self.last_rise >= self.t_ref:
            return -1
        return 1 if (t - self.last_rise) < self.t_ref / 2 else -1

    def frequency(self, d):
        dut, dco = self.dut, self.dco
        c = val(dut.c)
        units = bin(val(dut.f)).count("1")
        acq, trk = val(dut.acq), val(dut.trk)
        if acq and trk:
            prop = dco.acq_mid_hz + 0.5 * dco.kp_acq_hz * d
        elif trk:
            prop = dco.trk_mid_hz + 0.5 * dco.kp_trk_hz * d
        else:
            prop = 0.0
        return dco.f0_hz + dco.coarse_offset_hz(c) + dco.kfine_hz * units + prop + self.f_offset_hz

    async def _fb(self):
        d = self.dut
        d.clk_fb.value = 0
        d.upd.value = 0
        t = now_ps()
        while True:
            if self._held():                       # the chain held by RPH: restarts after its release
                if d.rph.value.is_resolvable:
                    await FallingEdge(d.rph)
                else:
                    await Timer(1, unit="ns")
                    continue
                t = now_ps() + self.t_ref + self.residue_ps
            if self.dead:
                await self.alive.wait()
                t = max(t, now_ps() + 1000.0)
            await self._until(t)
            if self._held() or self.dead:
                continue
            dec = self.decide(t)
            d.clk_fb.value = 1
            self.edges += 1
            await Timer(1, unit="ps")              # the codes of this cycle: set on this edge
            self.f_hz = self.frequency(dec)
            period = N_DIV * 1e12 / self.f_hz
            for fn in self.callbacks:
                fn(self)
            await self._until(t + T_RESOLVE_PS)
            d.upd.value = 1 if dec > 0 else 0
            await self._until(t + period / 2)
            d.clk_fb.value = 0
            t += period

    async def start(self, apb=None, regs=None):
        """Clocks, PRESETn, the register writes while en is low, then en."""
        d = self.dut
        d.rst_n.value = 0
        d.rst_p_n.value = 0
        self.apb = apb or Apb(d)
        cocotb.start_soon(Clock(d.pclk, self.pclk_ps, unit="ps").start())
        cocotb.start_soon(self._ref())
        cocotb.start_soon(self._fb())
        for _ in range(3):
            await RisingEdge(d.pclk)
        d.rst_p_n.value = 1
        if regs:
            await write_regs(self.apb, regs)
        await RisingEdge(d.pclk)
        await Timer(2, unit="ns")
        d.rst_n.value = 1

    async def fb_cycles(self, n):
        """n clk_fb rising edges, each at most 40 ns apart (time passes while clk_fb
        stands still), then 1 ns more: the registers of that edge are settled."""
        for _ in range(n):
            await First(RisingEdge(self.dut.clk_fb), Timer(40, unit="ns"))
        await Timer(1, unit="ns")

    async def until(self, cond, limit_us, what):
        """Waits, a clk_fb cycle at a time, until cond() holds; returns the microseconds it took."""
        t0 = now_ps()
        while not cond():
            if now_ps() - t0 > limit_us * 1e6:
                raise AssertionError(f"{what} not within {limit_us} us")
            await self.fb_cycles(1)
        return (now_ps() - t0) * 1e-6

    async def read(self, address):
        data, err = await self.apb.read(address)
        assert not err, f"APB read of {address:#x} refused"
        return data
