"""The cases of the model bench's cocotb figures, and their arithmetic (no cocotb here:
benches/model.py, tb/figures_clkgen.py and tests/test_figures_cases.py import it).

CASES        {figure: [case, ...]}: what tb/figures_clkgen.py runs, each case a dict of
             its parameters and a `name`; every case must come back with a number.
CAPS_US      {figure: simulated microseconds}: a case that has not locked or flagged
             within its cap fails (the caps lie well above the limits, so a slow case
             is reported with its figure, and only a case that never ends fails).
dco_to_json(), dco_from_json()   model/loop.py's Dco through a JSON file.
preload()    PRE_C and PRE_INT that put the DCO at 4.0 GHz (acquisition pair's mid).
delay_us()   the time from an event to the next later event in a list.
worst()      the worst figure of each row over its cases, and what failed or is missing.
"""
import json
import math

F_TARGET_HZ = 4.0e9
FRAC_ONE = 1024            # one fine unit in integrator LSB (FRAC_BITS = 10)
FINE_UNITS = 32

# lock_time_us: cold start with the band search (PRELOAD 0) from the fitted tuning curve
# shifted by a process or temperature offset (R1: 30 MHz off), and re-phase residues
# (R2: the loop closes within +-1 ns of the reference)
LOCK_OFFSETS_MHZ = (-30.0, -10.0, 0.0, 10.0, 30.0)
LOCK_RESIDUES_NS = (-1.0, -0.5, 0.0, 0.5, 1.0)
# ref_loss_flag_us: the reference stops after each of four consecutive edges (every
# phase of the logic's ref/4 divider)
LOSS_PHASES = (0, 1, 2, 3)
# freq_step_flag_us: a 1 % reference step up and down, at four places 8 cycles apart
# (the monitor's window slides by slices of 32 reference cycles)
STEP_PCT = (1.0, -1.0)
STEP_DELAYS = (0, 8, 16, 24)
# relock_us: a 2 us dropout, then the reference back on its grid; re-phase residues
RELOCK_DROPOUT_US = 2.0
RELOCK_RESIDUES_NS = (-1.0, -0.75, -0.5, -0.25, 0.25, 0.5, 0.75, 1.0)

CAPS_US = dict(lock_time_us=100.0, ref_loss_flag_us=20.0, freq_step_flag_us=20.0, relock_us=20.0)


def _cases():
    lock = [dict(name=f"f0 {off:+.0f} MHz, residue {res:+.2f} ns", offset_hz=off * 1e6, residue_ps=res * 1e3)
            for off in LOCK_OFFSETS_MHZ for res in LOCK_RESIDUES_NS]
    loss = [dict(name=f"stop after edge {p} of 4", phase=p) for p in LOSS_PHASES]
    step = [dict(name=f"reference {pct:+.0f} %, {dly} cycles later", pct=pct, delay=dly)
            for pct in STEP_PCT for dly in STEP_DELAYS]
    relock = [dict(name=f"residue {res:+.2f} ns", residue_ps=res * 1e3) for res in RELOCK_RESIDUES_NS]
    return dict(lock_time_us=lock, ref_loss_flag_us=loss, freq_step_flag_us=step, relock_us=relock)


CASES = _cases()


def dco_to_json(dco):
    """model/loop.py's Dco (a dataclass) as JSON text; the coarse steps' codes as strings."""
    d = dict(vars(dco))
    d["coarse_steps_hz"] = {str(c): float(v) for c, v in d["coarse_steps_hz"].items()}
    return json.dumps(d, indent=1) + "\n"


def dco_from_json(text, dco_class):
    """dco_class (model/loop.py's Dco) from dco_to_json's text."""
    d = json.loads(text)
    d["coarse_steps_hz"] = {int(c): v for c, v in d["coarse_steps_hz"].items()}
    return dco_class(**d)


def preload(dco):
    """(PRE_C, PRE_INT): the DCO's lock code and the integrator for 4.0 GHz at the
    acquisition pair's mid,
        units = (4.0 GHz - f0 - acq_mid) / kfine,   PRE_INT = round(units 2^10),
    held inside 0 .. 32 units."""
    units = (F_TARGET_HZ - dco.f0_hz - dco.acq_mid_hz) / dco.kfine_hz
    lsb = int(round(units * FRAC_ONE))
    return dco.code0, min(max(lsb, 0), FINE_UNITS * FRAC_ONE - 1)


def delay_us(t0_ps, events_ps):
    """Microseconds from t0 to the first event at or after it; None when there is none."""
    later = [t for t in events_ps if t >= t0_ps]
    return None if not later else (min(later) - t0_ps) * 1e-6


def worst(records, cases=None):
    """records: [{figure, case, value} or {figure, case, error}, ...] as tb/figures_clkgen.py
    writes them. Returns ({figure: largest value}, [problem, ...]): a problem for each
    case that failed, came back without a number (or not a finite one), or never came
    back, and for each figure with no case at all."""
    cases = CASES if cases is None else cases
    problems, out = [], {}
    seen = {}
    for r in records:
        seen[(r["figure"], r["case"])] = r
    for fig, fig_cases in cases.items():
        vals = []
        for c in fig_cases:
            r = seen.get((fig, c["name"]))
            if r is None:
                problems.append(f"{fig}: case '{c['name']}' did not run")
            elif r.get("error"):
                problems.append(f"{fig}: case '{c['name']}': {r['error']}")
            elif not isinstance(r.get("value"), (int, float)) or not math.isfinite(r["value"]):
                problems.append(f"{fig}: case '{c['name']}' gave no figure")
            else:
                vals.append(float(r["value"]))
        if not fig_cases:
            problems.append(f"{fig}: no cases")
        if vals and len(vals) == len(fig_cases):
            out[fig] = max(vals)
    return out, problems
