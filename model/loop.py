"""Sampled model of the bang-bang loop, one line per block of the block diagram.

Time runs in reference cycles k. The phase error is e_k = t_fb,k - t_ref,k in seconds
(positive: clk_fb late, the reference came first, UP = 1). The loop, as the analog
blocks and the logic (rtl/) do it:

    d_k     = +1 if (e_k + n_k) mod T_ref < T_ref/2 else -1   bbpd on wrapped phase (a slip shows)
    u_k     = d_{k-1}                                       UPD captured on clk_fb's fall: one cycle (R9)
    I_k     = I_{k-1} + Ki(gear) u_k                        integrator, 2^-10 fine units
    F_k     = floor(I'_k) + c_k + Kp0 u_k [gear 0]          first-order delta-sigma carry c_k, 0..32;
                                                            I'_k is I_k before the clamp to 0..32.0
                                                            (review U3: dsm's sums from registers)
    C_k     = C_{k-1} +- 1 when I_k leaves M..32-M units    coarse hop, I_k -+ S(pair)
                                                            (M = CENTRE_MARGIN in gear 0, else 0)
    S(pair) = HOP_STEP + 2^7 corr(pair)                     the step learned for the pair (c, c+1)
    f_k     = f(C_k) + Kfine F_k + f_p(gear) + Kp(gear)/2 d_k   DCO; the analog step follows d_k at once
    e_{k+1} = e_k + N / f_k - T_ref + kick(C_{k-1}, C_k)    divider: N DCO periods a feedback cycle

A coarse hop is an analog event in the DCO (design review T1): the units switch in and
out along their own edges, so the tank passes through a wrong frequency for a few
hundred ps and its edges come out shifted. The model takes that as a timing offset of
the DCO's edges in the cycle of the hop (it settles in about 2 ns, inside the 8 ns
cycle), the kick of that hop at the corner (Dco.kicks_s, positive: the edges later, so
clk_fb later):

    kick(C, C') = K[min(C, C'), up if C' > C else down]   for C' != C, else 0

one entry a pair and direction, the coarse bits' part and the fine bank's jump of the
same clk_fb edge together (the model bench builds the table from its own transient of
the DCO's hops); a pair not in the table: 0, an instant step as before T1.

Gear shifts (rtl/seq.sv, rtl/gear_window.sv): in gears 0 and 1 the decisions and the
integrator are watched in windows of 2^SHIFT_WIN_LOG2 cycles; at a window's end the
gear shifts when the gear has run G_MIN cycles and the window's longest run of equal
decisions is at most SHIFT_RUN and its UP count lies within W/2 +- W/4 (the decisions
alternate), or when it has run G_MAX
cycles; the integrator then takes the window's mean, so the next gear starts near the
frequency the loop had found (design review L3).
A hop inside a window moves the samples summed so far by the hop's own step (-S up,
+S down, times the samples, that edge's included), so the mean is the integrator in the
new code's frame (design review R3; a window across a hop averaged two codes, off by up
to a coarse step); the mean is clipped to 0..32 units.

Learned hop step (rtl/loop_filter.sv, design review R3): a hop in gear 2 across the pair
(c, c+1) keeps the integrator before it, I_pre (the tracking loop's frequency); the loop
settles in gear 1 (HOP) and, when it shifts back to gear 2 on an alternating window, the
window's mean I_set is where the hop should have put it, so the pair's true step is

    S = I_pre - I_set (hop up),  S = I_set - I_pre (hop down)
    corr(pair) = clip(round((S - HOP_STEP) / 2^7), -64, 63)    1/8 fine unit, +-8 units

kept in a table of the LEARN_PAIRS most recent pairs (a pair not in it: the last
correction learned, any pair's, 0 before one is: the corner's offset from HOP_STEP); the
next hop across the pair, up or down, moves the integrator by S. An unlearned pair's hop
settles from gear 0's levels (HOP0) starting at the last one (KP0 >> G0_STEPS) when
locked (T2: level 0's 8 units swung the phase 16 ps a cycle), at the one before it before
the lock.

Learning hops before the lock (rtl/seq.sv, issue 13 item 6): in gear 2, while the lock
is not yet allowed, each window that would raise it (the loop settled at this code)
takes the next step: a hop up across (c0, c0 + 1) and back, then down across
(c0 - 1, c0) and back, each only for a pair not learned whose hop lands LEARN_MARGIN
inside the fine range (else that pair is far: a drift of at least 32 - S - LEARN_MARGIN
units), each settled and learned as a hop in tracking; with nothing left the lock rises.
LEARN_SKIP = 1 skips it (the transistor loop bench's preload start).

Lock (rtl/lock_detect.sv): in gear 2, windows of LOCK_WIN cycles whose UP count lies
within LOCK_WIN/2 +- LOCK_WIN/4 and with no run of RUN_LOCK; lock after LOCK_GOOD good
windows in a row; a run of RUN_MAX drops lock and re-phases.

Ride-through (design review T7; rtl/lock_detect.sv, rtl/seq.sv, rtl/loop_filter.sv): a
run of RUN_RIDE while locked, with a good window since the lock rose (a proven lock),
starts a ride (RIDE) instead of waiting for RUN_MAX:

    I       = A >> AVG_LOG2      on the edge into RIDE (a repeated ride, with no good
                                 window since the last: I kept)
    A_k+1   = A_k + I_k - A_k / 2^AVG_LOG2 in gear 2, else I_k+1 2^AVG_LOG2   tracking's mean
    RIDE    = gear 0's levels (KP0 >> level digital proportional, 8 to 1 units) with the
              integral step 0 and no centring, lock flag held, run monitor blanked;
              back to gear 2 after the last level on gear 0's shift rule

A phase hit moved no frequency, so the integrator goes back to tracking's mean (the run
had moved it) and the proportional alone pulls the phase back; a frequency step within
tracking's reach takes several rides, the later ones keeping the integrator tracking's
integral has moved. The ride's run still counts: a run of RUN_MAX in it (a hit beyond
1.2 to 2 ns by corner, or a frequency error the proportional can't hold) drops the lock; a lock
not yet proven does not ride and falls at a run of RUN_MAX, as before.

The lock's phase criteria (above) are the part of the lock rule the model has. The count criterion (LOCK_RULE bit 1) is the
monitor's, which the model has not: the lock also needs the clk_fb count since gear 1
began (at least one slice of 32 cycles, the missing slices at their aim; the whole
256-cycle window once it is in) within MON_CNT_MIN..MAX, which a loop that pulls in
meets before the phase criteria hold (gear 1's 16 cycles at least and gear 2's first
lock window of 32 outlast the first slice's 37) (tb/test_bench_schedule.py and tb/test_hop.py
compare the lock flag with the model's); it keeps the lock low on a DCO far off
(docs/notes/lock-false-no-band.md).

Frequencies in Hz, times in s, integrator in 2^-10 fine units (LSB). The DCO's
parameters are the corner's bench figures at the lock band (R7); the registers come
from model/registers.toml, the one source of defaults.
"""
from dataclasses import dataclass, field

import numpy as np

FRAC_BITS = 10
ONE = 1 << FRAC_BITS       # one fine unit in integrator LSB
FINE_UNITS = 32
INT_MAX = FINE_UNITS * ONE  # the integrator's top: 32.0 units
N_DIV = 32
T_REF_S = 8e-9

PARK, G0, G1, G2, HOP0, HOP, RIDE = "park", "g0", "g1", "g2", "hop0", "hop", "ride"
GEAR_OF = {PARK: 3, G0: 0, G1: 1, G2: 2, HOP0: 0, HOP: 1, RIDE: 0}
SETTLING = (HOP0, HOP, RIDE)   # lock flag held, run monitor blanked (seq's ld_hold)
LEARN_PAIRS = 4            # learned hop steps kept: the most recent pairs (rtl/loop_filter.sv)
LEARN_MARGIN = 2 * ONE     # a learning hop is taken only if the integrator lands this far inside the range
AVG_LOG2 = 7               # tracking's mean integrator: a first-order average over 2^7 cycles (T7)
UNKNOWN_FROM_LAST = True   # an unlearned pair's step: HOP_STEP with the last correction learned
HOP0_FROM = "issue13"      # "zero": every unlearned hop from level 0, as before issue 13 (comparisons by hand)


def HOP0_LEVEL(regs, locked):
    """Gear 0's level an unlearned hop's settling (HOP0) starts at: after the lock the last
    (KP0 >> G0_STEPS, 1 unit), not level 0's 8 units (T2); before it (the learning hops)
    the one before the last (2 units), which keeps the integrator's swing inside the
    range the learning hop left (LEARN_MARGIN)."""
    if HOP0_FROM == "zero":
        return 0
    return regs["G0_STEPS"] if locked else max(regs["G0_STEPS"] - 1, 0)


CORR_LSB = 1 << 7          # a learned correction's unit: 1/8 fine unit
CORR_MIN, CORR_MAX = -64, 63  # 7-bit signed: -8.0 .. +7.875 units against HOP_STEP


def kick_key(pair, direction):
    """Dco.kicks_s's key of the hop across (pair, pair + 1), direction +1 up or -1 down."""
    return f"{pair}_{'up' if direction > 0 else 'down'}"


@dataclass
class Dco:
    """The DCO at the lock band, as its bench measures it (one corner)."""
    f0_hz: float = 4.0e9 - 16e6    # coarse code `code0`, F = 0, proportional cell parked
    code0: int = 32
    kfine_hz: float = 1.0e6         # one fine unit
    kp_acq_hz: float = 400e3        # UP = 1 minus UP = 0, ACQ = TRK = 1
    kp_trk_hz: float = 100e3        # the same, ACQ = 0, TRK = 1
    acq_mid_hz: float = 0.0         # mid of the acquisition pair against the parked cell
    trk_mid_hz: float = 0.0         # mid of the tracking pair against the parked cell
    coarse_step_hz: float = 13e6    # one coarse code (each pair: coarse_steps_hz)
    coarse_steps_hz: dict = field(default_factory=dict)  # {code: f(code + 1) - f(code)}
    kicks_s: dict = field(default_factory=dict)  # {kick_key(pair, dir): s} a hop's timing offset (missing: 0)

    def hop_kick_s(self, code_before, code_after):
        """The timing offset a hop from code_before to code_after puts into the DCO's
        edges, s (positive: later); 0 for no hop or a pair not in kicks_s."""
        if code_after == code_before:
            return 0.0
        return self.kicks_s.get(kick_key(min(code_before, code_after), code_after - code_before), 0.0)

    def coarse_offset_hz(self, code):
        """f(C) - f(C0) at F = 0: the sum of the steps between the two codes."""
        lo, hi = sorted((self.code0, code))
        s = sum(self.coarse_steps_hz.get(c, self.coarse_step_hz) for c in range(lo, hi))
        return s if code >= self.code0 else -s

    def frequency(self, code, fine_units, d, gear):
        """f = f(C) + Kfine F + f_p + Kp/2 d (gear 0/1: acquisition pair; 2: tracking; 3: parked)."""
        if gear in (0, 1):
            prop = self.acq_mid_hz + 0.5 * self.kp_acq_hz * d
        elif gear == 2:
            prop = self.trk_mid_hz + 0.5 * self.kp_trk_hz * d
        else:
            prop = 0.0
        return self.f0_hz + self.coarse_offset_hz(code) + self.kfine_hz * fine_units + prop


def detector(e_s, noise_s=0.0, t_ref_s=T_REF_S):
    """bbpd on wrapped phase: UP (+1) when the reference edge came in the half period
    before clk_fb's edge, i.e. (e + n) mod T < T/2."""
    return 1 if ((e_s + noise_s) % t_ref_s) < 0.5 * t_ref_s else -1


class Logic:
    """The loop core of rtl/ (seq, gear_window, loop_filter, dsm, lock_detect), cycle
    by cycle at clk_fb's rising edge. `edge(u)` takes the decision captured on the
    falling edge before it and returns the codes for the cycle that starts."""

    def __init__(self, regs, code0, int0_lsb, frac0=0, state=G0):
        self.r = regs
        self.code, self.integ, self.acc = code0, int(int0_lsb), int(frac0)
        self.state, self.cnt = state, 0
        self.fine = self._units(self.integ, 0, 0)[0]
        # gear window
        self.wcnt, self.wsum, self.wrun, self.wlast, self.wmax, self.wups = 0, 0, 0, 0, 0, 0
        self.win_done, self.win_mean, self.win_alt = False, self.integ, False
        # lock detector
        self.lwin, self.lups, self.lspoil, self.lgood = 0, 0, False, 0
        self.lrun, self.llast, self.lock, self.longest = 0, 0, False, 0
        self.hops, self.lost, self.shifts = 0, False, []
        # learned hop steps: LEARN_PAIRS entries [pair, corr] (None: empty), filled in turn
        self.learned, self.lptr = [None] * LEARN_PAIRS, 0
        self.last_corr = 0        # the last correction learned: an unlearned pair's estimate
        self.pend = None          # (pair, direction, I_pre) of a hop in gear 2, until it is learned
        self.hop_q, self.known_q = False, False  # the hop flop and its step's origin (seq acts on it next edge)
        self.rarm = True          # no good window since the lock rose: no ride
        self.rrep = False         # a ride ran and no good window since: the next ride keeps the integrator
        self.rkeep_q = False      # with ride_q: that ride keeps the integrator
        self.ride_q = False       # lock_detect's ride flop: a run of RUN_RIDE in locked tracking (seq acts next edge)
        self.rides = 0            # ride-throughs started
        self.iavg = self.integ << AVG_LOG2   # tracking's mean integrator (2^-AVG_LOG2 LSB): the ride's start
        self.hop_log = []         # per hop: (cycle, pair, direction +1 up / -1 down, step used, gear)
        self.level = 0            # gear 0's step: gains KP0 >> level, KI0 >> level
        # learning hops before the lock (seq, issue 13 item 6): the step of learning (0 up
        # next, 1 back down, 2 down next, 3 back up, 4 done: the lock may rise), the lock code
        self.lrn, self.c0 = (4 if regs.get("LEARN_SKIP", 0) else 0), code0
        self.force_q = 0          # seq's forced hop for the next edge: +1 up, -1 down
        self.ready_q = False      # lock_detect: a window would have raised the lock (not yet allowed)
        self.lock_set_q = False   # seq: nothing (more) to learn, raise the lock now
        self.learn_log = []       # per learning hop: (cycle, pair, direction)
        self.hop0_log = []        # per entry into HOP0: (cycle, state before, level)
        self.k = 0

    @property
    def gear(self):
        return GEAR_OF[self.state]

    def _ki(self, gear):
        if self.state == RIDE:
            return 0              # a phase hit moved no frequency: the integrator holds
        return {0: self.r["KI0"] >> self.level, 1: self.r["KI1"], 2: self.r["KI2"]}.get(gear, 0)

    def _units(self, integ, acc, prop):
        """dsm: carry of acc + frac(I), units = floor(I) + carry + prop, clipped 0..32."""
        s = acc + (integ & (ONE - 1))
        carry = s >> FRAC_BITS
        units = int(np.clip((integ >> FRAC_BITS) + carry + prop, 0, FINE_UNITS))
        return units, s & (ONE - 1)

    def _entry(self, pair):
        """Index of the table's first entry for the pair, or None."""
        for i, e in enumerate(self.learned):
            if e is not None and e[0] == pair:
                return i
        return None

    def hop_step(self, pair):
        """The step a hop across (pair, pair + 1) moves the integrator by, LSB: the pair's
        learned step, else HOP_STEP with the last correction learned (any pair: the
        corner's offset from the design value; 0 before anything is learned)."""
        i = self._entry(pair)
        corr = self.learned[i][1] if i is not None else (self.last_corr if UNKNOWN_FROM_LAST else 0)
        return max(0, self.r["HOP_STEP"] + corr * CORR_LSB)

    def _learn(self, i_set):
        """The loop settled after a hop in gear 2 with the integrator at i_set: the pair's step."""
        pair, direction, i_pre = self.pend
        s = (i_pre - i_set) if direction > 0 else (i_set - i_pre)
        corr = int(np.clip((s - self.r["HOP_STEP"] + CORR_LSB // 2) >> 7, CORR_MIN, CORR_MAX))
        i = self._entry(pair)
        if i is None:
            i, self.lptr = self.lptr, (self.lptr + 1) % LEARN_PAIRS
        self.learned[i] = [pair, corr]
        self.last_corr = corr
        self.pend = None

    def _learn_step(self, can_up, can_dn):
        """seq's learning sequence, one step at each ready: hop up across (c0, c0 + 1) and
        back, then down across (c0 - 1, c0) and back, each pair only when it is not learned
        and the hop lands inside the range; when nothing is left, the lock rises."""
        if self.lrn == 0:
            self.c0 = self.code
            if can_up:
                self.force_q, self.lrn = 1, 1
                return
            self.lrn = 2
        elif self.lrn == 1:
            self.lrn = 2
            if self.code == self.c0 + 1:
                self.force_q = -1
                return
        elif self.lrn == 3:
            self.lrn = 4
            if self.code == self.c0 - 1:
                self.force_q = 1
                return
        if self.lrn == 2:
            if self.code == self.c0 and can_dn:
                self.force_q, self.lrn = -1, 3
                return
            self.lrn = 4
        if self.lrn == 4:
            self.lock_set_q = True

    def _g_limits(self):
        if self.state in (G0, HOP0, RIDE):
            return self.r["G0_MIN"], self.r["G0_MAX"]
        return self.r["G1_MIN"], self.r["G1_MAX"]

    def edge(self, u):
        """One rising edge of clk_fb with the captured decision u = +-1."""
        r, gear = self.r, self.gear
        run = gear != 3
        lock_prev = self.lock     # the lock flag before this edge (seq reads the register)
        # loop_filter: the pairs above and below C not learned yet and reachable by a
        # learning hop (the integrator lands LEARN_MARGIN inside the range), before this edge
        can_up = (self.code < 63 and self._entry(self.code) is None
                  and self.integ - self.hop_step(self.code) >= LEARN_MARGIN)
        can_dn = (self.code > 0 and self._entry(self.code - 1) is None
                  and self.integ + self.hop_step(self.code - 1) <= INT_MAX - LEARN_MARGIN)
        # --- seq: the shift decision (from the window that closed on the last edge)
        shift = learn = False
        nxt = self.state
        if self.state in (G0, G1, HOP0, HOP, RIDE) and self.win_done:
            g_min, g_max = self._g_limits()
            if (self.cnt >= g_min and self.win_alt) or self.cnt >= g_max:
                shift = True
                # gear 1 ends after a hop in tracking: the window's mean is where the hop
                # should have put the integrator; learn the pair's step from it
                learn = self.state == HOP
                if self.state in (G0, HOP0, RIDE) and self.level < r["G0_STEPS"] and self.cnt < g_max:
                    self.level += 1           # gear 0's next step: half the gains
                else:
                    nxt = {G0: G1, G1: G2, HOP0: HOP, HOP: G2, RIDE: G2}[self.state]
        # --- loop_filter: integrator, hop, or the window's mean at a shift
        hop = False
        # a ride-through starts this edge (seq): the integrator goes back to where it was
        # before the run began (a phase hit moved no frequency; T7)
        # a ride that follows another with no good window between (a frequency step, not a
        # hit) keeps the integrator: tracking's integral has been moving it to the new frequency
        ride_go = self.state == G2 and self.ride_q and not self.hop_q
        if ride_go:
            integ = self.integ if self.rkeep_q else self.iavg >> AVG_LOG2
        elif shift:
            integ = self.win_mean
            if learn and self.pend is not None:
                self._learn(self.win_mean)
        elif run:
            integ = self.integ + self._ki(gear) * u
            margin = r["CENTRE_MARGIN"] * ONE if self.state == G0 else 0   # fine centring in gear 0
            direction = 0
            force = self.force_q if gear == 2 else 0   # seq's learning hop (tracking only)
            if (integ > INT_MAX - margin or force > 0) and self.code < 63:
                direction, pair = 1, self.code
            elif (integ < margin or force < 0) and self.code > 0:
                direction, pair = -1, self.code - 1
            if direction:
                known = self._entry(pair) is not None
                # gear 0's centring hops (acquisition) by HOP_STEP alone: with the learned
                # steps a relock after the learning hopped more and locked later
                step = r["HOP_STEP"] if self.state == G0 else self.hop_step(pair)
                self.hop_log.append((self.k, pair, direction, step, gear))
                if force:
                    self.learn_log.append((self.k, pair, direction))
                # a hop in tracking keeps where the integrator was; any other hop ends a pending learn
                self.pend = (pair, direction, integ) if gear == 2 else None
                self.code += direction
                integ -= direction * step
                hop = True
            integ_f = integ           # dsm's integrator: after the hop, before the clamp (U3)
            integ = int(np.clip(integ, 0, INT_MAX))
        else:
            integ = self.integ
        prop = (r["KP0"] >> self.level) * u if (gear == 0 and not shift) else 0
        self.fine, self.acc = self._units(integ_f if (run and not ride_go and not shift) else integ,
                                          self.acc, prop)
        # the integrator's mean in tracking, first order, 2^AVG_LOG2 cycles (set to the
        # integrator in every other state, so it starts from each gear 2's first value)
        if self.state == G2:
            self.iavg += self.integ - (self.iavg >> AVG_LOG2)
        else:
            self.iavg = integ << AVG_LOG2
        integ_before, self.integ = self.integ, integ
        # --- gear_window: runs and the integrator's sum over 2^SHIFT_WIN_LOG2 cycles
        if gear in (0, 1) and not shift:   # (a shift restarts the window)
            wlog2 = r["SHIFT_WIN_LOG2"] if gear == 0 else r["SHIFT_WIN1_LOG2"]
            w = 1 << wlog2
            self.wrun = self.wrun + 1 if (self.wrun and u == self.wlast) else 1
            self.wlast = u
            wmax = max(self.wmax, self.wrun)
            wsum = self.wsum + integ_before
            if hop:   # the samples so far (this edge's included) into the new code's frame (R3)
                wsum -= direction * step * (self.wcnt + 1)
            if self.wcnt == w - 1:
                self.win_done, self.win_mean = True, int(np.clip(wsum >> wlog2, 0, INT_MAX))
                ups = self.wups + (u > 0)
                self.win_alt = wmax <= r["SHIFT_RUN"] and abs(2 * ups - w) <= (w >> 1)
                self.wups = 0
                self.wcnt, self.wsum, self.wmax = 0, 0, 0
            else:
                self.win_done = False
                self.wcnt, self.wsum, self.wmax = self.wcnt + 1, wsum, wmax
                self.wups += u > 0
        else:
            self.wcnt = self.wsum = self.wmax = self.wrun = self.wups = 0
            self.win_done = False
        hop_q, known_q = self.hop_q, self.known_q
        self.hop_q, self.known_q = hop, (hop and known)
        # --- lock_detect (gear 2; held through a hop's settling and a ride-through; the ride's
        # flags act on seq and loop_filter on the next edge, as the registers do)
        self.lost, ride, rkeep, ready = False, False, False, False
        lock_set, self.lock_set_q = self.lock_set_q, False
        if self.state == G2:
            self.lrun = self.lrun + 1 if (self.lrun and u == self.llast) else 1
            self.llast = u
            self.longest = max(self.longest, self.lrun)
            ups = self.lups + (u > 0)
            spoil = self.lspoil or self.lrun >= r["RUN_LOCK"]
            lock_before = self.lock
            # a run of RUN_MAX drops the lock (a lock with no good window since it rose,
            # not yet proven, does not ride: it falls at RUN_MAX as before)
            if self.lrun >= r["RUN_MAX"]:
                self.lock, self.lost, self.lgood = False, True, 0
                self.lwin, self.lups, self.lspoil = 0, 0, False
            else:
                # a long run while locked (and proven): ride it through (T7), lock held
                ride = self.lock and not self.rarm and self.lrun >= r["RUN_RIDE"]
                good = False
                if self.lwin + 1 >= r["LOCK_WIN"]:
                    lo = (r["LOCK_WIN"] >> 1) - (r["LOCK_WIN"] >> 2)
                    hi = (r["LOCK_WIN"] >> 1) + (r["LOCK_WIN"] >> 2)
                    good = (not spoil) and lo <= ups <= hi
                    self.lgood = min(self.lgood + 1, 15) if good else 0
                    if good and self.lgood >= r["LOCK_GOOD"]:
                        if self.lrn == 4:
                            self.lock = True
                        else:
                            ready = True     # learning first: seq hops, or lets the lock rise
                    self.lwin, self.lups, self.lspoil = 0, 0, False
                else:
                    self.lwin, self.lups, self.lspoil = self.lwin + 1, ups, spoil
                if lock_set:
                    self.lock = True                 # seq: nothing (more) to learn
                if ride:
                    self.lrun = 0                    # the ride's run counts from here
                    rkeep, self.rrep = self.rrep, True
                elif good:
                    self.rrep = False                # a good window: the next ride starts from the mean
                if not lock_before:
                    self.rarm = True                 # not locked yet: a lock must prove itself first
                elif good:
                    self.rarm = False                # a good window while locked: the next long run may ride
        elif self.state == RIDE:
            # windows blanked, lock kept; the run counts from the ride's start and a
            # run of RUN_MAX that the ride does not end drops the lock
            self.lwin = self.lups = self.lgood = 0
            self.lspoil = False
            self.lrun = self.lrun + 1 if (self.lrun and u == self.llast) else 1
            self.llast = u
            if self.lrun >= r["RUN_MAX"]:
                self.lock, self.lost, self.lrun = False, True, 0
        elif self.state in (HOP0, HOP):
            self.lwin = self.lups = self.lgood = self.lrun = 0
            self.lspoil = False
        else:
            self.lwin = self.lups = self.lgood = self.lrun = 0
            self.lspoil, self.lock, self.rarm, self.rrep = False, False, True, False
        ride_q, self.ride_q, self.rkeep_q = self.ride_q, ride, rkeep
        ready_q, self.ready_q = self.ready_q, ready
        # --- seq: the learning hops before the lock (on lock_detect's ready: a window that
        # would have raised the lock, so the loop has settled at this code)
        self.force_q = 0
        if self.state == G2 and ready_q and not hop_q and self.lrn < 4:
            self._learn_step(can_up, can_dn)
        # --- seq: next state (on the hop flop: the edge after the hop)
        if self.state == G2:
            if self.lost:
                nxt = G0          # re-phase (outside the model), then gear 0 from the kept codes
            elif hop_q:
                nxt = HOP if known_q else HOP0   # a learned step settles in gear 1, else from gear 0
            elif ride_q:
                nxt = RIDE        # ride-through: gear 0's levels, integrator held, lock held
                self.rides += 1
        elif self.state == RIDE and self.lost:
            nxt = G0              # a run the ride could not end: re-phase
        self.hops += hop
        if shift and nxt == self.state:
            self.shifts.append((self.k, self.state, f"{self.state}/{self.level}"))
            self.cnt += 1
        elif nxt != self.state:
            if shift:
                self.shifts.append((self.k, self.state, nxt))
            if nxt in (G0, RIDE):
                self.level = 0
            elif nxt == HOP0:
                self.level = HOP0_LEVEL(r, lock_prev)
                self.hop0_log.append((self.k, self.state, self.level))
            if nxt == G0:
                self.lrn = 4 if r.get("LEARN_SKIP", 0) else 0   # a re-phase: learn again what is not known
            self.state, self.cnt = nxt, 0
            if nxt in (HOP0, HOP, RIDE):
                self.wcnt = self.wsum = self.wmax = self.wrun = self.wups = 0
        else:
            self.cnt += 1
        self.k += 1
        return self.code, self.fine


# rtl/seq.sv's states (its status register's state_q) as the model's; the parked ones
# (start, load, settle, search, re-phase, lost, self-test, no band) are PARK
STATE_OF_SEQ = {6: G0, 7: G1, 8: G2, 9: HOP, 13: HOP0, 15: RIDE}


def logic_from_state(regs, st):
    """The model's logic in the state the RTL's registers held after one clk_fb rising
    edge (design review T4: the loop bench's harness writes them at every edge), so that
    the model goes on from there cycle for cycle. `st` holds, by the RTL's names:

        seq_state, level, cnt            seq: state (STATE_OF_SEQ), gear 0's level, cycles in it
        c, int, acc, units               loop_filter's C and I_k, dsm's accumulator and F_k
        lock, ld_win, ld_ups, ld_spoiled, ld_good, ld_run, ld_last, ride_arm, ride_rep
                                         lock_detect's flag, window, run and ride registers
        avg                              loop_filter's tracking mean A_k (2^-AVG_LOG2 LSB)

    The gear window's sums restart (0): they run only in gears 0 and 1, and the bench
    starts the model in gear 2. The learned hop table is empty and the learning done (the
    bench's LEARN_SKIP start, with no hop before the step)."""
    lg = Logic(regs, int(st["c"]), int(st["int"]), int(st["acc"]), STATE_OF_SEQ.get(int(st["seq_state"]), PARK))
    lg.fine = int(st["units"])
    lg.level, lg.cnt = int(st["level"]), int(st["cnt"])
    lg.lock = bool(st["lock"])
    lg.lwin, lg.lups, lg.lspoil = int(st["ld_win"]), int(st["ld_ups"]), bool(st["ld_spoiled"])
    lg.lgood, lg.lrun, lg.llast = int(st["ld_good"]), int(st["ld_run"]), (1 if st["ld_last"] else -1)
    lg.rarm, lg.rrep = bool(st["ride_arm"]), bool(st["ride_rep"])
    lg.iavg = int(st["avg"])
    lg.lrn = 4
    return lg


def simulate(dco, regs, n_cycles, e0_s=0.0, code0=None, int0_lsb=16 * ONE, frac0=0,
             step_at=None, step_s=0.0, jitter_s=0.0, seed=1, offset_s=0.0, state=G0, drift_hz=None,
             start=None):
    """Run the loop n_cycles reference cycles from phase error e0 (after the re-phase),
    coarse code code0 and integrator int0, starting in `state` (gear 0 after a
    re-phase); or, with `start` (a dict of the RTL's registers after one clk_fb edge,
    logic_from_state), from that state: cycle 0 is that edge's, its codes C_0 and F_0 the
    registers' and e_0 = e0 its phase error, and the loop goes on by the equations above
    (code0, int0_lsb, frac0 and state unused). A reference phase step of step_s (the reference later by step_s) at
    cycle step_at; detector noise of jitter_s rms (seeded) and a static offset offset_s;
    drift_hz (an array of n_cycles, or None) adds to the DCO's frequency at each cycle
    (a temperature ramp); each coarse hop adds the DCO's kick of that hop (dco.kicks_s) to
    the phase error at the next edge. Returns a dict of arrays: e_s, d, gear, lock, integ,
    fine, code, f_hz; slips, shifts, hops, hop_log (per hop: cycle, pair, direction, step used, gear)
    and the logic itself (`logic`)."""
    rng = np.random.default_rng(seed)
    code0 = dco.code0 if code0 is None else code0
    lg = logic_from_state(regs, start) if start is not None else Logic(regs, code0, int0_lsb, frac0, state)
    keys = ("e_s", "d", "gear", "lock", "integ", "fine", "code", "f_hz")
    out = {key: np.zeros(n_cycles) for key in keys}
    e, u, slips, code_was = e0_s, 0, 0, lg.code
    for k in range(n_cycles):
        if step_at is not None and k == step_at:
            e -= step_s                       # reference edge later: feedback comes earlier
        code, fine = lg.edge(u) if k > 0 else (lg.code, lg.fine)
        kick, code_was = dco.hop_kick_s(code_was, code), code   # a hop's kick in this cycle's edges
        d = detector(e, jitter_s * rng.standard_normal() + offset_s)
        f = dco.frequency(code, fine, d, lg.gear) + (drift_hz[k] if drift_hz is not None else 0.0)
        for key, val in zip(keys, (e, d, lg.gear, lg.lock, lg.integ, fine, code, f)):
            out[key][k] = val
        e_next = e + N_DIV / f - T_REF_S + kick
        if abs(e_next) > 0.5 * T_REF_S:       # the detector now compares the next reference edge
            slips += 1
        e, u = e_next, d
    out["slips"] = slips
    out["shifts"] = lg.shifts
    out["hops"] = lg.hops
    out["hop_log"] = lg.hop_log
    out["logic"] = lg
    return out


def longest_run(d):
    """Longest run of equal decisions in d."""
    d = np.asarray(d)
    if len(d) == 0:
        return 0
    best = run = 1
    for a, b in zip(d[:-1], d[1:]):
        run = run + 1 if a == b else 1
        best = max(best, run)
    return best


def lock_cycle(out):
    """First cycle of lock from which the flag holds to the end (-1: never)."""
    lock = out["lock"] > 0
    if not lock.any() or not lock[-1]:
        return -1
    k = len(lock) - 1
    while k > 0 and lock[k - 1]:
        k -= 1
    return k
