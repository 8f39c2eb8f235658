"""The gear schedule on the model over a grid of starts (design review L2, L3), and the
learned hop step on a temperature ramp (R3).

    python3 model/design.py [--corner typ|slow|fast|all] [--jitter-ps 1.5]

Runs model/loop.py with the register defaults (model/registers.toml) from every start of
the grid: frequency error -32 to +32 MHz (beyond the fine bank's +-16 units the model
hops the coarse code as the logic does), re-phase residue -1 to +1 ns, with each
corner's measured steps (CORNER_STEPS) and, for the hops, a coarse step 30 % off the
design value either way (R3). For each start: the cycle from gear 0's first edge from
which the lock flag holds, cycle slips, hops, and after the lock the peak-to-peak phase
error and the longest run of equal decisions. Prints a line a start set and the worst
of each; exits non-zero when a start does not lock within LOCK_CYCLES_MAX, slips, or
breaks the limits below. tests/test_model_grid.py runs the same grid. The lock includes
the learning hops before it (issue 13 item 6: the lock code's neighbouring pairs).

Also: phase hits in tracking (T7, `phase_hit`, tests/test_model_ride.py), the learning
hops from the grid's centre start (`learning`) and the far ramp across a second pair
after the lock (T2, `far_ramp`; both tests/test_model_learn.py).

The ramp (R3, second review case 2; tests/test_model_hop.py): the loop locks at C = 32
with the integrator at 20 units; the DCO then drifts slower until the fine range
overflows and C hops to 33, faster until it hops back to 32, and slower again until it
hops to 33 once more: three hops across the pair (32, 33), each in tracking. The DCO's
coarse step is HOP_STEP -30 %, 0 and +30 % and the corner's own measured step. For each:
the hops with the step each used against the DCO's, the lock held from the first lock,
slips, the longest run after the lock (against RUN_MAX and MON_RUN_MAX) and the largest
phase error after the lock.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import registers  # noqa: E402

# Each corner's DCO at its lock code, from bench loop's probe of the extracted DCO (the
# lock code's fine unit, both proportional steps and the coarse steps of the four pairs
# around it; probe.json of `signoff` in the clean-clone CI run of 7b2e01f, 2026-12-23,
# build/signoff/shrewdclock/spec/loop/C): lock code 37 / 48 / 24 at typ / slow / fast.
# `pair_steps_hz` {k: f(c + k + 1) - f(c + k)} around the lock code c, so k = -1 is the pair
# below it and k = 0 the pair above (typ 9.40 / 9.71 units, slow 10.33 / 11.11, fast
# 7.07 / 7.45); `coarse_step_hz` is their median, bench loop's step for the other pairs
# (benches/loop.py fitted_dco). The model's starts put the lock code at C = 32.
CORNER_STEPS = {
    "typ": dict(kfine_hz=0.98609e6, kp_acq_hz=399.24e3, kp_trk_hz=103.54e3, coarse_step_hz=9.422e6,
                pair_steps_hz={-2: 8.838e6, -1: 9.269e6, 0: 9.574e6, 1: 9.634e6}),
    "slow": dict(kfine_hz=0.97263e6, kp_acq_hz=423.52e3, kp_trk_hz=105.21e3, coarse_step_hz=10.860e6,
                 pair_steps_hz={-2: 10.952e6, -1: 10.045e6, 0: 10.808e6, 1: 10.912e6}),
    "fast": dict(kfine_hz=1.04864e6, kp_acq_hz=385.85e3, kp_trk_hz=101.40e3, coarse_step_hz=7.833e6,
                 pair_steps_hz={-2: 7.986e6, -1: 7.412e6, 0: 7.811e6, 1: 7.855e6}),
}


def pair_steps(corner, code0=32, scale=1.0):
    """Dco.coarse_steps_hz of a corner's measured pairs with its lock code at code0."""
    return {code0 + k: v * scale for k, v in CORNER_STEPS[corner]["pair_steps_hz"].items()}


FREQ_ERRORS_HZ = np.arange(-32e6, 32.1e6, 4e6)
RESIDUES_S = np.array([-1000, -500, 0, 500, 1000]) * 1e-12
STEP_ERRORS = (0.0,)                 # the corner's measured coarse steps (pair_steps) and their median
R3_STEP_ERRORS = (-0.3, 0.3)         # R3: the coarse step 30 % off either way at the starts, reported
                                     # (gear 0's hops in acquisition learn nothing; tests/test_model_hop.py
                                     # lists the starts that break as expected misses)
RAMP_STEPS = (("HOP_STEP -30 %", -0.3), ("HOP_STEP", 0.0), ("HOP_STEP +30 %", 0.3),
              ("corner's step", None))   # the DCO's coarse step in the ramp (None: CORNER_STEPS)
RAMP_HZ = 1e3                        # the ramp's drift, Hz a reference cycle (fast for a temperature,
                                     # slow for the tracking loop: KI2 moves 6.4 kHz a cycle)
RAMP_I0 = 20.0                       # integrator at the lock before the ramp, fine units
LEARNED_MAX_UNITS = 0.25             # a learned step's error: below gear 1's 400 kHz proportional step
PHASE_MAX_S = 1e-9                   # the phase error after lock stays below this: the monitor's
                                     # count (256 +-1 clk_fb edges a window) sees no step
LOCK_CYCLES_MAX = 1100               # every start locks within this many cycles of gear 0 (8.8 us): acquisition
                                     # (600 before the learning hops) and the learning hops (up to 500)
DJ_PP_MAX_S = 5.0e-12                # noise-free peak-to-peak after lock: the 6 ps row, with margin
N_CYCLES = 1600


def start(corner, df_hz, e0_s, step_error=0.0, regs=None, jitter_s=0.0, seed=1):
    """One start: the DCO df_hz off 4.0 GHz at the integrator's mid (16 units), re-phase
    residue e0_s; returns the run's figures."""
    regs = regs or registers.defaults()
    st = CORNER_STEPS[corner]
    dco = loop.Dco(f0_hz=4.0e9 - 16 * st["kfine_hz"] + df_hz, code0=32, kfine_hz=st["kfine_hz"],
                   kp_acq_hz=st["kp_acq_hz"], kp_trk_hz=st["kp_trk_hz"],
                   coarse_step_hz=st["coarse_step_hz"] * (1 + step_error),
                   coarse_steps_hz=pair_steps(corner, 32, 1 + step_error))
    out = loop.simulate(dco, regs, N_CYCLES, e0_s=e0_s, int0_lsb=16 * loop.ONE, jitter_s=jitter_s, seed=seed)
    k = loop.lock_cycle(out)
    after = slice(k, None) if k >= 0 else slice(len(out["e_s"]), None)
    e = out["e_s"][after]
    return dict(lock=k, slips=out["slips"], hops=out["hops"],
                pp_s=float(e.max() - e.min()) if len(e) else np.nan,
                run=loop.longest_run(out["d"][after]) if len(e) else 0)


def grid(corner, jitter_s=0.0, regs=None, step_errors=STEP_ERRORS):
    """Every start of the grid at one corner: a list of (df, e0, step error, figures)."""
    rows = []
    for err in step_errors:
        for df in FREQ_ERRORS_HZ:
            for e0 in RESIDUES_S:
                rows.append((df, e0, err, start(corner, df, e0, err, regs, jitter_s)))
    return rows


def faults(rows, jitter_s=0.0, regs=None):
    """What breaks the design's limits in a grid's rows."""
    regs = regs or registers.defaults()
    bad = []
    for df, e0, err, r in rows:
        where = f"df {df / 1e6:+.0f} MHz, residue {e0 * 1e12:+.0f} ps, step error {err:+.0%}"
        if r["lock"] < 0 or r["lock"] > LOCK_CYCLES_MAX:
            bad.append(f"{where}: no lock within {LOCK_CYCLES_MAX} cycles ({r['lock']})")
        if r["slips"]:
            bad.append(f"{where}: {r['slips']} cycle slips")
        if jitter_s == 0.0 and r["pp_s"] > DJ_PP_MAX_S:
            bad.append(f"{where}: {r['pp_s'] * 1e12:.2f} ps peak-to-peak after lock")
        if r["run"] >= regs["RUN_MAX"] // 2:
            bad.append(f"{where}: run of {r['run']} after lock (RUN_MAX {regs['RUN_MAX']})")
    return bad


def ramp(corner, step_error=None, regs=None, rate_hz=RAMP_HZ, jitter_s=0.0, seed=1):
    """The temperature ramp across the fine range's ends at one corner; the DCO's coarse
    step is HOP_STEP (1 + step_error) in the corner's fine units, or the corner's
    measured step when step_error is None. Returns the run's figures."""
    regs = regs or registers.defaults()
    st = CORNER_STEPS[corner]
    kf = st["kfine_hz"]
    step_hz = st["coarse_step_hz"] if step_error is None else regs["HOP_STEP"] / loop.ONE * kf * (1 + step_error)
    s_units = step_hz / kf
    dco = loop.Dco(f0_hz=4.0e9 - RAMP_I0 * kf, code0=32, kfine_hz=kf, kp_acq_hz=st["kp_acq_hz"],
                   kp_trk_hz=st["kp_trk_hz"], coarse_step_hz=step_hz)
    # the integrator's need at C = 32, fine units: 20 while it locks, 34 (hop up), then
    # 2 units below 0 at C = 33 (hop down), then 34 at C = 32 again (hop up)
    need = [RAMP_I0, 34.0, s_units - 2.0, 34.0]
    prof = [np.full(1500, need[0])]
    for a, b in zip(need[:-1], need[1:]):
        prof += [np.linspace(a, b, int(abs(b - a) * kf / rate_hz)), np.full(500, b)]
    need_units = np.concatenate(prof)
    drift_hz = -(need_units - RAMP_I0) * kf          # the DCO slower: the integrator must rise
    out = loop.simulate(dco, regs, len(need_units), e0_s=0.0, int0_lsb=int(RAMP_I0 * loop.ONE),
                        drift_hz=drift_hz, jitter_s=jitter_s, seed=seed)
    lock = out["lock"] > 0
    k = int(np.argmax(lock)) if lock.any() else -1
    after = slice(k, None) if k >= 0 else slice(len(lock), None)
    # per hop after the lock: cycle, pair, direction, step used (LSB), its error (units), and the
    # largest phase error in the 400 cycles after it (its settling)
    hops = [(c, p, dr, used, (used / loop.ONE - s_units), float(np.abs(out["e_s"][c:c + 400]).max()))
            for c, p, dr, used, g in out["hop_log"] if k >= 0 and c >= k]
    return dict(lock=k, unlocked=int((~lock[after]).sum()) if k >= 0 else -1, slips=out["slips"],
                run=loop.longest_run(out["d"][after]) if k >= 0 else 0,
                phase_max_s=float(np.abs(out["e_s"][after]).max()) if k >= 0 else np.nan,
                hops=hops, hops_counted=out["hops"] - sum(1 for h in out["hop_log"] if k < 0 or h[0] < k),
                step_units=s_units, learned=out["logic"].learned)


FAR_RATE_HZ = 2e3                    # the far ramp's drift, Hz a reference cycle
FAR_DELTA_HZ = (-0.9e6, 0.0, 0.9e6)  # the far pair's step against the corner's (code-to-code spread)


def far_ramp(corner, delta_hz=0.0, regs=None, rate_hz=FAR_RATE_HZ, jitter_s=0.0, seed=1):
    """T2's drift across a second pair: locked at C = 32 with the integrator at 16 units
    (the learning hops learn (31, 32) and (32, 33) before the lock), the DCO then drifts
    slower until C hops up across (32, 33) (learned) and on until it hops up across
    (33, 34), not learned, whose step is the corner's plus delta_hz. Returns the run's
    figures: the hops after the lock (cycle, pair, direction, step used, its error in
    units, the largest phase error in the 400 cycles after), lock held, slips, the
    longest run after the lock and the table at the end."""
    regs = regs or registers.defaults()
    st = CORNER_STEPS[corner]
    kf, step_hz = st["kfine_hz"], st["coarse_step_hz"]
    steps = {33: step_hz + delta_hz}
    dco = loop.Dco(f0_hz=4.0e9 - 16.0 * kf, code0=32, kfine_hz=kf, kp_acq_hz=st["kp_acq_hz"],
                   kp_trk_hz=st["kp_trk_hz"], coarse_step_hz=step_hz, coarse_steps_hz=steps)
    # the integrator's need in C = 32's frame: 16 while it locks and learns, then up to
    # 2 units above the top at C = 33 (32 + S(32) + 2), then held
    top = 32.0 + step_hz / kf + 2.0
    n_flat = 1500
    ramp_n = int((top - 16.0) * kf / rate_hz)
    need = np.concatenate([np.full(n_flat, 16.0), np.linspace(16.0, top, ramp_n), np.full(600, top)])
    out = loop.simulate(dco, regs, len(need), e0_s=0.3e-9, int0_lsb=16 * loop.ONE,
                        drift_hz=-(need - 16.0) * kf, jitter_s=jitter_s, seed=seed)
    lock = out["lock"] > 0
    k = int(np.argmax(lock)) if lock.any() else -1
    after = slice(k, None) if k >= 0 else slice(len(lock), None)
    true_units = {32: step_hz / kf, 33: (step_hz + delta_hz) / kf, 31: step_hz / kf}
    hops = [(c, p, dr, used, used / loop.ONE - true_units.get(p, step_hz / kf),
             float(np.abs(out["e_s"][c:c + 400]).max()))
            for c, p, dr, used, g in out["hop_log"] if k >= 0 and c >= k]
    lg = out["logic"]
    hop0_level = [lvl for kk, st_, lvl in lg.hop0_log if k >= 0 and kk >= k]
    errors = {p: (regs["HOP_STEP"] + c * loop.CORR_LSB) / loop.ONE - true_units.get(p, step_hz / kf)
              for p, c in filter(None, lg.learned)}
    return dict(lock=k, unlocked=int((~lock[after]).sum()) if k >= 0 else -1, slips=out["slips"],
                run=loop.longest_run(out["d"][after]) if k >= 0 else 0, hops=hops, hop0_level=hop0_level,
                learned=lg.learned, learn_log=lg.learn_log, errors=errors)


LEARN_CYCLES_MAX = 500              # the learning hops add at most this many cycles to the lock (4 us)
FAR_PHASE_MAX_S = 12e-12             # an unlearned pair's hop after the lock: the phase within this


def learning(corner, regs=None, jitter_s=0.0, seed=1):
    """The grid's centre start with the learning hops: the lock cycle with and without them
    (both pairs' measured steps preloaded: nothing to learn, U1), the learning hops (cycle, pair, direction) and each learned pair's error
    against the DCO's step, units."""
    regs = regs or registers.defaults()
    st = CORNER_STEPS[corner]
    dco = loop.Dco(f0_hz=4.0e9 - 16 * st["kfine_hz"], code0=32, kfine_hz=st["kfine_hz"],
                   kp_acq_hz=st["kp_acq_hz"], kp_trk_hz=st["kp_trk_hz"], coarse_step_hz=st["coarse_step_hz"])
    out = loop.simulate(dco, regs, N_CYCLES, e0_s=0.3e-9, int0_lsb=16 * loop.ONE, jitter_s=jitter_s, seed=seed)
    s_corr = loop.corr_of(st["coarse_step_hz"] / st["kfine_hz"], regs["HOP_STEP"])
    skip = loop.simulate(dco, dict(regs, PRELOAD=1, PRE_C=32, PRE_CORR_DN=s_corr, PRE_CORR_UP=s_corr), N_CYCLES,
                         e0_s=0.3e-9, int0_lsb=16 * loop.ONE,
                         jitter_s=jitter_s, seed=seed)
    lg = out["logic"]
    s_units = st["coarse_step_hz"] / st["kfine_hz"]
    errors = {p: (regs["HOP_STEP"] + c * loop.CORR_LSB) / loop.ONE - s_units for p, c in filter(None, lg.learned)}
    return dict(lock=loop.lock_cycle(out), lock_skip=loop.lock_cycle(skip), slips=out["slips"],
                learn_log=lg.learn_log, errors=errors)


def preloaded_dco(corner, code0=32):
    """The corner's DCO with its measured pairs around code0 (4.0 GHz at 16 units there)
    and the preload that brings the two pairs' measured steps (U1: PRE_CORR_DN,
    PRE_CORR_UP by loop.corr_of, as bench loop's preload_regs). Returns (dco, regs)."""
    regs = registers.defaults()
    st = CORNER_STEPS[corner]
    kf = st["kfine_hz"]
    dco = loop.Dco(f0_hz=4.0e9 - 16 * kf, code0=code0, kfine_hz=kf, kp_acq_hz=st["kp_acq_hz"],
                   kp_trk_hz=st["kp_trk_hz"], coarse_step_hz=st["coarse_step_hz"],
                   coarse_steps_hz=pair_steps(corner, code0))
    corr = {p: loop.corr_of(dco.coarse_steps_hz[p] / kf, regs["HOP_STEP"]) for p in (code0 - 1, code0)}
    return dco, dict(regs, PRELOAD=1, PRE_C=code0, PRE_INT=16 * loop.ONE, PRE_FRAC=0,
                     PRE_CORR_DN=corr[code0 - 1], PRE_CORR_UP=corr[code0])


def preloaded_hop(corner, direction, rate_hz=FAR_RATE_HZ, jitter_s=0.0, seed=1):
    """U1's case: the preloaded start (both pairs' measured steps, nothing to learn), locked
    at C = 32 with the integrator at 16 units; the DCO then drifts until C hops across the
    pair above (direction +1: the integrator's need up to 2 units above the top) or below
    (-1: 2 units below 0). Returns the run's figures: the lock, the learning hops, every
    hop (cycle, pair, direction, step used, its error against the DCO's step in units, the
    largest phase error in the 400 cycles after), lock held, slips, HOP0 entries after
    the lock."""
    dco, regs = preloaded_dco(corner)
    kf = dco.kfine_hz
    end = 34.0 if direction > 0 else -2.0
    n_flat = 1500
    need = np.concatenate([np.full(n_flat, 16.0), np.linspace(16.0, end, int(abs(end - 16.0) * kf / rate_hz)),
                           np.full(600, end)])
    out = loop.simulate(dco, regs, len(need), e0_s=0.3e-9, int0_lsb=16 * loop.ONE,
                        drift_hz=-(need - 16.0) * kf, jitter_s=jitter_s, seed=seed)
    lock = out["lock"] > 0
    k = int(np.argmax(lock)) if lock.any() else -1
    after = slice(k, None) if k >= 0 else slice(len(lock), None)
    hops = [(c, p, dr, used, used / loop.ONE - dco.coarse_steps_hz.get(p, dco.coarse_step_hz) / kf,
             float(np.abs(out["e_s"][c:c + 400]).max())) for c, p, dr, used, g in out["hop_log"]]
    lg = out["logic"]
    return dict(lock=k, unlocked=int((~lock[after]).sum()) if k >= 0 else -1, slips=out["slips"],
                learn_log=lg.learn_log, hops=hops, hop0=[x for x in lg.hop0_log if k >= 0 and x[0] >= k],
                learned=lg.learned, regs=regs)


RELOCK_RESIDUE_S = 0.3e-9            # the re-phase's residue at the relock


def relock(corner, n_after=1200, jitter_s=0.0, seed=1):
    """U1's relock: the preloaded start locks at C = 32 (both pairs' measured steps in the
    table); 300 cycles after the lock the detector says UP at every edge (a lost
    reference, say) until the lock falls (the ride, then RUN_MAX in it); the re-phase
    puts the phase error at RELOCK_RESIDUE_S and the loop goes on from the kept codes and
    table for n_after cycles. This is the relock with LEARN_SKIP = 1 of the design before
    U1: the table holds the lock code's two pairs, so the relock has nothing to learn.
    Returns: the first lock, the cycle the lock fell, the relock (cycles after the fall),
    the learning hops after the fall, the hops after it (cycle, pair, direction, step
    used, its error in units), the table at the fall and at the end."""
    dco, regs = preloaded_dco(corner)
    kf = dco.kfine_hz
    rng = np.random.default_rng(seed)
    lg = loop.Logic(regs, 32, 16 * loop.ONE, 0, loop.G0)
    e, u, k, lock_at, fell, relock_at, forced = 0.3e-9, 0, 0, None, None, None, 0
    table_at_fall, learn_before = None, 0
    while k < 6000:
        code, fine = lg.edge(u) if k > 0 else (lg.code, lg.fine)
        if lock_at is None and lg.lock:
            lock_at = k
        if fell is None and lock_at is not None and k >= lock_at + 300:
            if not lg.lock:
                fell, table_at_fall, learn_before = k, [list(x) if x else None for x in lg.learned], len(lg.learn_log)
                e = RELOCK_RESIDUE_S      # the re-phase
            else:
                forced += 1
                u = 1
                k += 1
                continue
        if fell is not None and relock_at is None and lg.lock:
            relock_at = k
        if fell is not None and k >= fell + n_after:
            break
        d = loop.detector(e, jitter_s * rng.standard_normal())
        f = dco.frequency(code, fine, d, lg.gear)
        e += loop.N_DIV / f - loop.T_REF_S
        u = d
        k += 1
    hops = [(c, p, dr, used, used / loop.ONE - dco.coarse_steps_hz.get(p, dco.coarse_step_hz) / kf)
            for c, p, dr, used, g in lg.hop_log if fell is not None and c >= fell]
    return dict(lock=lock_at, fell=fell, forced=forced, relock=(relock_at - fell) if relock_at is not None else -1,
                learn_after=lg.learn_log[learn_before:], hops=hops, table_at_fall=table_at_fall,
                table=[list(x) if x else None for x in lg.learned], regs=regs)


def far_faults(r):
    """What breaks T2's rule in a far ramp's figures."""
    bad = []
    if r["lock"] < 0:
        return ["no lock"]
    if r["unlocked"] or r["slips"]:
        bad.append(f"lock fell for {r['unlocked']} cycles, {r['slips']} slips")
    if [(h[1], h[2]) for h in r["hops"]] != [(32, 1), (33, 1)]:
        bad.append(f"hops after the lock {[(h[1], h[2]) for h in r['hops']]}")
        return bad
    if r["hops"][1][5] > FAR_PHASE_MAX_S:
        bad.append(f"the unlearned pair's hop: phase to {r['hops'][1][5] * 1e12:.1f} ps")
    if r["hop0_level"] != [registers.defaults()["G0_STEPS"]]:
        bad.append(f"HOP0 entered at levels {r['hop0_level']}")
    if 33 not in r["errors"] or abs(r["errors"][33]) > LEARNED_MAX_UNITS:
        bad.append(f"the far pair learned {r['errors'].get(33)} units off")
    return bad


def ramp_faults(r, regs=None):
    """What breaks R3's rules in a ramp's figures: a false flag (a run of RUN_MAX or
    MON_RUN_MAX, a loss of lock, a slip, a phase error the count would see), fewer than
    three hops across the pair (32, 33), or a later hop across it further than 1/4 unit off or
    no closer than the first (when the first was further off than that)."""
    regs = regs or registers.defaults()
    bad = []
    if r["lock"] < 0:
        return ["no lock"]
    if r["unlocked"]:
        bad.append(f"lock fell for {r['unlocked']} cycles after the first lock")
    if r["slips"]:
        bad.append(f"{r['slips']} cycle slips")
    if r["run"] >= min(regs["RUN_MAX"], regs["MON_RUN_MAX"]):
        bad.append(f"run of {r['run']} after lock")
    if r["phase_max_s"] >= PHASE_MAX_S:
        bad.append(f"phase error {r['phase_max_s'] * 1e12:.0f} ps after lock")
    pairs = [(h[1], h[2]) for h in r["hops"]]
    if pairs != [(32, 1), (32, -1), (32, 1)]:
        bad.append(f"hops (pair, direction) {pairs}, not three across (32, 33)")
    elif r["hops_counted"] != 3:
        bad.append(f"{r['hops_counted']} hops counted")
    else:
        e1 = abs(r["hops"][0][4])
        for h in r["hops"][1:]:
            if abs(h[4]) > LEARNED_MAX_UNITS or (abs(h[4]) >= e1 and e1 > LEARNED_MAX_UNITS):
                bad.append(f"a later hop {h[4]:+.3f} units off, the first {r['hops'][0][4]:+.3f}")
    return bad


# Phase hits (design review T7; tests/test_model_ride.py): reference phase steps in tracking,
# at seeded random moments after the lock, with and without detector jitter. A run of
# RUN_RIDE while locked rides through (gear 0's levels, integrator held at tracking's mean,
# lock held); the lock must hold with no re-phase and no slip.
HIT_SIZES_S = np.array([10, 25, 50, 100, 200, 300, 500]) * 1e-12   # either way
HIT_AFTER = (50, 400)                # the hit lands this many cycles after the lock, seeded uniform
HIT_RUN = 1500                       # cycles run after the hit
HIT_SETTLE_S = 10e-12                # settled: the phase error within this from then on


def phase_hit(corner, step_s, jitter_s=0.0, seed=1, regs=None):
    """Locked from the grid's centre start (4.0 GHz at 16 units, residue 0.3 ns) at one
    corner; a reference phase step of step_s (the reference later) a seeded random number
    of cycles after the lock. Returns the run's figures: held (the lock flag high from
    the hit to the end: no loss, no re-phase), rides, slips, the longest run after the
    hit, and the settling (cycles from the hit until the phase error stays within
    HIT_SETTLE_S and the loop is back in gear 2)."""
    regs = regs or registers.defaults()
    st = CORNER_STEPS[corner]
    dco = loop.Dco(f0_hz=4.0e9 - 16 * st["kfine_hz"], code0=32, kfine_hz=st["kfine_hz"],
                   kp_acq_hz=st["kp_acq_hz"], kp_trk_hz=st["kp_trk_hz"], coarse_step_hz=st["coarse_step_hz"])
    pre = loop.simulate(dco, regs, N_CYCLES, e0_s=0.3e-9, int0_lsb=16 * loop.ONE, jitter_s=jitter_s, seed=seed)
    k_lock = loop.lock_cycle(pre)
    if k_lock < 0:
        raise RuntimeError(f"{corner}: no lock before the phase hit")
    at = k_lock + int(np.random.default_rng(seed).integers(*HIT_AFTER))
    out = loop.simulate(dco, regs, at + HIT_RUN, e0_s=0.3e-9, int0_lsb=16 * loop.ONE, step_at=at,
                        step_s=step_s, jitter_s=jitter_s, seed=seed)
    after = slice(at, None)
    e, gear = out["e_s"][after], out["gear"][after]
    ok = (np.abs(e) < HIT_SETTLE_S) & (gear == 2)
    bad = np.nonzero(~ok)[0]
    settle = int(bad[-1] + 1) if len(bad) else 0
    return dict(at=at, held=bool((out["lock"][k_lock:] > 0).all()), rides=out["logic"].rides,
                slips=out["slips"], run=loop.longest_run(out["d"][after]),
                settle=settle if settle < HIT_RUN else -1)


def hit_faults(corner, r, step_s, jitter_s):
    """What breaks T7's rule in a phase hit's figures."""
    where = f"{corner}, step {step_s * 1e12:+.0f} ps, jitter {jitter_s * 1e12:.1f} ps"
    bad = []
    if not r["held"]:
        bad.append(f"{where}: the lock fell (re-phase)")
    if r["slips"]:
        bad.append(f"{where}: {r['slips']} slips")
    if r["settle"] < 0:
        bad.append(f"{where}: not settled within {HIT_RUN} cycles")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="all")
    ap.add_argument("--jitter-ps", type=float, default=None, help="detector jitter, rms (default: 0 and 1.5)")
    a = ap.parse_args()
    corners = list(CORNER_STEPS) if a.corner == "all" else [a.corner]
    jitters = [0.0, 1.5e-12] if a.jitter_ps is None else [a.jitter_ps * 1e-12]
    bad_all = []
    for c in corners:
        for j in jitters:
            rows = grid(c, j)
            r = [x[3] for x in rows]
            locks = [x["lock"] for x in r if x["lock"] >= 0]
            print(f"{c:4s} jitter {j * 1e12:.1f} ps: {len(rows)} starts, locked {len(locks)}, "
                  f"lock cycles median {int(np.median(locks)) if locks else -1} worst {max(locks) if locks else -1}, "
                  f"slips {sum(x['slips'] for x in r)}, hops up to {max(x['hops'] for x in r)}, "
                  f"pp after lock worst {np.nanmax([x['pp_s'] for x in r]) * 1e12:.2f} ps, "
                  f"longest run after lock {max(x['run'] for x in r)}")
            bad_all += [f"{c}, jitter {j * 1e12:.1f} ps: {b}" for b in faults(rows, j)]
        r3 = [row for row in grid(c, 0.0, step_errors=R3_STEP_ERRORS) if faults([row])]
        print(f"{c:4s} R3 starts (the corner's coarse step 30 % off either way, noise-free): {len(r3)} "
              f"starts break a limit (gear 0's hops in acquisition: nothing learned yet)"
              + "".join(f"; {df / 1e6:+.0f} MHz {e0 * 1e12:+.0f} ps {err:+.0%}" for df, e0, err, _ in r3))
        for j in jitters:
            worst, rides, faults_hit = (0, None), 0, []
            for i, size in enumerate(HIT_SIZES_S):
                for sign in (1, -1):
                    r = phase_hit(c, sign * size, j, seed=1 + i)
                    faults_hit += hit_faults(c, r, sign * size, j)
                    rides = max(rides, r["rides"])
                    if r["settle"] > worst[0]:
                        worst = (r["settle"], sign * size)
            print(f"{c:4s} phase hits +-{HIT_SIZES_S[0] * 1e12:.0f} to {HIT_SIZES_S[-1] * 1e12:.0f} ps, jitter "
                  f"{j * 1e12:.1f} ps: lock {'held in every run' if not faults_hit else 'FELL'}, rides a run up to "
                  f"{rides}, longest settling {worst[0]} cycles ({worst[0] * loop.T_REF_S * 1e6:.2f} us, "
                  f"{worst[1] * 1e12:+.0f} ps)")
            bad_all += faults_hit
        r = learning(c)
        print(f"{c:4s} learning hops before the lock (centre start): "
              f"{[(p, 'up' if d > 0 else 'down') for _, p, d in r['learn_log']]}, learned off by "
              + ", ".join(f"({p}, {p + 1}) {e:+.3f}" for p, e in sorted(r["errors"].items()))
              + f" units; lock at cycle {r['lock']} ({r['lock_skip']} with the steps preloaded)")
        bad_all += [f"{c}, learning: {b}" for b in ([] if r["lock"] >= 0 and r["slips"] == 0 and
                    r["lock"] - r["lock_skip"] <= LEARN_CYCLES_MAX else ["lock late or slips"])]
        for dlt in FAR_DELTA_HZ:
            r = far_ramp(c, dlt)
            rf = far_faults(r)
            h = r["hops"][1] if len(r["hops"]) > 1 else None
            print(f"{c:4s} far ramp, the pair (33, 34) {dlt / 1e6:+.1f} MHz off the corner's step: "
                  + (f"its hop used a step {h[4]:+.3f} units off, settled in HOP0 at level {r['hop0_level']}, "
                     f"phase within {h[5] * 1e12:.1f} ps in the 400 cycles after, learned after it "
                     f"{r['errors'].get(33, float('nan')):+.3f} units off; " if h else "")
                  + f"lock {'held' if not r['unlocked'] else 'fell'}, slips {r['slips']}, longest run "
                  f"after lock {r['run']}" + ("" if not rf else "; BREAKS: " + "; ".join(rf)))
            bad_all += [f"{c}, far ramp {dlt / 1e6:+.1f} MHz: {b}" for b in rf]
        for label, err in RAMP_STEPS:
            r = ramp(c, err)
            hops = ", ".join(f"{'up' if h[2] > 0 else 'down'} {h[3] / loop.ONE:.3f} ({h[4]:+.3f}, "
                             f"{h[5] * 1e12:.0f} ps)" for h in r["hops"])
            rf = ramp_faults(r)
            print(f"{c:4s} R3 ramp, step {label} ({r['step_units']:.2f} units): hops, step used (off by, phase "
                  f"within in the 400 cycles after) "
                  f"{hops}; lock {'held' if not r['unlocked'] else 'fell'}, slips {r['slips']}, longest run "
                  f"after lock {r['run']}, phase after lock within {r['phase_max_s'] * 1e12:.0f} ps"
                  f"{'' if not rf else '; BREAKS: ' + '; '.join(rf)}")
            bad_all += [f"{c}, ramp {label}: {b}" for b in rf]
    for b in bad_all:
        print("FAULT", b)
    return 1 if bad_all else 0


if __name__ == "__main__":
    sys.exit(main())
