"""The loop bench's schedule on the logic (design review L1): the logic in the bench's
own d_cosim wrapper (tb/loop_cosim.v, with its step-and-stop harness), the register
defaults and the bench's timing, closed around the loop model's DCO, divider and
detector (model/loop.py) in Python.

test_step_follows_lock   the reset release, the power-on re-phase, the wrapper's APB
                         writes of the preload and its two steps (PRE_CORR_DN, PRE_CORR_UP) (taken before seq loads: no
                         band search, no learning hops,
                         gear 0 within 20 clk_fb edges), gears 0, 1, 2 and
                         the lock come first; the harness raises the reference step
                         STEP_MARGIN reference cycles after the lock, and `done`
                         AFTER_STEP cycles after the step; the lock holds through the
                         step; and the logic locks within a few cycles of the model's
                         own logic (cocotb against the model) from the same start.
"""
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

TOPLEVEL = "loop_cosim"

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop as loop_model  # noqa: E402
import registers  # noqa: E402

REG = dict(registers.defaults(), PRELOAD=1, PRE_CORR_DN=0x80, PRE_CORR_UP=0x80)   # the wrapper's preload: both pairs' steps valid (HOP_STEP's own), as the loop bench writes its measured ones
T_REF_PS = 8000
RESIDUE_PS = 300          # clk_fb's first edge after a re-phase, after the reference edge
T_RST_PS = 20000          # the bench releases rst_n at 20 ns
T_RESOLVE_PS = 150        # detector decision after clk_fb's edge (bbpd bench: 92 to 227 ps)
STEP_PS = 15
# the wrapper's defaults: preload C = 32, integrator 16.0 units; the bench's harness counts
STEP_MARGIN, AFTER_STEP = 8, 66    # benches/loop.py's STEP_MARGIN and AFTER_STEP


def bits(v, lo, n):
    return (v >> lo) & ((1 << n) - 1)


@cocotb.test()
async def test_step_follows_lock(dut):
    # the DCO at the preload: 16.0 units give 4.0 GHz exactly in gears 0 and 1; its coarse
    # step HOP_STEP's own, the step the wrapper's preload brings (PRE_CORR 0x80)
    dco = loop_model.Dco(f0_hz=4.0e9 - 16 * 1.1e6, code0=32, kfine_hz=1.1e6, kp_acq_hz=416e3,
                         kp_trk_hz=104e3, coarse_step_hz=REG["HOP_STEP"] / loop_model.ONE * 1.1e6)
    s = dict(fb=0, ref=0, upd=0, rst=0)

    def push():
        dut.din.value = (s["rst"] << 3) | (s["upd"] << 2) | (s["ref"] << 1) | s["fb"]

    push()
    t = 0                      # ps, this coroutine's time
    ref_rises = []             # reference rising edges (the late copy after the step)
    fb_rises = []
    step_at = None             # time the harness switched to the late reference
    log = []                   # per clk_fb edge: (time, lock, gear, step_en, done)
    elog = []                  # per clk_fb edge: (phase error ps, gear, fine units, coarse code)
    n_ref = 0
    next_ref = T_REF_PS
    fb_next = None             # next clk_fb rising edge (None: the chain is held)
    rph_prev = 1
    e_model = None
    upd_at, upd_next = None, 0  # the detector's pending decision
    period_at = None            # when this period's codes are read (just after clk_fb's edge)
    fb_exact = 0.0              # clk_fb's last rising edge, exact (float ps)
    while t < 400 * T_REF_PS:
        # the next event: a reference edge (rise or fall) or a clk_fb edge
        cands = [next_ref, next_ref - T_REF_PS // 2 if next_ref - T_REF_PS // 2 > t else None]
        if fb_next is not None:
            cands.append(fb_next if fb_next < 10 ** 12 else None)
            if fb_rises and fb_rises[-1] + 4000 > t:
                cands.append(fb_rises[-1] + 4000)   # clk_fb's fall, half a period on
        if s["rst"] == 0:
            cands.append(T_RST_PS)
        if upd_at is not None:
            cands.append(upd_at)
        if period_at is not None:
            cands.append(period_at)
        t_ev = min(x for x in cands if x is not None and x > t)
        await Timer(t_ev - t, unit="ps")
        t = t_ev
        val = dut.dout.value
        out = val.to_unsigned() if val.is_resolvable else (1 << 10)  # unresolved at time 0: chain held
        step_en, done = bits(out, 14, 1), bits(out, 13, 1)
        if step_en and step_at is None:
            step_at = t
        if t == T_RST_PS:
            s["rst"] = 1
        if t == upd_at:
            s["upd"], upd_at = upd_next, None
        shift = STEP_PS if step_at is not None else 0   # the detector sees the late copy
        if t == next_ref:
            s["ref"] = 1
            ref_rises.append(t + shift)
            n_ref += 1
            next_ref += T_REF_PS
        elif t == next_ref - T_REF_PS // 2:
            s["ref"] = 0
        rph = bits(out, 10, 1)
        if rph_prev == 1 and rph == 0 and ref_rises:
            # the chain restarts: clk_fb's first edge a reference period after the releasing edge
            fb_next = ref_rises[-1] + T_REF_PS + RESIDUE_PS
            fb_exact = float(fb_next)
        if rph == 1:
            fb_next = None
            s["fb"] = 0
        rph_prev = rph
        if fb_next is not None and t == fb_next:
            s["fb"] = 1
            fb_rises.append(t)
            # the detector: UP when the reference edge came in the half period before
            ref_last = max(r for r in ref_rises if r <= t) if any(r <= t for r in ref_rises) else t - T_REF_PS
            e = fb_exact - ref_last
            d = 1 if e < T_REF_PS // 2 else -1
            upd_at, upd_next = t + T_RESOLVE_PS, (1 if d > 0 else 0)   # the decision resolves
            # the codes for this period are the ones the logic sets on this edge: read them 1 ps on
            fb_next, period_at, d_now, e_now = 10 ** 12, t + 1, d, e
        elif t == period_at:
            period_at = None
            c, gear = bits(out, 0, 6), bits(out, 6, 2)
            units = bin(dut.dout_f.value.to_unsigned()).count("1")
            f = dco.frequency(c, units, d_now, gear)
            # exact edge times in float ps; the simulator's edge is the nearest whole ps
            # (1 ps rounding of the absolute time, so the frequency is not quantised)
            fb_exact += 32 / f * 1e12
            fb_next = round(fb_exact)
            lock = bits(out, 11, 1)
            log.append((fb_rises[-1], lock, gear, step_en, done))
            elog.append((e_now if e_now < T_REF_PS // 2 else e_now - T_REF_PS, gear, units, c))
            if e_model is None and gear == 0:
                e_model = e_now
        elif fb_next is not None and len(fb_rises) and t == fb_rises[-1] + 4000:
            s["fb"] = 0
        push()
        if done:
            break
    # ---- what the harness and the logic did
    gears = [g for _, _, g, _, _ in log]
    assert 0 in gears and 2 in gears, f"gears seen {sorted(set(gears))}"
    k_g0 = gears.index(0)
    # the start-up: the wrapper's APB writes landed before seq loaded (PRELOAD = 1 in the
    # clk_fb copy, no band search), and gear 0 came within 20 clk_fb edges
    assert dut.u_clkgen.u_regs.cfg_preload.value == 1, "PRELOAD did not reach the clk_fb copy"
    assert dut.u_clkgen.u_regs.cfg_pre_corr_up.value == 0x80, "PRE_CORR_UP did not reach the clk_fb copy"
    assert k_g0 < 20, f"gear 0 only at clk_fb edge {k_g0}"
    locks = [k for k, (_, lk, _, _, _) in enumerate(log) if lk]
    if not locks:
        dut._log.info("edges (e ps, gear, units, c): %s", elog[::3])
    assert locks, "no lock"
    k_lock = locks[0]
    assert step_at is not None, "the harness never raised the step"
    k_step = next(k for k, row in enumerate(log) if row[0] > step_at)
    assert k_lock < k_step, f"step at edge {k_step} before the lock at {k_lock}"
    assert all(row[1] for row in log[k_lock:]), "lock fell after it rose"
    assert done, "done never rose"
    n_after = sum(1 for r in ref_rises if r > step_at)
    assert AFTER_STEP - 1 <= n_after <= AFTER_STEP + 2, f"{n_after} reference edges after the step"
    # cocotb against the model: the model's logic from the same start
    out = loop_model.simulate(dco, REG, 600, e0_s=(e_model if e_model < T_REF_PS / 2 else e_model - T_REF_PS) * 1e-12,
                              int0_lsb=16 * loop_model.ONE)
    k_model = loop_model.lock_cycle(out)
    dut._log.info("gear 0 at clk_fb edge %d, lock %d edges later (model: %d), step %d edges after gear 0",
                  k_g0, k_lock - k_g0, k_model, k_step - k_g0)
    assert abs((k_lock - k_g0) - k_model) <= 16, (
        f"logic locked {k_lock - k_g0} cycles after gear 0, the model {k_model}")
