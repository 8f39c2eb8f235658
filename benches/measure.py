"""Measurements on simulated waveforms: crossings, frequency, period, phase error, power.

Every function takes sampled waveforms as numpy arrays (time in seconds, volts or
amperes) and returns SI units; the pytest cases in tests/test_measure.py check each
on signals whose answer is known in closed form.
"""
import numpy as np


def crossings(t, v, level, rising=True):
    """Times where v crosses `level` (upward when rising, else downward), by linear
    interpolation between the two samples that straddle it:
        t_x = t_k + (level - v_k) (t_{k+1} - t_k) / (v_{k+1} - v_k)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        k = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def freq_from_crossings(t, v, level, skip_cycles=0, cycles=None):
    """Mean frequency over whole cycles: f = N / (t_x[N] - t_x[0]) over the rising
    crossings, after `skip_cycles` for settling and over at most `cycles` cycles."""
    tx = crossings(t, v, level)[skip_cycles:]
    if cycles is not None:
        tx = tx[: cycles + 1]
    if len(tx) < 2:
        raise ValueError("fewer than two crossings: no frequency")
    return (len(tx) - 1) / (tx[-1] - tx[0])


def periods(t, v, level):
    """Successive periods T_k = t_x[k+1] - t_x[k] of the rising crossings."""
    return np.diff(crossings(t, v, level))


def duty_cycle(t, v, level):
    """High time over period, averaged over whole cycles: sum(t_fall - t_rise) / (t_last_rise - t_first_rise)."""
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    if len(up) < 2:
        raise ValueError("fewer than two rising crossings: no duty cycle")
    high = 0.0
    for a, b in zip(up[:-1], up[1:]):
        d = down[(down > a) & (down <= b)]
        if len(d) != 1:
            raise ValueError("not one falling crossing between two rising ones")
        high += d[0] - a
    return high / (up[-1] - up[0])


def full_swing_rises(t, v, level, low, high, t0=None, t1=None):
    """Rising crossings of `level` in [t0, t1) that belong to a full-swing pulse: since the
    previous falling crossing (or the record's start) v went below `low`, and before the
    next falling crossing (or the record's end) it reaches above `high`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] + 1.0 if t1 is None else t1
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    edges = []
    for a in up[(up >= t0) & (up < t1)]:
        before, after = down[down < a], down[down > a]
        lo_from = before[-1] if len(before) else t[0]
        hi_to = after[0] if len(after) else t[-1]
        if v[(t >= lo_from) & (t <= a)].min() < low and v[(t >= a) & (t <= hi_to)].max() > high:
            edges.append(a)
    return np.array(edges)


def phase_error(t_ref_edges, t_fb_edges):
    """Phase error of each reference edge, e_k = t_fb - t_ref for the feedback edge
    nearest to it (positive: feedback late, i.e. the reference came first).
    Returns (t_ref, e) for the reference edges that have a feedback edge within half
    a reference period."""
    ref = np.asarray(t_ref_edges, dtype=float)
    fb = np.asarray(t_fb_edges, dtype=float)
    if len(ref) < 2 or len(fb) < 1:
        return np.array([]), np.array([])
    half = 0.5 * np.median(np.diff(ref))
    idx = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    left, right = fb[idx - 1], fb[idx]
    near = np.where(np.abs(left - ref) <= np.abs(right - ref), left, right)
    err = near - ref
    keep = np.abs(err) < half
    return ref[keep], err[keep]


def mean_power(t, i_supply, vdd, t0=None, t1=None):
    """Mean power drawn from a supply over [t0, t1]: P = vdd * (1/T) * integral(i dt),
    with i positive when it flows out of the supply into the circuit (trapezoid rule)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_supply, dtype=float)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise ValueError("no samples in the power window")
    ts, iS = t[m], i[m]
    return vdd * np.sum(0.5 * (iS[1:] + iS[:-1]) * np.diff(ts)) / (ts[-1] - ts[0])


def block_average(x, n):
    """Means of successive blocks of n samples (the last, short block dropped)."""
    x = np.asarray(x, dtype=float)
    m = len(x) // n
    return x[: m * n].reshape(m, n).mean(axis=1)


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, one real plot) into a dict of arrays."""
    with open(path, "rb") as fh:
        data = fh.read()
    names, nvar, npts, pos = [], 0, 0, 0
    while True:
        end = data.index(b"\n", pos)
        text = data[pos:end].decode("latin-1").strip()
        low = text.lower()
        pos = end + 1
        if low.startswith("no. variables:"):
            nvar = int(text.split(":")[1])
        elif low.startswith("no. points:"):
            npts = int(text.split(":")[1])
        elif low.startswith("flags:") and "complex" in low:
            raise ValueError("complex raw files are not read here")
        elif low.startswith("variables:"):
            for _ in range(nvar):
                end = data.index(b"\n", pos)
                names.append(data[pos:end].decode("latin-1").split()[1])
                pos = end + 1
        elif low.startswith("binary:") or low.startswith("values:"):
            binary = low.startswith("binary:")
            break
    if binary:
        arr = np.frombuffer(data, dtype="<f8", count=nvar * npts, offset=pos).reshape(npts, nvar)
    else:
        nums = data[pos:].decode("latin-1").split()
        vals = [float(x) for k, x in enumerate(nums) if k % (nvar + 1) != 0]
        arr = np.array(vals).reshape(npts, nvar)
    return {name: arr[:, k] for k, name in enumerate(names)}
