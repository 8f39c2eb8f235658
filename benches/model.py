"""Bench `model`: the loop model fitted to this corner's transistors, its integrated
jitter at the typical corner (row jitter_rms) and its deterministic jitter after lock
(row dj_pp), without and with coarse hops in tracking, each hop with its measured kick;
reference phase hits in tracking (row phase_hit); then the logic (cocotb, RTL) against
the fitted model: lock time, the monitor's flags and the relock (rows lock_time,
ref_loss_flag, freq_step_flag, relock).

Run by signoff (command bench, every block a cell, once a corner) or by hand:
    python3 benches/model.py --corner typ [--dir build/runs/NAME/typ]
    python3 benches/model.py --refit RUN/measured.json --dir build/runs/NAME/typ
        [--kicks KICKS.json] [--model-only]

What it does, in order (architecture: "Benches, model and how each row is measured";
design review R3, R7, R9, R11, T1, T2, T7; second review case 2):
 1. measures at this corner, through the transistor netlists:
    - the DCO at the lock band with its real loads (analog/dco_loaded.sp), by the
      loop bench's probe (benches/loop.py `dco_probe`): the coarse code that brackets
      4.0 GHz, the fine unit, both proportional steps and their mids, and the coarse
      steps of the code pairs around it;
    - the coarse steps of two more code pairs on each side (one transient, the probe's
      windows), for the hops;
    - the frequency's temperature coefficient at the lock code (R3): the same window
      at the corner's temperature -10 C and +10 C (`option temp`), one short transient
      each;
    - the detector (bbpd) with like edges on both pins into equal loads (the REF
      replica's aim, R8): its flip skew after UP = 0 and after UP = 1 (offset and
      hysteresis), and its FB-pin edge to UPD at 1 ps from balance (R9: the model's
      one-cycle latency needs UPD settled before clk_fb's falling edge, 4 ns on);
    - the kick of each coarse hop (T1): benches/hops.py's measure_kicks, this bench's
      own short transient hopping the extracted DCO (a major carry, a one-bit pair and
      a one-bit hop with the fine bank's jump, both ways; lines fitted to the zero
      crossings before and after each hop); hops.kick_for_hop gives every pair's hop up
      and down from them (model/loop.py's Dco.kicks_s). Without benches/hops.py the bench
      fails; kicks from a file (--kicks, by hand only) print hop_kicks_measured = 0;
    - at JITTER_CORNERS (typ) only, the loop's noise sources: the detector's (with the
      reference's replica path) and the divider chain's white timing noise a cycle,
      from .noise at each edge's bias point (benches/noise_sources.py), and the DCO's
      phase noise at the coarse code nearest 4.0 GHz, L = a2/df^2 + a3/df^3, from its
      impulse sensitivity and .noise (benches/pn.py `dco_noise`);
 2. at JITTER_CORNERS, the integrated jitter (row jitter_rms): model/noise.py, the
    tracking loop linearised in z (the proportional cell's tracking step Kp, switched
    pd_t_upd_ps after clk_fb's edge; the integral KI2 through the fine bank, one cycle
    late), the bang-bang detector as K_bb = sqrt(2/pi) / sigma_t with sigma_t, the rms
    of the detector's input, found by iteration; the sources above, the reference's
    -150 dBc/Hz floor (x32 at 4 GHz), the delta-sigma's error and the detector's own
    residue (its limit cycle, linearised); each source's phase noise at the output over
    10 kHz .. 62.5 MHz (the DCO's edges at 4.0 GHz, with the hold of the codes between
    edges) and its integral; the plot pn_sources.png in the run folder (phase noise by
    source); and a time-domain check: the same sources drawn (seeded) into
    model/loop.py's loop locked in tracking at TD_FRACTIONS lock frequencies across a
    fine unit (the DCO's white part only), TD_CYCLES cycles each; the row takes the
    worse of the linearised figure and the time-domain check's (review T5);
    then fits model/loop.py's Dco to the measured figures (benches/loop.py `fitted_dco`)
    and runs the model noise-free (model/loop.py's Logic, the logic's filter, hop and
    gears, with the register defaults of model/registers.toml; the detector with the
    measured offset and hysteresis):
    - without hops: from 64 starts with the lock frequency spread across one fine unit
      (the delta-sigma's limit cycle changes with the fraction) and the loop bench's own
      starts (preload -1, 0, +1 MHz, re-phase residue +-0.5 ns), the phase error's peak-to-peak over DJ_WINDOW cycles from
      the lock flag's rise, worst over the starts: dj_pp_nohop_ps;
    - with forced hops (second review case 2, R3, T2), each hop with its kick: the loop
      locked at the lock code C (the probe's) with the integrator HOP_START_UNITS from
      the end it will leave by, then the DCO drifting at DRIFT_HZ a cycle (a temperature
      ramp) so that the integrator runs over its top (or under its bottom) and the logic
      hops; HOLD cycles after the last hop out the drift reverses and the logic hops as
      many times back. Four runs (hop_cases): up1 across (C, C+1) and back, down1 across
      (C-1, C) and back, up2 on across (C+1, C+2) and back twice, down2 on across
      (C-2, C-1) and back twice: the lock code's two neighbouring pairs and the pairs
      two codes from it, up and down. The phase error's peak-to-peak from the lock
      flag's rise to HOLD cycles after the run's last hop: dj_pp_hop_CASE_ps; each hop's
      own, from 256 cycles before it to HOLD cycles after it: dj_pp_hop_CASE_I_ps;
      the same four runs from the preloaded start (PRELOAD = 1 at the lock code with its two
      pairs' measured steps as PRE_CORR_DN and PRE_CORR_UP, design review U1: no learning
      hops, the first hop by a measured step): dj_pp_hop_pre_CASE_ps;
      the worst run of the eight: dj_pp_hop_ps;
    - dj_pp_ps, the row's figure: the worse of the two.
    - phase hits (T7): a reference phase step of each size of PHASE_HIT_PS (5 to 300 ps),
      either way, without and with PHASE_HIT_JITTER_S (1.5 ps rms) at the detector's
      input, PHASE_HIT_DRAWS seeded draws each of the start (the lock frequency anywhere
      across a fine unit of the preload, the re-phase residue within +-0.5 ns) and of
      the moment (32 to 543 cycles after the lock flag's rise), at least PHASE_HIT_POST
      cycles after it. A run holds when the lock flag (and with it the spine gate, spine_en =
      lock) stays up from its rise to the end with no run to RUN_MAX (no re-phase), and
      the phase error settles: its settling is the cycles until its mean over 32
      cycles stays inside the range its twin run's (the same start and noise, no step)
      spans over the same cycles, widened by 1 ps and a quarter of that range either
      side, at least PHASE_HIT_TAIL cycles before the end. phase_hit_held: 1 when every
      run held. The swing past the hit (U2): the largest distance by which the phase
      error, from the step to the run's end, passes beyond its twin's range over the
      same cycles on the far side (above it for a later reference, whose step moves the
      phase error down; below it for an earlier one): phase_hit_overshoot_ps, the worst
      run (row phase_hit_overshoot), and a `#` line a hit size.
 3. runs cocotb with the RTL (rtl/clkgen.sv, the whole logic; Icarus, built from
    tb/run_cocotb.py's sources() under the run folder's cocotb/) against the fitted
    model: tb/figures_clkgen.py, with tb/models.py's ClkgenEnv (a Python DCO with the
    fitted Dco, the divider chain and the detector driving clk_fb and UPD) and every
    register at its default. The fitted Dco goes to cocotb/dco.json ($FIGURES_DCO), the
    cases' figures come back in cocotb/figures_clkgen.json; the cases and their caps
    are tb/figures_cases.py's. All times are simulated time. Each figure is the worst
    of its cases:
    - lock_time_us: cold start with the band search (PRELOAD 0), the fitted tuning
      curve shifted by -30, -10, 0, +10, +30 MHz (R1) with re-phase residues -1, -0.5,
      0, +0.5, +1 ns (R2): en rising to the lock flag's first rise, which must then
      hold 256 cycles with clock-valid rising;
    - ref_loss_flag_us: locked from the preload (the fitted Dco's code and integrator
      for 4.0 GHz), clock-valid and 300 cycles of tracking, the reference stops after
      one of four consecutive edges (each phase of the ref/4 divider): its last edge to
      the lost-reference flag;
    - freq_step_flag_us: locked as above, the reference's frequency steps by +1 % and
      -1 % (phase-continuous), at four places 8 cycles apart (the monitor's window
      slides by slices of 32 cycles): the
      step's edge to the lock flag's fall, which must come with the monitor's flag
      (FLAGS.FREQ or FLAGS.RUN read back);
    - relock_us (stretch): locked as above, a 2 us reference dropout (last edge to
      first edge back, on the reference's grid; lock must fall and the reference be
      flagged lost in it), re-phase residues +-0.25, 0.5, 0.75, 1.0 ns: the first edge
      back to the lock flag's rise.
    Each case prints as a `#` line (its figure, or why it failed) on stderr. A case
    that does not lock or flag within its cap (tb/figures_cases.py CAPS_US, well above
    the limits) fails the bench, as does a case that does not run.
 With --refit the model and cocotb run from a run's measured.json (no ngspice); --kicks
 takes a hop measurement from a file instead, --model-only stops before cocotb (by hand).

Figures (name = number; the units are in the names):
  code_4ghz, kfine_mhz, kp_acq_khz, kp_trk_khz, acq_mid_khz, trk_mid_khz   the probe's
  coarse_step_min_mhz / coarse_step_max_mhz   over the measured pairs
  hop_step_err_worst_pct   the measured step farthest from HOP_STEP, against HOP_STEP
  tc_ppm_per_c             (1/f) df/dT at the lock code, fine 16, over T +- 10 C
  pd_offset_ps             the detector's flip skew (REF pin minus FB pin; the model's
                           static offset), mean of the two searches
  pd_hyst_ps               flip after UP = 1 minus flip after UP = 0
  pd_t_upd_ps              FB pin's rising mid-rail to UPD's mid-rail, at 1 ps either
                           side of the flip, the later
  lock_cycles_max          the latest lock of the no-hop starts, cycles from gear 0
  dj_pp_nohop_ps, dj_pp_hop_ps, dj_pp_ps
  jitter_rms_ps            (typ) integrated jitter 10 kHz .. 62.5 MHz of the DCO's edges
                           (the same in seconds for the 2.0 GHz fabric clock, up to the
                           divide-by-2's and the spine's own edge noise): the worse of
                           jitter_lin_ps and jitter_td_ps (review T5)
  jitter_lin_ps            the linearised model's figure, all sources (RSS); the shares
                           below are its own
  jitter_dco_ps, jitter_ref_ps, jitter_pd_ps, jitter_div_ps, jitter_dsm_ps, jitter_bb_ps
                           each source's share: DCO, reference floor, detector with the
                           replica path, divider chain, delta-sigma, bang-bang residue
  sigma_t_ps, k_bb_per_ps  the detector input's rms and the detector's gain at it
  loop_bw_mhz, loop_peak_db   where |G/(1+G)|^2 falls to 1/2, and its peak
  dco_pn_1mhz_dbc          the DCO's L(1 MHz) at the lock code (benches/pn.py)
  pd_sigma_fs, div_sigma_fs   the detector's and the divider chain's timing noise a cycle
  jitter_seq_ps            jitter_lin_ps without the hold (the DCO sampled at clk_fb's edges)
  jitter_td_ps, sigma_t_td_ps, td_lock_share_min   the time-domain check: worst over the
                           lock frequencies, and the least share of its cycles with lock up
  hop_kicks_measured       1 when the kicks come from this run's hop transient, 0 when
                           they were read from a file (--kicks or --refit, by hand only)
  kick_KIND_ps             the measured kicks (benches/hops.py's kinds), when measured
  dj_pp_hop_CASE_ps, dj_pp_hop_CASE_I_ps   each forced-hop run's dj, each hop's (above)
  hop_pairs, hops_min, hops_max   code pairs the forced hops crossed, and the hops each run
                           made after its drift began (2 or 4 expected)
  hop_lock_held            1 when the lock flag held from its rise to the end in every
                           forced-hop run (the hop drops to gear 1 with lock held)
  hop_run_max              the longest run of equal decisions after lock in those runs
  phase_hit_runs, phase_hit_held   the phase-hit runs, and 1 when every one held (row phase_hit)
  phase_hit_dropped        runs that lost the lock or did not settle
  phase_hit_unsettled      runs whose phase error did not settle within the run
  phase_hit_settle_cycles_max   the longest settling, reference cycles
  phase_hit_run_max        the longest run of equal decisions after a step
  phase_hit_drop_min_ps    the smallest step (magnitude) of a run that did not hold
  phase_hit_overshoot_ps   the largest swing past the no-hit twin's range on the far side (row phase_hit_overshoot)
                           (printed only when one did not)
  slips                    cycle slips over every model run
  lock_time_us, ref_loss_flag_us, freq_step_flag_us, relock_us   cocotb, microseconds
                           of simulated time, worst over each row's cases
Exits non-zero when a simulation fails (the hop transient's too), a model run does not
lock, a forced-hop run does not make its hops, or a cocotb case fails or does not run.
Files in the run folder: measured.json (the transistor figures, the noise sources and
the kicks, for --refit), pn_sources.png (typ: docs/plots/pn_sources.png's source).
"""
import argparse
import importlib.util
import json
import os
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402  (model/loop.py: the loop model)
import measure  # noqa: E402
import noise as loop_noise  # noqa: E402  (model/noise.py: the loop's phase noise, linearised)
import noise_sources  # noqa: E402  (benches/noise_sources.py: detector and divider noise)
import registers  # noqa: E402
import spice  # noqa: E402

sys.path.append(str(ROOT / "tb"))
import figures_cases  # noqa: E402  (tb/: the cocotb figures' cases and arithmetic)
import run_cocotb  # noqa: E402  (tb/: the logic's sources, as the rtl bench builds them)


def _load_loop_bench():
    """benches/loop.py under its own name (model/loop.py holds the name `loop`): its DCO
    probe, deck and fit are used here as they are, not copied."""
    spec = importlib.util.spec_from_file_location("loop_bench", HERE / "loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


loop_bench = _load_loop_bench()

REGS = registers.defaults()
ONE = loop.ONE
T_REF_S = loop.T_REF_S
F_TARGET_HZ = 4.0e9

# ---- the model's runs ------------------------------------------------------------
DJ_WINDOW = 2000           # cycles after the lock flag's rise over which dj is taken
LOCK_MAX = 1100            # every start locks within this many cycles of gear 0 (the learning hops before
                           # the lock add 308 to 388 cycles: docs/notes/loop-learn-before-lock.md)
FRACTIONS = 64             # no-hop starts: the lock frequency at 64 places across one fine
                           # unit (the delta-sigma's limit cycle changes with the fraction)
PRELOAD_ERRS_HZ = (-1.0e6, 0.0, 1.0e6)         # and the loop bench's own starts (benches/loop.py)
RESIDUES_S = (-0.5e-9, 0.5e-9)
HOP_START_UNITS = 20.0     # forced hops: the integrator at lock (inside gear 0's centred band)
DRIFT_HZ = 400.0           # forced hops: the DCO's drift a reference cycle (quasi-static:
                           # 5 % of tracking's integral step, ~8.6 kHz; see drift_check)
HOLD = 2000                # cycles after each hop before the drift reverses / the run ends
HOP_RUN_MAX = 300000       # cap on a forced-hop run, cycles (two hops out and back: ~160000)

# ---- reference phase hits in tracking (row phase_hit, design review T7) --------------
PHASE_HIT_PS = (5, 10, 15, 20, 25, 30, 40, 50, 70, 100, 150, 200, 300)   # each either way
PHASE_HIT_JITTER_S = 1.5e-12   # the runs with detector noise: 1.5 ps rms at its input
PHASE_HIT_DRAWS = 3        # draws of start and moment for each size, sign and noise
PHASE_HIT_SEED = 1000      # run i takes seeds PHASE_HIT_SEED + 2 i (start and moment) and + 1 (noise)
PHASE_HIT_RESIDUE_S = 0.5e-9   # the re-phase residue drawn within +-this (the loop bench's starts)
PHASE_HIT_DELAY = (32, 544)    # the step this many cycles after the lock flag's rise (drawn)
PHASE_HIT_POST = 3000      # cycles run after the step
PHASE_HIT_SMOOTH = 32      # settled: the phase error's mean over 32 cycles (a lock window) ...
PHASE_HIT_WIDEN_S = 1.0e-12    # ... inside its twin run's (no step) widened by 1 ps and ...
PHASE_HIT_WIDEN_SHARE = 0.25   # ... a quarter of that range either side ...
PHASE_HIT_TAIL = 512       # ... from at least 512 cycles before the end

# ---- the integrated jitter (row jitter_rms, typical corner) --------------------------
JITTER_CORNERS = ("typ",)  # the row's corner: the noise measurements and the jitter run there only
TD_FRACTIONS = 8           # the time-domain check: the lock frequency at 8 places across a fine unit
TD_CYCLES = 1 << 17        # ... each run this many cycles after TD_SETTLE (Welch segments of 2^16)
TD_SETTLE = 4000

# ---- the measurements ------------------------------------------------------------
SPAN_MORE = 2              # coarse pairs measured beyond the probe's, on each side
DT_C = 10.0                # temperature coefficient: T +- DT_C
PD_PERIOD_PS = 8000.0      # detector deck: the reference period
PD_START_PS = 1500.0       # first cycle's FB source edge
PD_EDGE_PS = 40.0          # the ideal sources' ramps before the stand-in drivers
PD_PRESET_PS = 100.0       # preset cycles' skew: a clear decision
PD_SPAN_PS = 12.0          # the flip is sought within +-PD_SPAN_PS (a broken detector fails)
PD_POINTS = 3              # test points a search a transient (the interval shrinks 4x)
PD_RESOLUTION_PS = 0.05    # the searches stop below this width (24 ps / 4^5 = 0.023 ps)
PD_READ_PS = 3000.0        # decision read 3 ns after the cycle's edge (held by the SR latch)


def corner_temp_c(corner):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(spice.CORNERS[corner]["temp"])


# ----------------------------------------------------------------------------------
# 1a. The DCO: probe, wider coarse span, temperature coefficient
# ----------------------------------------------------------------------------------

def dco_windows(workdir, corner, name, windows, temp_c=None, step_ps=5):
    """One transient of the probe's deck (benches/loop.py dco_deck) through `windows`, a
    list of (code, fine units) parked, 48 DCO cycles each (16 settle, 32 measured), at
    the corner's temperature or at temp_c (an `option temp` line ahead of the tran).
    Returns the windows' mean frequencies, Hz."""
    seg_len = 48 * 250e-12
    segs = [(k * seg_len, dict(loop_bench.fine_levels(u), **loop_bench.code_levels(c), trk=0, acq=0, up=0,
                               _len=seg_len))
            for k, (c, u) in enumerate(windows)]
    body = loop_bench.dco_deck(segs, step_ps)
    if temp_c is not None:
        body = body.replace(".control\n", f".control\noption temp={temp_c:g}\n", 1)
    loop_bench.run_deck(body, workdir, name, corner, [])
    return loop_bench.freq_windows(measure.read_raw(workdir / "wave.raw"), segs)


def wider_steps(workdir, corner, probe):
    """Coarse steps f(c + 1) - f(c) at fine 16 of SPAN_MORE more pairs on each side of the
    probe's, each pair inside one transient: {code: step_hz}."""
    lo, hi = min(probe["coarse_steps_hz"]), max(probe["coarse_steps_hz"]) + 1
    codes = sorted({c for c in list(range(lo - SPAN_MORE, lo + 1)) + list(range(hi, hi + SPAN_MORE + 1))
                    if 0 <= c <= 63})
    f = dict(zip(codes, dco_windows(workdir, corner, "dco_span", [(c, 16) for c in codes])))
    return {c: f[c + 1] - f[c] for c in codes if c + 1 in f and c not in probe["coarse_steps_hz"]}


def tc_fit_ppm_per_c(temps_c, freqs_hz, f_ref_hz):
    """Temperature coefficient by least squares on f(T) = f0 + s T:
        tc = s / f_ref * 1e6   ppm per degree C."""
    t = np.asarray(temps_c, float)
    f = np.asarray(freqs_hz, float)
    slope = np.sum((t - t.mean()) * (f - f.mean())) / np.sum((t - t.mean()) ** 2)
    return 1e6 * slope / f_ref_hz


def dco_tc(workdir, corner, probe):
    """f at the lock code, fine 16, parked, at T - DT_C and T + DT_C; returns
    (tc_ppm_per_c, {temp: f_hz})."""
    t0 = corner_temp_c(corner)
    f = {}
    for t in (t0 - DT_C, t0 + DT_C):
        f[t] = dco_windows(workdir, corner, f"dco_tc{t:+.0f}", [(probe["code"], 16)], temp_c=t)[0]
    return tc_fit_ppm_per_c(list(f), list(f.values()), probe["f16_hz"]), f


# ----------------------------------------------------------------------------------
# 1b. The detector: flip skew after each decision, and UPD's timing near balance
# ----------------------------------------------------------------------------------

def pd_deck(skews_ps, measures):
    """The detector (bbpd) between two like stand-in drivers (two inverters each, the
    retiming latch's and the replica's output stage, N 1u/P 2u then N 2u/P 4u) into
    equal 30 fF wires; UP and UPD with their loads. Cycle k: FB's source edge at
    T_k = PD_START + k PD_PERIOD, REF's at T_k + s_k (s > 0: the reference late, UP = 0)."""
    n = len(skews_ps)
    t_stop = PD_START_PS + n * PD_PERIOD_PS

    def pwl(name, node, shift):
        pts = ["0 0"]
        for k, s in enumerate(shift):
            t = PD_START_PS + k * PD_PERIOD_PS + s
            for t_mid, lo, hi in ((t, "0", "{vdd}"), (t + PD_PERIOD_PS / 2, "{vdd}", "0")):
                pts += [f"{t_mid - PD_EDGE_PS / 2:.4f}p {lo}", f"{t_mid + PD_EDGE_PS / 2:.4f}p {hi}"]
        body = "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4))
        return f"V{name} {node} 0 PWL(\n+ {body} )"

    return "\n".join([
        "* model bench: the detector's flip skew and UPD timing",
        "* ================================ OPTIONS ================================",
        ".option method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        "* ================================ SUPPLIES ===============================",
        "* VDD the detector, VDRV the stand-in drivers",
        "VDD  vdd  0 {vdd}",
        "VDRV vdrv 0 {vdd}",
        "* ================================ STIMULUS ===============================",
        pwl("SFB", "srcfb", [0.0] * n),
        pwl("SREF", "srcref", skews_ps),
        "* like stand-in drivers: two inverters each into the same wire load",
        "XR1N refa srcref 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "XR1P refa srcref vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "XR2N ref  refa   0    0    sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
        "XR2P ref  refa   vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
        "XF1N fba  srcfb  0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "XF1P fba  srcfb  vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "XF2N fb   fba    0    0    sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
        "XF2P fb   fba    vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
        "* wire load, 30 fF on each pin (clk_fb's wire; the replica carries its copy)",
        "CWREF ref 0 30f",
        "CWFB  fb  0 30f",
        "* ================================ DUT ====================================",
        "XDUT vdd 0 ref fb up upd bbpd",
        "* UP into the DCO's proportional cell (3 fF of gates), UPD into the capture flop",
        "CUP  up  0 3f",
        "CUPD upd 0 5f",
        "* the SR latch starts holding UP = 1 (its balance is never the solver's to choose)",
        ".ic v(xdut.lq)={vdd} v(xdut.lqb)=0",
        "* ================================ CONTROL ================================",
        ".control",
        f"tran 1p {t_stop:.1f}p 0 5p",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def pd_cycle_start_ps(k):
    return PD_START_PS + k * PD_PERIOD_PS


def pd_decisions(workdir, corner, name, skews_ps, idx, vdd):
    """Run the detector deck; the decisions (UP > vdd/2) of the cycles in idx."""
    m = [f"meas tran dec_{i} find v(up) at={pd_cycle_start_ps(i) + PD_READ_PS:.1f}p" for i in idx]
    fig = spice.figures(spice.run(pd_deck(skews_ps, m), workdir, corner, ["bbpd"], name=name))
    missing = [i for i in idx if f"dec_{i}" not in fig]
    if missing:
        raise RuntimeError(f"detector: decisions not measured in cycles {missing}")
    return [fig[f"dec_{i}"] > vdd / 2 for i in idx]


def pd_flip_search(workdir, corner, vdd):
    """Two searches of the flip skew at once, one after UP = 0 and one after UP = 1: each
    transient holds, for each search, PD_POINTS test cycles spread over its open interval,
    each behind a preset cycle (+PD_PRESET: UP = 0; -PD_PRESET: UP = 1). The decision is
    UP = 1 for skews below the flip. Returns (flip after UP = 0, flip after UP = 1), ps."""
    win = [[-PD_SPAN_PS, PD_SPAN_PS], [-PD_SPAN_PS, PD_SPAN_PS]]
    n = 0
    while max(w[1] - w[0] for w in win) > PD_RESOLUTION_PS:
        skews, idx, where = [], [], []
        for s, (w, preset) in enumerate(zip(win, (PD_PRESET_PS, -PD_PRESET_PS))):
            pts = np.linspace(w[0], w[1], PD_POINTS + 2) if n == 0 else np.linspace(w[0], w[1], PD_POINTS + 2)[1:-1]
            for p in pts:
                skews += [preset, float(p)]
                idx.append(len(skews) - 1)
                where.append((s, float(p)))
        ups = pd_decisions(workdir, corner, f"pd_search{n}", skews, idx, vdd)
        for s in (0, 1):
            res = [(p, u) for (ss, p), u in zip(where, ups) if ss == s]
            if n == 0 and (not res[0][1] or res[-1][1]):
                raise RuntimeError(f"detector: the flip after UP = {s} lies beyond +-{PD_SPAN_PS} ps "
                                   f"(decisions {[int(u) for _, u in res]})")
            below = [p for p, u in res if u]
            above = [p for p, u in res if not u]
            lo = max([win[s][0]] + below)
            hi = min([win[s][1]] + above)
            if lo > hi:
                raise RuntimeError(f"detector: decisions not monotonic in the skew after UP = {s}: {res}")
            win[s] = [lo, hi]
        n += 1
    return 0.5 * sum(win[0]), 0.5 * sum(win[1])


def pd_upd_timing(workdir, corner, vdd, flip0_ps, flip1_ps):
    """FB pin's rising mid-rail to UPD's mid-rail crossing, at 1 ps either side of the
    flip: a warm cycle (UP = 1), then flip1 + 1 ps (UP falls), then flip0 - 1 ps (UP
    rises). Returns the later of the two, ps."""
    plan = [("warm", -PD_PRESET_PS), ("near_dn", flip1_ps + 1.0), ("near_up", flip0_ps - 1.0)]
    half = vdd / 2
    m = []
    for k, (name, _) in enumerate(plan[1:], start=1):
        t = pd_cycle_start_ps(k)
        m += [f"meas tran tfb_{name} when v(fb)={half} rise=1 td={t - 500:.1f}p",
              f"meas tran tupd_{name} when v(upd)={half} cross=1 td={t - 500:.1f}p",
              f"meas tran dec_{name} find v(up) at={t + PD_READ_PS:.1f}p",
              f"let dupd_{name} = (tupd_{name} - tfb_{name}) * 1e12",
              f"print dupd_{name}"]
    fig = spice.figures(spice.run(pd_deck([s for _, s in plan], m), workdir, corner, ["bbpd"], name="pd_upd"))
    need = ["dupd_near_dn", "dupd_near_up", "dec_near_dn", "dec_near_up"]
    if any(k not in fig for k in need):
        raise RuntimeError(f"detector: UPD timing not measured ({[k for k in need if k not in fig]})")
    if fig["dec_near_dn"] > half or fig["dec_near_up"] < half:
        raise RuntimeError("detector: decisions 1 ps either side of the flip disagree with the search")
    return max(fig["dupd_near_dn"], fig["dupd_near_up"])


# ----------------------------------------------------------------------------------
# 2. The model: the loop noise-free, with a drifting DCO and the detector's offsets
# ----------------------------------------------------------------------------------

def run_loop(dco, regs, n_cycles, e0_s=0.0, code0=None, int0_lsb=16 * ONE, flips_s=(0.0, 0.0),
             drift=None, logic=loop.Logic, jitter_s=0.0, seed=1, hit=None):
    """model/loop.py's `simulate` loop with what the bench needs beside it:
      d_k   = +1 if (e_k + s(d_{k-1}) + n_k) mod T < T/2 else -1   flip skew s after UP = 0 / 1,
                                                                  detector noise n_k (jitter_s rms)
      f_k   = f(C_k, F_k, d_k, gear) + D_k                    the DCO drifted by D_k
      e_k+1 = e_k + N / f_k - T_ref + kick(C_k-1, C_k)          a hop's kick (dco.kicks_s), as simulate
    drift: None, or (start, rate_hz, hold[, hops_out]): from cycle `start` D grows by rate_hz a
    cycle; `hold` cycles after hop number hops_out (default 1; hops counted from `start`) it
    runs back at the same rate; the run ends `hold` cycles after hop number 2 hops_out (else
    at n_cycles).
    hit: None, or (delay, step_s): a reference phase step of step_s (the reference later)
    `delay` cycles after the lock flag's first rise; the run ends at n_cycles.
    jitter_s, seed: the detector's input noise, Gaussian, seeded (numpy default_rng(seed)).
    logic: model/loop.py's Logic (a variant of it only for proposals run by hand).
    Returns a dict of arrays (e_s, d, gear, lock, lost, integ, fine, code, drift_hz, hops),
    slips, step_at (the phase step's cycle, -1 if none) and the logic itself (`logic`)."""
    rng = np.random.default_rng(seed)
    code0 = dco.code0 if code0 is None else code0
    lg = logic(regs, code0, int0_lsb, 0, loop.G0)
    keys = ("e_s", "d", "gear", "lock", "lost", "integ", "fine", "code", "drift_hz", "hops")
    out = {key: np.zeros(n_cycles) for key in keys}
    e, u, slips, d_hz, rate, hop_at, code_was = e0_s, 0, 0, 0.0, 0.0, [], lg.code
    n, step_at = n_cycles, -1
    for k in range(n_cycles):
        if k == step_at:
            e -= hit[1]                       # reference edge later: feedback comes earlier
        code, fine = lg.edge(u) if k > 0 else (lg.code, lg.fine)
        if hit is not None and step_at < 0 and lg.lock:
            step_at = k + hit[0]              # the lock flag's first rise, at this edge
        kick, code_was = dco.hop_kick_s(code_was, code), code
        if drift is not None:
            start, rate_hz, hold = drift[:3]
            hops_out = drift[3] if len(drift) > 3 else 1
            if k == start:
                rate, hops0 = rate_hz, lg.hops     # hops before the drift (the logic's own) not counted
            if k > start and lg.hops - hops0 > len(hop_at):
                hop_at.append(k)
            if len(hop_at) == hops_out and k == hop_at[-1] + hold:
                rate = -rate_hz
            if len(hop_at) == 2 * hops_out and k == hop_at[-1] + hold:
                n = k
                break
            d_hz += rate
        s = flips_s[1] if u > 0 else flips_s[0] if u < 0 else 0.5 * (flips_s[0] + flips_s[1])
        d = loop.detector(e, s + jitter_s * rng.standard_normal())
        f = dco.frequency(code, fine, d, lg.gear) + d_hz
        for key, val in zip(keys, (e, d, lg.gear, lg.lock, lg.lost, lg.integ, fine, code, d_hz, lg.hops)):
            out[key][k] = val
        e_next = e + loop.N_DIV / f - T_REF_S + kick
        if abs(e_next) > 0.5 * T_REF_S:
            slips += 1
        e, u = e_next, d
    out = {key: val[:n] for key, val in out.items()}
    out["slips"] = slips
    out["step_at"] = step_at if step_at < n else -1
    out["logic"] = lg
    return out


def dj_pp_s(e_s, k_from, n=None):
    """Deterministic jitter: max(e) - min(e) over e[k_from : k_from + n] (to the end
    when n is None)."""
    seg = np.asarray(e_s, float)[k_from:None if n is None else k_from + n]
    if len(seg) == 0:
        raise ValueError("no cycles in the dj window")
    return float(seg.max() - seg.min())


def flips_from(pd):
    return (pd["flip0_ps"] * 1e-12, pd["flip1_ps"] * 1e-12)


def nohop_starts(kfine_hz):
    """(preload error, re-phase residue) of the no-hop runs: residue 0 with the DCO off the
    preload by (j / FRACTIONS - 1/2) fine units, j = 0 .. FRACTIONS - 1; and the loop
    bench's starts, preload error -1, 0, +1 MHz with residue -0.5 and +0.5 ns."""
    starts = [(kfine_hz * (j / FRACTIONS - 0.5), 0.0) for j in range(FRACTIONS)]
    return starts + [(df, e0) for df in PRELOAD_ERRS_HZ for e0 in RESIDUES_S]


def dj_nohop(dco, int0_lsb, flips_s):
    """Noise-free runs from each start of nohop_starts: DJ_WINDOW cycles from the lock
    flag's rise. Returns (worst dj, latest lock, slips)."""
    worst, latest, slips = 0.0, 0, 0
    for df, e0 in nohop_starts(dco.kfine_hz):
        d = loop.Dco(**{**dco.__dict__, "f0_hz": dco.f0_hz + df})
        out = run_loop(d, REGS, LOCK_MAX + DJ_WINDOW, e0_s=e0, int0_lsb=int0_lsb, flips_s=flips_s)
        k = loop.lock_cycle(out)
        if k < 0 or k > LOCK_MAX:
            raise RuntimeError(f"model: no lock within {LOCK_MAX} cycles from preload {df / 1e6:+.3f} MHz, "
                               f"residue {e0 * 1e12:+.0f} ps")
        worst = max(worst, dj_pp_s(out["e_s"], k, DJ_WINDOW))
        latest, slips = max(latest, k), slips + out["slips"]
    return worst, latest, slips


def hop_dco(dco, code, units):
    """The fitted DCO shifted so that 4.0 GHz lies at coarse code `code`, integrator
    `units`, tracking pair's mid (a temperature away from the lock band's code)."""
    f0 = F_TARGET_HZ - units * dco.kfine_hz - dco.trk_mid_hz - dco.coarse_offset_hz(code)
    return loop.Dco(**{**dco.__dict__, "f0_hz": f0})


def hop_cases(code):
    """Case 2's forced hops from the lock code (design review T2): (name, direction, hops
    out): across each of the lock code's two neighbouring pairs and on across the pair two
    codes from it, up and down; each run hops back the same way it went."""
    return [("up1", 1, 1), ("down1", -1, 1), ("up2", 1, 2), ("down2", -1, 2)]


def hop_pairs_needed(code):
    """The code pairs (lower code) that hop_cases(code) cross: code - 2 .. code + 1."""
    return list(range(code - 2, code + 2))


def hop_run(dco, code, flips_s, way=1, hops_out=1, regs=None, logic=loop.Logic):
    """Case 2: locked at `code` with the integrator HOP_START_UNITS from the fine bank's end
    that `way` leaves by (up: from the bottom, so it runs over the top), then the DCO
    drifting at DRIFT_HZ a cycle against `way` so that the logic hops `hops_out` times that
    way; HOLD cycles later the drift reverses and it hops as many times back. Returns the
    run and its figures: dj from the lock flag's rise to the end, and each hop's own (the
    phase error's peak-to-peak from 256 cycles before it to HOLD cycles after it, or the
    next hop)."""
    regs = regs or REGS
    units = HOP_START_UNITS if way > 0 else loop.FINE_UNITS - HOP_START_UNITS
    d = hop_dco(dco, code, units)
    int0 = int(round((F_TARGET_HZ - d.f0_hz - d.coarse_offset_hz(code) - d.acq_mid_hz) / d.kfine_hz * ONE))
    out = run_loop(d, regs, HOP_RUN_MAX, int0_lsb=int0, code0=code, flips_s=flips_s,
                   drift=(LOCK_MAX, -way * DRIFT_HZ, HOLD, hops_out), logic=logic)
    k = loop.lock_cycle(out)
    lock = out["lock"] > 0
    k_rise = int(np.argmax(lock)) if lock.any() else -1
    if k_rise < 0 or k_rise > LOCK_MAX:
        raise RuntimeError(f"model: no lock within {LOCK_MAX} cycles at code {code} (hop run)")
    # the logic's hop log counts its edges (the run's cycle k is edge k - 1): in the run's cycles
    log = [(h[0] + 1,) + tuple(h[1:5]) for h in getattr(out["logic"], "hop_log", []) if h[0] + 1 > LOCK_MAX]
    if len(log) != 2 * hops_out or len(out["e_s"]) == HOP_RUN_MAX:
        raise RuntimeError(f"model: forced-hop run from code {code} ({way:+d} x {hops_out}) made {len(log)} "
                           f"hops after the drift began in {len(out['e_s'])} cycles, not {2 * hops_out}")
    hops = []
    for i, (kh, pair, direction, step, gear) in enumerate(log):
        k_end = min(kh + HOLD, log[i + 1][0] if i + 1 < len(log) else len(out["e_s"]))
        before, after = (pair, pair + 1) if direction > 0 else (pair + 1, pair)
        hops.append(dict(cycle=kh, pair=pair, direction=direction, kind=hop_kind(before, after),
                         kick_s=d.hop_kick_s(before, after), step_units=step / ONE,
                         true_units=d.coarse_steps_hz.get(pair, d.coarse_step_hz) / d.kfine_hz,
                         gear_after=int(out["gear"][min(kh + 2, len(out["gear"]) - 1)]),
                         dj_s=dj_pp_s(out["e_s"][:k_end], max(k_rise, kh - 256)),
                         run=loop.longest_run(out["d"][kh:k_end])))
    return out, dict(dj_s=dj_pp_s(out["e_s"], k_rise), hops=len(log), hop=hops,
                     held=int(k == k_rise), run=loop.longest_run(out["d"][k_rise:]),
                     slips=out["slips"], codes=(int(out["code"][k_rise:].min()), int(out["code"][k_rise:].max())))


# ----------------------------------------------------------------------------------
# 2b. Reference phase hits in tracking (design review T7)
# ----------------------------------------------------------------------------------

def phase_hit_cases():
    """(step_s, jitter_s, draw) of the phase-hit runs: every size of PHASE_HIT_PS either
    way, without and with the detector's PHASE_HIT_JITTER_S, PHASE_HIT_DRAWS draws each."""
    return [(sign * ps * 1e-12, j, n) for ps in PHASE_HIT_PS for sign in (1, -1)
            for j in (0.0, PHASE_HIT_JITTER_S) for n in range(PHASE_HIT_DRAWS)]


def moving_mean(x, n):
    """Mean of each n consecutive samples: y[i] = mean(x[i : i + n]), len(x) - n + 1 values."""
    c = np.cumsum(np.concatenate([[0.0], np.asarray(x, float)]))
    return (c[n:] - c[:-n]) / n


def settle_cycles(e_s, e_twin_s, k_step, tail=PHASE_HIT_TAIL, widen_s=PHASE_HIT_WIDEN_S,
                  smooth=PHASE_HIT_SMOOTH):
    """Cycles from the step at k_step until the phase error's mean over `smooth` cycles
    stays, to the end, inside the range that its twin run's (the same start and noise, no
    step) mean spans over the same cycles, widened either side by widen_s and
    PHASE_HIT_WIDEN_SHARE of that range: the loop's own wander. The mean leaves out the
    delta-sigma's limit cycle, whose pattern (up to dj_pp_nohop_ps) changes with the
    integrator's state, so differs between the two runs once the hit has moved it. None
    when the mean leaves that band within the run's last `tail` cycles (not settled
    within the run)."""
    e, t = np.asarray(e_s, float), np.asarray(e_twin_s, float)
    if k_step < 0 or len(e) - k_step < 2 * tail or len(t) != len(e):
        raise ValueError("phase hit: too few cycles after the step to judge its settling")
    me, mt = moving_mean(e[k_step:], smooth), moving_mean(t[k_step:], smooth)
    w = widen_s + PHASE_HIT_WIDEN_SHARE * (mt.max() - mt.min())
    outside = np.flatnonzero((me < mt.min() - w) | (me > mt.max() + w))
    n = int(outside[-1]) + 1 if len(outside) else 0
    return n if k_step + n <= len(e) - tail else None


def overshoot_s(e_s, e_twin_s, k_step, step_s):
    """The swing past the hit (design review U2): how far the phase error e passes beyond
    its no-hit twin's range over the cycles from the step k on the far side, 0 if never:
        step_s > 0 (e stepped down):  max(0, max_n e_n - max_n t_n)
        step_s < 0 (e stepped up):    max(0, min_n t_n - min_n e_n),   n = k .. end."""
    e, t = np.asarray(e_s, float)[k_step:], np.asarray(e_twin_s, float)[k_step:]
    if len(e) == 0 or len(t) != len(e):
        raise ValueError("phase hit: no cycles after the step to judge its swing")
    return max(0.0, float(e.max() - t.max()) if step_s > 0 else float(t.min() - e.min()))


def phase_hit_run(dco, int0_lsb, flips_s, step_s, jitter_s, seed, regs=None, logic=loop.Logic):
    """One phase-hit run: the start drawn from `seed` (the lock frequency anywhere across a
    fine unit of the preload, the re-phase residue within +-PHASE_HIT_RESIDUE_S), lock from
    gear 0, then a reference phase step of step_s (the reference later) at a moment drawn
    PHASE_HIT_DELAY cycles after the lock flag's rise, PHASE_HIT_POST cycles more; the
    detector's noise jitter_s rms, seeded; and its twin without the step, for the settling.
    Returns the run and its figures."""
    regs = regs or REGS
    rng = np.random.default_rng(seed)
    df = dco.kfine_hz * (rng.random() - 0.5)
    e0 = PHASE_HIT_RESIDUE_S * (2 * rng.random() - 1)
    delay = int(rng.integers(*PHASE_HIT_DELAY))
    d = loop.Dco(**{**dco.__dict__, "f0_hz": dco.f0_hz + df})
    out, twin = (run_loop(d, regs, LOCK_MAX + PHASE_HIT_DELAY[1] + PHASE_HIT_POST, e0_s=e0, int0_lsb=int0_lsb,
                          flips_s=flips_s, jitter_s=jitter_s, seed=seed + 1, hit=(delay, step), logic=logic)
                 for step in (step_s, 0.0))
    lock = out["lock"] > 0
    k_rise = int(np.argmax(lock)) if lock.any() else -1
    k = out["step_at"]
    if k_rise < 0 or k_rise > LOCK_MAX or k < 0:
        raise RuntimeError(f"model: phase hit {step_s * 1e12:+.0f} ps (seed {seed}): no lock within {LOCK_MAX} cycles")
    held = bool(lock[k_rise:].all() and not out["lost"][k_rise:].any())
    settle = settle_cycles(out["e_s"], twin["e_s"], k)
    return out, dict(step_s=step_s, jitter_s=jitter_s, seed=seed, df_hz=df, e0_s=e0, delay=delay, held=held,
                     settle=settle, overshoot_s=overshoot_s(out["e_s"], twin["e_s"], k, step_s), run=loop.longest_run(out["d"][k:]), hops=int(out["hops"][-1] - out["hops"][k]),
                     slips=out["slips"])


def phase_hits(dco, int0_lsb, flips_s, regs=None, logic=loop.Logic):
    """Every case of phase_hit_cases (seeds PHASE_HIT_SEED + 2 i): the runs' figures."""
    return [phase_hit_run(dco, int0_lsb, flips_s, step, jit, PHASE_HIT_SEED + 2 * i, regs, logic)[1]
            for i, (step, jit, _) in enumerate(phase_hit_cases())]


def phase_hit_figures(runs):
    """phase_hit_held (1 when every run kept the lock, so the spine, with no re-phase, and
    settled), the count of runs that did not, the longest settling and run."""
    bad = [r for r in runs if not r["held"] or r["settle"] is None]
    settled = [r["settle"] for r in runs if r["settle"] is not None]
    fig = dict(phase_hit_runs=len(runs), phase_hit_held=int(not bad), phase_hit_dropped=len(bad),
               phase_hit_unsettled=sum(r["settle"] is None for r in runs),
               phase_hit_settle_cycles_max=max(settled) if settled else -1,
               phase_hit_run_max=max(r["run"] for r in runs),
               phase_hit_overshoot_ps=max(r["overshoot_s"] for r in runs) * 1e12)
    if bad:
        fig["phase_hit_drop_min_ps"] = min(abs(r["step_s"]) for r in bad) * 1e12
    return fig


# ----------------------------------------------------------------------------------
# 3. The bench
# ----------------------------------------------------------------------------------

def measure_all(workdir, corner):
    """Every transistor figure the fit needs; returns (probe, tc, temps, pd, noise) (noise:
    None outside JITTER_CORNERS). At JITTER_CORNERS the DCO's phase noise (three ngspice
    processes, the longest part) runs in the background from the start, beside the
    probe, the temperature runs and the detector's decks (one process)."""
    vdd = spice.corner_vdd(corner)
    dco_job = start_dco_noise(workdir, corner) if corner in JITTER_CORNERS else None
    probe = loop_bench.dco_probe(workdir / "probe", corner, [])
    probe["coarse_steps_hz"].update(wider_steps(workdir / "span", corner, probe))
    tc, f_t = dco_tc(workdir / "tc", corner, probe)
    flip0, flip1 = pd_flip_search(workdir / "pd", corner, vdd)
    t_upd = pd_upd_timing(workdir / "pd", corner, vdd, flip0, flip1)
    pd = dict(flip0_ps=flip0, flip1_ps=flip1, t_upd_ps=t_upd)
    nz = measure_noise(workdir, corner, dco_job) if dco_job else None
    return probe, tc, f_t, pd, nz


def start_dco_noise(workdir, corner):
    """benches/pn.py's dco_noise in a background thread (its own code search, nearest
    4.0 GHz at fine 16, on the dco cell with its coils as pn.py builds it); measure_noise
    joins it."""
    import pn  # benches/pn.py (imported here: only the jitter's corners need it)
    job = dict(t0=time.time())

    def run():
        try:
            job["result"] = pn.dco_noise(workdir / "pn", corner,
                                         log=lambda m: print(m if m.startswith("#") else f"# {m}", file=sys.stderr))
        except Exception as err:  # reported by measure_noise: the bench fails
            job["error"] = err
        job["t1"] = time.time()

    job["thread"] = threading.Thread(target=run, daemon=True)
    job["thread"].start()
    return job


def measure_noise(workdir, corner, dco_job):
    """The loop's noise sources through the transistor netlists: the detector's and the
    divider chain's white timing noise (benches/noise_sources.py) and the DCO's phase
    noise at the coarse code nearest 4.0 GHz (dco_job: benches/pn.py dco_noise, impulse
    sensitivity and .noise, started by start_dco_noise). Returns a dict for save_measured."""
    t0 = time.time()
    pdn = noise_sources.detector_noise(workdir / "noise_pd", corner)
    divn = noise_sources.divider_noise(workdir / "noise_div", corner)
    noise_sources.print_edges("detector", pdn["edges"])
    noise_sources.print_edges("divider", divn["edges"])
    t1 = time.time()
    dco_job["thread"].join()
    if "error" in dco_job:
        raise RuntimeError(f"DCO phase noise: {dco_job['error']}")
    dn = dco_job["result"]
    print(f"# noise sources: detector and divider {t1 - t0:.0f} s; DCO {dco_job['t1'] - dco_job['t0']:.0f} s "
          f"(beside the other decks), waited for it {time.time() - t1:.0f} s", file=sys.stderr)
    print(f"# DCO .noise operating points: {dn['noise_ops']}, {dn['noise_ops_gmin']} of them with gmin stepping",
          file=sys.stderr)
    return dict(sigma_pd_s=pdn["sigma_s"], sigma_div_s=divn["sigma_s"], pd_pin_skew_ps=pdn["pin_skew_ps"],
                edges={e["name"]: e["sigma_s"] for e in pdn["edges"] + divn["edges"]},
                dco=dict(f0_hz=dn["f0_hz"], code=dn["code"], pn_1mhz_dbc=dn["pn_1mhz_dbc"], a2=dn["a2"], a3=dn["a3"],
                         sources={k: dict(a2=v["a2"], a3=v["a3"]) for k, v in dn["sources"].items()}))


def jitter_run(probe, pd, nz, workdir, corner):
    """Row jitter_rms: model/noise.py with this corner's measured loop (tracking step, fine
    unit, the register KI2, the proportional step's delay taken as the detector's UPD
    delay: UP is the same latch's other buffer) and the measured sources, the reference's
    -150 dBc/Hz floor; the phase-noise plot by source; and the time-domain check (the
    noise drawn into model/loop.py's loop, TD_FRACTIONS lock frequencies, the DCO's white
    part only). Returns (figures, result)."""
    g = loop_noise.gains_from(probe["kp_trk_hz"], probe["kfine_hz"], REGS["KI2"], t_prop_s=pd["t_upd_ps"] * 1e-12)
    dn = nz["dco"]
    src = loop_noise.make_sources(g, nz["sigma_pd_s"], nz["sigma_div_s"], loop_noise.dco_psd(dn["a2"], dn["a3"]))
    res = loop_noise.jitter(g, src)
    fig = {"jitter_lin_ps": res["total_rms_s"] * 1e12}
    for name in ("dco", "ref", "pd", "div", "dsm", "bb"):
        fig[f"jitter_{name}_ps"] = res["rms_s"][name] * 1e12
    fig["sigma_t_ps"] = res["sigma_x_s"] * 1e12
    fig["k_bb_per_ps"] = res["k_bb"] * 1e-12
    fig["loop_bw_mhz"] = res["bw_hz"] / 1e6
    fig["loop_peak_db"] = res["peak_db"]
    fig["dco_pn_1mhz_dbc"] = dn["pn_1mhz_dbc"]
    fig["pd_sigma_fs"] = nz["sigma_pd_s"] * 1e15
    fig["div_sigma_fs"] = nz["sigma_div_s"] * 1e15
    seq = loop_noise.jitter(g, src, held=False)
    fig["jitter_seq_ps"] = seq["total_rms_s"] * 1e12
    # the time-domain check
    dco = loop_bench.fitted_dco(probe)
    td = []
    for j in range(TD_FRACTIONS):
        # 4.0 GHz at the integrator's mid plus j/TD_FRACTIONS of a unit, in tracking (the
        # delta-sigma's pattern changes with the fraction), whatever the code's own f
        units = 16 + j / TD_FRACTIONS
        d = loop.Dco(**{**dco.__dict__, "f0_hz": F_TARGET_HZ - dco.trk_mid_hz - dco.kfine_hz * units})
        int0 = int(round(units * ONE))
        r = loop_noise.time_domain(d, REGS, int0, nz["sigma_pd_s"], nz["sigma_div_s"], dn["a2"],
                                   n=TD_CYCLES, settle=TD_SETTLE, seed=1 + j)
        td.append(r)
        print(f"# time-domain check, lock {j}/{TD_FRACTIONS} fine unit off the preload: sigma_t "
              f"{r['sigma_x_s'] * 1e12:.3f} ps, jitter {r['rms_s'] * 1e12:.3f} ps "
              f"(sampled {r['rms_seq_s'] * 1e12:.3f}), "
              f"lock held {r['lock_share']:.3f}, hops {r['hops']}", file=sys.stderr)
    fig["jitter_td_ps"] = max(r["rms_s"] for r in td) * 1e12
    fig["sigma_t_td_ps"] = max(r["sigma_x_s"] for r in td) * 1e12
    fig["td_lock_share_min"] = min(r["lock_share"] for r in td)
    # the row carries the worse of the two views: the linearised model sees the delta-sigma
    # as white quantisation noise, the time-domain run its idle patterns (review T5)
    fig["jitter_rms_ps"] = max(fig["jitter_lin_ps"], fig["jitter_td_ps"])
    run = "/".join(Path(workdir).resolve().parts[-3:])
    title = (f"shrewdclock {corner}: phase noise by source at the DCO (4.0 GHz), model/noise.py\n"
             f"sigma_t {fig['sigma_t_ps']:.3f} ps, K_bb {fig['k_bb_per_ps']:.3f}/ps, loop "
             f"{fig['loop_bw_mhz']:.2f} MHz; sources: benches/noise_sources.py, benches/pn.py\n"
             f"bench model, run .../{run}")
    if not loop_noise.plot(res, workdir / "pn_sources.png", title):
        print("# matplotlib not installed: no pn_sources.png", file=sys.stderr)
    return fig, res


def fit_and_run(probe, pd, kicks=None):
    """The fitted model's runs, each hop with its kick (kicks: the hop measurement, or None:
    every kick zero): returns the figures as {name: value}, the forced-hop runs
    [(case, figures)] and the phase hits."""
    dco = loop_bench.fitted_dco(probe)
    dco.kicks_s = kick_table(kicks, pair_steps_units(probe)) if kicks is not None else {}
    flips = flips_from(pd)
    fig = {}
    nohop, latest, slips = dj_nohop(dco, loop_bench.preload_lsb(probe), flips)
    fig["lock_cycles_max"] = latest
    fig["dj_pp_nohop_ps"] = nohop * 1e12
    missing = [c for c in hop_pairs_needed(dco.code0) if c not in probe["coarse_steps_hz"]]
    if missing:
        raise RuntimeError(f"model: the forced hops cross pairs {missing} whose steps were not measured")
    runs = []
    for name, way, n_out in hop_cases(dco.code0):
        runs.append((name, hop_run(dco, dco.code0, flips, way, n_out)[1]))
        fig[f"dj_pp_hop_{name}_ps"] = runs[-1][1]["dj_s"] * 1e12
    # the same hops from the preloaded start the datasheet documents (design review U1): the
    # code's two pairs' measured steps preloaded (PRE_CORR_DN, PRE_CORR_UP), no learning hops
    pre = preload_regs(dco.code0, pair_steps_units(probe))
    for name, way, n_out in hop_cases(dco.code0):
        runs.append((f"pre_{name}", hop_run(dco, dco.code0, flips, way, n_out, regs=pre)[1]))
        fig[f"dj_pp_hop_pre_{name}_ps"] = runs[-1][1]["dj_s"] * 1e12
    fig["dj_pp_hop_ps"] = max(r["dj_s"] for _, r in runs) * 1e12
    fig["dj_pp_ps"] = max(fig["dj_pp_nohop_ps"], fig["dj_pp_hop_ps"])
    fig["hop_pairs"] = len({h["pair"] for _, r in runs for h in r["hop"]})
    fig["hops_min"] = min(r["hops"] for _, r in runs)
    fig["hops_max"] = max(r["hops"] for _, r in runs)
    fig["hop_lock_held"] = int(all(r["held"] for _, r in runs))
    fig["hop_run_max"] = max(r["run"] for _, r in runs)
    hits = phase_hits(dco, loop_bench.preload_lsb(probe), flips)
    fig.update(phase_hit_figures(hits))
    fig["slips"] = slips + sum(r["slips"] for _, r in runs)
    return fig, runs, hits


# ----------------------------------------------------------------------------------
# 3b. A hop's kick (design review T1, issue 13 items 4 and 5)
# ----------------------------------------------------------------------------------

HOPS_PY = HERE / "hops.py"   # the DCO hop measurement (measure_kicks, kick_for_hop)


def _hops_module():
    """benches/hops.py, the DCO's hop measurement; a tree without it fails the bench."""
    if not HOPS_PY.exists():
        raise RuntimeError(f"kicks: {HOPS_PY} (the DCO's hop transient) is missing")
    import hops  # noqa: PLC0415  (benches/hops.py)
    return hops


def kick_table(kicks, steps_units):
    """Dco.kicks_s from a hop measurement `kicks` (benches/hops.py measure_kicks' dict:
    kicks_s by kind and step_units): the kick of every pair's hop up and down by
    hops.kick_for_hop, with the fine bank's jump of the pair's own step (steps_units:
    {pair: the pair's measured coarse step in fine units}; the learned step comes to it;
    pairs not measured take the design HOP_STEP)."""
    hops = _hops_module()
    return {loop.kick_key(c, w): hops.kick_for_hop(kicks, c, w, steps_units.get(c, REGS["HOP_STEP"] / ONE))
            for c in range(63) for w in (1, -1)}


def measure_kicks(workdir, corner, probe):
    """The kicks of this corner's hops (design review T1, issue 13 item 5): this bench's own
    transient of the DCO's hops (benches/hops.py measure_kicks: the extracted DCO with the
    code lines driven as the logic drives them, lines fitted to the zero crossings before
    and after each hop; the fine bank's jump of the lock code's pair), in workdir. Returns
    (the measurement's dict, or None while benches/hops.py is not in this tree, and what
    was done). A failed measurement raises."""
    hops = _hops_module()
    steps = pair_steps_units(probe)
    # the fine bank's jump: the lock code's pair's step at the one-bit pair; at the carry
    # pair (31, 32) its own step where this bench measured it, else the same
    m = hops.measure_kicks(workdir, corner, steps[probe["code"]], carry_step_units=steps.get(hops.CARRY[0]))
    return (kick_record(m),
            f"measured by benches/hops.py in {workdir} ({m['wall_s']:.0f} s, fine jump {m['step_units']} units)")


def kick_record(m):
    """What kick_for_hop reads of a hop measurement: kicks_s and the fine jumps' step_units
    (every key ending so)."""
    return {k: (dict(v) if k == "kicks_s" else v) for k, v in m.items() if k == "kicks_s" or k.endswith("step_units")}


def load_kicks(path):
    """A hop measurement from a file (--kicks by hand, or a run's measured.json "kicks"):
    JSON {"kicks_ps": {kind: ps}, "step_units": S, ...} with the kinds and the step_units
    keys of benches/hops.py's measure_kicks."""
    m = json.loads(Path(path).read_text()) if not isinstance(path, dict) else path
    try:
        rec = {k: v for k, v in m.items() if k.endswith("step_units")}
        rec["kicks_s"] = {k: float(v) * 1e-12 for k, v in m["kicks_ps"].items()}
        if "step_units" not in rec:
            raise KeyError("step_units")
    except (KeyError, TypeError, AttributeError) as err:
        raise ValueError(f"kicks: {path} is not {{\"kicks_ps\": {{kind: ps}}, \"step_units\": S}} ({err})") from None
    return rec


def save_kicks(kicks):
    """load_kicks' form of a hop measurement (kicks_ps in ps)."""
    return {**{k: v for k, v in kicks.items() if k != "kicks_s"},
            "kicks_ps": {k: v * 1e12 for k, v in kicks["kicks_s"].items()}}


def preload_regs(code, steps_units):
    """The preloaded start at `code` (PRELOAD = 1, PRE_C) with the measured steps of its two
    pairs as PRE_CORR_DN and PRE_CORR_UP (model/loop.py corr_of), the registers' defaults
    otherwise."""
    return dict(REGS, PRELOAD=1, PRE_C=code,
                PRE_CORR_DN=loop.corr_of(steps_units[code - 1], REGS["HOP_STEP"]),
                PRE_CORR_UP=loop.corr_of(steps_units[code], REGS["HOP_STEP"]))


def pair_steps_units(probe):
    """{pair: the measured coarse step in fine units}."""
    return {c: v / probe["kfine_hz"] for c, v in probe["coarse_steps_hz"].items()}


def hop_kind(code_before, code_after):
    """A hop's name for the log: `carry` or `one-bit`, the bits that flip, the direction."""
    n = bin(code_before ^ code_after).count("1")
    return f"{'one-bit' if n == 1 else f'carry, {n} bits'} {'up' if code_after > code_before else 'down'}"


# ----------------------------------------------------------------------------------
# 4. cocotb: the logic against the fitted model
# ----------------------------------------------------------------------------------

COCOTB_MODULE = "figures_clkgen"        # tb/figures_clkgen.py
COCOTB_ROWS = ("lock_time_us", "ref_loss_flag_us", "freq_step_flag_us", "relock_us")


def cocotb_figures(dco, workdir):
    """rtl/ (run_cocotb's sources) built on Icarus under workdir/cocotb, then
    tb/figures_clkgen.py run against `dco` (written to dco.json there, named by
    $FIGURES_DCO). Returns (records, {row: worst}, problems, (tests, failed tests)).
    Raises RuntimeError when the build or the simulator fails."""
    from cocotb_tools.runner import get_results, get_runner
    build = (workdir / "cocotb").resolve()
    build.mkdir(parents=True, exist_ok=True)
    dco_file = build / "dco.json"
    dco_file.write_text(figures_cases.dco_to_json(dco))
    out = build / f"{COCOTB_MODULE}.json"
    out.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=run_cocotb.sources(), hdl_toplevel="clkgen", build_args=["-g2012"],
                 timescale=("1ns", "1ps"), build_dir=build, always=True, log_file=build / "build.log")
    xml = runner.test(test_module=COCOTB_MODULE, hdl_toplevel="clkgen", build_dir=build, test_dir=build,
                      seed=1, extra_env={"PYTHONPATH": str(ROOT / "tb"), "FIGURES_DCO": str(dco_file)},
                      results_xml=str(build / f"{COCOTB_MODULE}.xml"), log_file=build / "sim.log")
    tests, failed = get_results(xml)
    records = json.loads(out.read_text()) if out.exists() else []
    worst, problems = figures_cases.worst(records)
    return records, worst, problems, (tests, failed)


def print_phase_hits(hits, fig):
    """The phase hits: a `#` line for each size (both signs, with and without noise), then
    the figures."""
    for ps in PHASE_HIT_PS:
        for sign in (1, -1):
            rs = [r for r in hits if round(r["step_s"] * 1e12) == sign * ps]
            held = sum(r["held"] and r["settle"] is not None for r in rs)
            st = [r["settle"] for r in rs if r["settle"] is not None]
            print(f"# phase hit {sign * ps:+d} ps: held {held}/{len(rs)}, longest run {max(r['run'] for r in rs)}, "
                  f"settled in at most {max(st) if st else '-'} cycles, "
                  f"swing past the twin at most {max(r['overshoot_s'] for r in rs) * 1e12:.2f} ps"
                  + (f" ({len(rs) - len(st)} not settled)" if len(st) < len(rs) else ""), file=sys.stderr)
    for k in ("phase_hit_runs", "phase_hit_held", "phase_hit_dropped", "phase_hit_unsettled",
              "phase_hit_settle_cycles_max", "phase_hit_run_max"):
        print(f"{k} = {fig[k]}")
    print(f"phase_hit_overshoot_ps = {fig['phase_hit_overshoot_ps']:.3f}")
    if "phase_hit_drop_min_ps" in fig:
        print(f"phase_hit_drop_min_ps = {fig['phase_hit_drop_min_ps']:.1f}")
    print(f"# phase hits: longest settling {fig['phase_hit_settle_cycles_max'] * T_REF_S * 1e6:.2f} us",
          file=sys.stderr)


def save_measured(path, corner, probe, tc, f_t, pd, nz=None, kicks=None):
    """The run's transistor figures, for a refit by hand (--refit)."""
    probe = {k: ({str(c): float(v) for c, v in val.items()} if k == "coarse_steps_hz" else
                 (int(val) if k == "code" else float(val))) for k, val in probe.items()}
    path.write_text(json.dumps(dict(corner=corner, probe=probe, tc_ppm_per_c=float(tc),
                                    f_at_temp_hz={str(t): float(f) for t, f in f_t.items()},
                                    pd={k: float(v) for k, v in pd.items()}, noise=nz,
                                    kicks=None if kicks is None else save_kicks(kicks)),
                               indent=1,
                               default=float) + "\n")


def load_measured(path):
    m = json.loads(path.read_text())
    probe = dict(m["probe"], coarse_steps_hz={int(c): v for c, v in m["probe"]["coarse_steps_hz"].items()})
    return probe, m["tc_ppm_per_c"], {float(t): f for t, f in m["f_at_temp_hz"].items()}, m["pd"], m.get("noise")


def load_kicks_measured(path):
    """The hop measurement a run made (its measured.json), or (None, why)."""
    k = json.loads(path.read_text()).get("kicks")
    if k is None:
        return None, f"{path} holds no measured kicks: every kick zero"
    return load_kicks(k), f"measured in the run of {path}"


def step_figures(probe):
    steps = probe["coarse_steps_hz"]
    hop_units = REGS["HOP_STEP"] / ONE
    err = {c: s / probe["kfine_hz"] / hop_units - 1 for c, s in steps.items()}
    worst = max(err, key=lambda c: abs(err[c]))
    return dict(coarse_step_min_mhz=min(steps.values()) / 1e6, coarse_step_max_mhz=max(steps.values()) / 1e6,
                hop_step_err_worst_pct=100 * err[worst]), err


def main():
    ap = argparse.ArgumentParser(description="model bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--dir", default=None)
    ap.add_argument("--refit", default=None,
                    help="by hand: rerun only the model from a run's measured.json (no simulation)")
    ap.add_argument("--kicks", default=None,
                    help='by hand: a hop measurement, JSON {"kicks_ps": {kind: ps}, "step_units": S} '
                         "(benches/hops.py's kinds)")
    ap.add_argument("--model-only", action="store_true", help="by hand: stop before cocotb")
    a = ap.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or a.dir or ROOT / "build" / "runs" / f"model_{a.corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    if (a.refit or a.kicks or a.model_only) and os.environ.get("SIGNOFF_DIR"):
        print("model.py: --refit, --kicks and --model-only are for runs by hand; signoff measures", file=sys.stderr)
        return 1
    if a.refit:
        probe, tc, f_t, pd, nz = load_measured(Path(a.refit))
        kicks, kick_why = load_kicks_measured(Path(a.refit))
        print(f"# refit from {a.refit}: no simulation in this run", file=sys.stderr)
    else:
        try:
            probe, tc, f_t, pd, nz = measure_all(workdir, a.corner)
            kicks, kick_why = measure_kicks(workdir / "kicks", a.corner, probe)
        except (RuntimeError, OSError, ValueError, KeyError, IndexError) as err:
            print(f"model.py: {err}", file=sys.stderr)
            return 1
        save_measured(workdir / "measured.json", a.corner, probe, tc, f_t, pd, nz, kicks)
    if a.kicks:
        kicks, kick_why = load_kicks(a.kicks), f"by hand from {a.kicks}"
    t_meas = time.time() - t_start
    print(f"code_4ghz = {probe['code']}")
    print(f"f16_ghz = {probe['f16_hz'] / 1e9:.6f}")
    print(f"kfine_mhz = {probe['kfine_hz'] / 1e6:.4f}")
    print(f"kp_acq_khz = {probe['kp_acq_hz'] / 1e3:.2f}")
    print(f"kp_trk_khz = {probe['kp_trk_hz'] / 1e3:.2f}")
    print(f"acq_mid_khz = {probe['acq_mid_hz'] / 1e3:.2f}")
    print(f"trk_mid_khz = {probe['trk_mid_hz'] / 1e3:.2f}")
    for c in sorted(probe["coarse_steps_hz"]):
        print(f"coarse_step_{c}_{c + 1}_mhz = {probe['coarse_steps_hz'][c] / 1e6:.4f}")
    sf, _ = step_figures(probe)
    for k, v in sf.items():
        print(f"{k} = {v:.4f}" if "mhz" in k else f"{k} = {v:.2f}")
    for t, f in f_t.items():
        print(f"# f at {t:g} C: {f / 1e9:.6f} GHz", file=sys.stderr)
    print(f"tc_ppm_per_c = {tc:.3f}")
    print(f"pd_offset_ps = {0.5 * (pd['flip0_ps'] + pd['flip1_ps']):.3f}")
    print(f"pd_hyst_ps = {pd['flip1_ps'] - pd['flip0_ps']:.3f}")
    print(f"pd_t_upd_ps = {pd['t_upd_ps']:.1f}")
    if pd["t_upd_ps"] > 0.5 * T_REF_S * 1e12 - 500:
        print("model.py: UPD settles too close to clk_fb's falling edge for the model's one-cycle latency",
              file=sys.stderr)
        return 1
    if nz is not None:
        t_j = time.time()
        try:
            jfig, _ = jitter_run(probe, pd, nz, workdir, a.corner)
        except (RuntimeError, ValueError) as err:
            print(f"model.py: jitter: {err}", file=sys.stderr)
            return 1
        for k, v in jfig.items():
            print(f"{k} = {v:.4f}" if k.startswith(("jitter_", "sigma_", "k_bb")) else f"{k} = {v:.3f}")
        print(f"# jitter: model/noise.py and the time-domain check {time.time() - t_j:.0f} s; "
              f"plot {workdir / 'pn_sources.png'}", file=sys.stderr)
        sys.stdout.flush()
    elif a.corner in JITTER_CORNERS:
        print(f"model.py: jitter: {a.refit} holds no noise measurements: no jitter_rms_ps", file=sys.stderr)
    else:
        print(f"# jitter: measured and computed at {', '.join(JITTER_CORNERS)} only (row jitter_rms)",
              file=sys.stderr)
    print(f"hop_kicks_measured = {int(kicks is not None and not (a.refit or a.kicks))}")
    print(f"# hop kicks: {kick_why}", file=sys.stderr)
    for kind, v in sorted((kicks or {}).get("kicks_s", {}).items()):
        print(f"kick_{kind}_ps = {v * 1e12:.3f}")
    t_m = time.time()
    try:
        fig, runs, hits = fit_and_run(probe, pd, kicks)
    except (RuntimeError, ValueError) as err:
        print(f"model.py: {err}", file=sys.stderr)
        return 1
    for name, r in runs:
        print(f"# forced hops {name} from code {probe['code']}: dj {r['dj_s'] * 1e12:.2f} ps, hops {r['hops']}, "
              f"lock held {r['held']}, longest run {r['run']}, codes {r['codes']}", file=sys.stderr)
        for i, h in enumerate(r["hop"]):
            a_, b_ = (h["pair"], h["pair"] + 1) if h["direction"] > 0 else (h["pair"] + 1, h["pair"])
            print(f"#   hop {i + 1} at cycle {h['cycle']}: {a_} -> {b_} ({h['kind']}), kick {h['kick_s'] * 1e12:+.3f} ps, "
                  f"step {h['step_units']:.3f} units (measured {h['true_units']:.3f}), settled from gear "
                  f"{h['gear_after']}, dj over it {h['dj_s'] * 1e12:.2f} ps, longest run {h['run']}", file=sys.stderr)
            print(f"dj_pp_hop_{name}_{i + 1}_ps = {h['dj_s'] * 1e12:.3f}")
    for k in ("lock_cycles_max", "hop_pairs", "hops_min", "hops_max", "hop_lock_held", "hop_run_max", "slips"):
        print(f"{k} = {fig[k]}")
    for k in ["dj_pp_nohop_ps"] + [f"dj_pp_hop_{name}_ps" for name, _ in runs] + ["dj_pp_hop_ps", "dj_pp_ps"]:
        print(f"{k} = {fig[k]:.3f}")
    print_phase_hits(hits, fig)
    print(f"# model runs (forced hops, phase hits): {time.time() - t_m:.0f} s", file=sys.stderr)
    sys.stdout.flush()
    if a.model_only:
        print(f"# --model-only: no cocotb; wall time {time.time() - t_start:.0f} s", file=sys.stderr)
        return 0
    t_cc = time.time()
    try:
        records, worst, problems, (tests, failed) = cocotb_figures(loop_bench.fitted_dco(probe), workdir)
    except (RuntimeError, OSError, ValueError) as err:
        print(f"model.py: cocotb figures: {err} (logs in {workdir / 'cocotb'})", file=sys.stderr)
        return 1
    for r in records:
        what = f"{r['value']:.3f} us ({r.get('note', '')})" if "value" in r else f"FAILED: {r['error']}"
        print(f"# {r['figure']}, {r['case']}: {what}", file=sys.stderr)
    for k in COCOTB_ROWS:
        if k in worst:
            print(f"{k} = {worst[k]:.3f}")
    print(f"# cocotb figures: {tests} cases, {failed} failed, wall time {time.time() - t_cc:.0f} s",
          file=sys.stderr)
    if problems or failed or tests == 0:
        for p in problems:
            print(f"model.py: {p}", file=sys.stderr)
        if failed and not problems:
            print(f"model.py: {failed} cocotb cases failed (log {workdir / 'cocotb' / 'sim.log'})", file=sys.stderr)
        if tests == 0:
            print("model.py: no cocotb case ran", file=sys.stderr)
        return 1
    print(f"# wall time {time.time() - t_start:.0f} s (transistor figures {t_meas:.0f} s), run folder {workdir}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
