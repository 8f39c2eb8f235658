#!/usr/bin/env python3
"""bbpd bench: the detector and retiming bench of the specification (static phase error).

The detector (bbpd) is driven as in the loop: FB is clk_fb from the real divider chain
(analog/divchain.sp as the loop deck holds it: the re-phase synchroniser, TSPC stages 1
to 4 and the retiming latch, RPH released), into its 30 fF wire and the logic's clock
buffer. ck2g comes from an ideal 2.0 GHz square (srcck, 30 ps edges) through the last
two inverters of the c2c ck2g copy (N 1u / P 2u, then N 2.1u / P 4u: that copy's
strength), so stage 1 and the synchroniser see ck2g's edge, stage 2's Q (CK, the
latch's clock) carries
its real loads (the latch, stage 3's clock input, its own feedback) and falls as it
does in the loop, and the latch's D is stage 4's own Q. REF comes from the reference
pad's edge through the replica path (refbuf), which copies the latch's output stage and
load. UP and UPD carry their loads (benches/bbpd.sp). Every device, the chain and
ck2g's inverters included, carries its mismatch in a signoff sample.

Skew is measured at the sources: the reference's edge into refbuf (REFIN crossing
mid-rail) minus the edge that makes clk_fb (stage 2's Q, xchain.q2, falling through
mid-rail at the latch's pin). The loop bench's src_skew_locked_ps is taken between the
same two nodes (benches/loop.py analyse: its `ref` is refbuf's input, its
`xchain.q2` the same node of the same chain), so this bench's nominal offset_ps is
the loop's locked source skew less what the loop adds (its dithering, its own step).
A negative skew (reference first) must give UP = 1.

Every transient starts from stated node voltages (uic): the chain as it stands after
ck2g's rising edge 8 of its 16 (q1..q4 = 0, 0, 1, 0; divchain.sp counts the edges),
three stage-2 cycles before edge 15, on which stage 2 falls and clk_fb rises (cycle 0);
then every 16 ck2g edges, 8 ns, a cycle. The detector precharged and UP = 1: the
latches' balance points are never the solver's to choose. A two-cycle transient first
estimates CK's edge (d_ck, srcck to CK) and checks that clk_fb rises on it. The flip
skew is found by two binary searches run together, one after UP = 0 and one after
UP = 1: each transient holds, for each search, a preset cycle of +-PRESET_PS skew and
then a test cycle at the middle of the interval still open (four reference cycles in
all). The interval starts at zero skew +- SPAN_PS and nine halvings narrow it to 0.08 ps
(a search that closes on an end of it moves on past that end). Each flip is taken
against CK's edge measured in its own search's test cycles (the mean over its last
three transients): near balance the detector loads clk_fb, and through the latch's
clock device CK, ~0.1 ps otherwise than with REF 100 ps ahead. A last transient
measures the terms, the resolution time and the power at 1 ps either side of the flip.
Runs are bounded by counts: at most 1 + 4 x 10 + 1 transients (1 + 9 + 1 when the first
interval brackets both flips), of 2, 4 and 6 reference cycles.

    python3 benches/bbpd.py --corner typ [--dir RUN] [--mismatch-seed N]

Figures (name = number):
  offset_ps        flip skew at the sources, mean of the two searches: the static phase
                   error (REFIN against CK, each at mid-rail); its terms:
                   offset_ps = sys_path_ps + offset_pin_ps
  flip_after_dn_ps / flip_after_up_ps   the two searches' flip skews
  sys_hyst_ps      flip after UP = 1 minus flip after UP = 0
  d_ref_ps         REFIN to the detector's REF pin, mid-rail to mid-rail (refbuf)
  d_fb_ps          CK to the detector's FB pin, mid-rail to mid-rail (retime)
  sys_path_ps      d_fb_ps - d_ref_ps: the replica path's term in offset_ps (at
                   balance the pins' edges meet, so a replica faster than clk_fb's path
                   by this much needs the reference this much later)
  offset_pin_ps    offset_ps - sys_path_ps: the flip skew at the detector's pins
                   (REF pin minus FB pin, mid-rail), its own offset against these edges
  sys_shape_ps     REF pin minus FB pin crossing a quarter of the supply, less the same
                   at mid-rail: how the two pins' edges differ where the input pair
                   starts to conduct (0 for like edges; the L4 term)
  slope_ref_mv_ps / slope_fb_mv_ps   20-80 % edge rates at the pins
  slope_ck_mv_ps   80-20 % fall rate of CK (stage 2's Q) at the latch's clock pin: the
                   edge that sets d_fb_ps, the term the former stand-in missed
  c_ref_pin_ff / c_fb_pin_ff   charge into each detector pin over its rising edge, over
                   the supply: the pins' loads; sys_load_ff is their difference
  d_ck_ps          the chain's delay, srcck through ck2g's inverters and stages 1 and 2
                   to CK (not a term: the skew starts at CK)
  t_resolve_ps     FB pin's rising edge to XP, XN lying half the supply apart, at 1 ps
                   either side of the flip skew, the later of the two (R9)
  t_upd_ps         the same to UPD's mid-rail crossing (the logic captures it 4 ns on)
  t_upd_far_ps     the same at a large skew (+-PRESET_PS)
  power_mw         the detector's supply power over the timed cycles (alternating)
  refbuf_power_mw  the replica path's supply power over the same cycles

Inside signoff the models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
the run works in $SIGNOFF_DIR. Outside, --mismatch-seed N uses the kit's mos_*_mismatch
section with seed N (a look at the spread; signoff draws its own samples). Exits
non-zero when a simulation fails or the search does not close.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path(__file__).with_suffix(".sp")
# the cells by hand (files of analog/: tspc_div2.sp holds the four stages, retime.sp the
# latch and the synchroniser); inside signoff the bench's `cell` list names each subcircuit
CELLS = ["bbpd", "retime", "refbuf", "tspc_div2"]
CK_NODE = "xchain.q2"   # the retiming latch's clock pin: stage 2's Q (the loop bench's node)

T_CYC_PS = 8000.0      # 125 MHz reference period
T_HALF_PS = 4000.0     # the reference is a square
T_CK2G_PS = 500.0      # ck2g, 2.0 GHz (16 x 125 MHz, the lock)
T_FIRST_PS = 250.0     # srcck's first rising edge: ck2g's edge 9 of the chain's 16 (the deck's .ic)
T_START_PS = T_FIRST_PS + 6 * T_CK2G_PS  # edge 15: the first cycle's source edge (stage 2
                       # falls, clk_fb rises), after three stage-2 cycles from the stated state
EDGE_PS = 30.0         # srcck's ramp, into the c2c copy's last two inverters
REF_EDGE_PS = 30.0     # REFIN's ramp: the reference pad's output, as in the loop deck
PRESET_PS = 100.0      # skew of the preset cycles: a clear decision
SPAN_PS = 20.0         # first interval: zero skew +- SPAN_PS
RESOLUTION_PS = 0.1    # the searches stop at this width: 40 ps / 2^9 = 0.08 ps
TMAX_PS = (10, 5, 3)   # search transients' maximum time step, and the reruns' (see
                       # simulate): 10 ps moved no flip against 5 ps (20 ps moved it 0.1)
TMAX_FINAL_PS = (5, 4, 3)  # the terms' transient: crossings interpolated on 5 ps at most
D_CK_MOVE_PS = 1.0     # CK's edge may differ by this much from its first estimate: the
                       # detector's state (~0.1 ps) and the 10 ps step's grid (~0.3 ps) move
                       # it; more means the chain is not running as stated
READ_AT_PS = 3000.0    # decision read 3 ns after the edge (held by the SR latch)


def ramp_pts(t_mid, edge, lo, hi):
    return [f"{t_mid - edge / 2:.4f}p {lo}", f"{t_mid + edge / 2:.4f}p {hi}"]


def stimulus(offsets_ps):
    """Sources for one transient, cycle k starting at T_k = T_START + k T_CYC (srcck's rising
    mid-rail of ck2g's edge 15, 31, ...: stage 2 falls after it and clk_fb rises); REFIN's
    rising mid-rail at T_k + u_k."""
    n = len(offsets_ps)
    t0 = cycle_starts(n)
    tstop = t0[-1] + READ_AT_PS + 100.0
    # srcck: low at t = 0 (ck2g low), a rising edge every 500 ps from T_FIRST_PS
    ck = ["0 0"]
    t_rise = T_FIRST_PS
    while t_rise - T_CK2G_PS / 2 < tstop:
        ck += ramp_pts(t_rise, EDGE_PS, "0", "{vdd}")
        ck += ramp_pts(t_rise + T_CK2G_PS / 2, EDGE_PS, "{vdd}", "0")
        t_rise += T_CK2G_PS
    ref = ["0 0"]
    for t, u in zip(t0, offsets_ps):
        ref += (ramp_pts(t + u, REF_EDGE_PS, "0", "{vdd}")
                + ramp_pts(t + u + T_HALF_PS, REF_EDGE_PS, "{vdd}", "0"))
    lines = []
    for name, node, pts in (("SCK", "srcck", ck), ("SREF", "refin", ref)):
        body = "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4))
        lines.append(f"V{name} {node} 0 PWL(\n+ {body} )")
    return "\n".join(lines), tstop


def cycle_starts(n):
    return [T_START_PS + k * T_CYC_PS for k in range(n)]


def deck(offsets_ps, measures):
    """Deck text for one transient: REFIN's edge u_k after srcck's in each cycle."""
    stim, tstop = stimulus(offsets_ps)
    text = TEMPLATE.read_text()
    text = text.replace("@STIMULUS@", stim).replace("@TSTOP@", f"{tstop:.0f}p")
    return text.replace("@MEASURES@", "\n".join(measures))


def ck_measures(vdd, cycle=1, tag=""):
    """The chain's delay in cycle CYCLE: CK's (stage 2's Q at the latch's pin) falling
    mid-rail after srcck's rising edge (d_ck_psxTAG), and clk_fb's rise after it
    (d_fbr_psxTAG: the chain in its designed phase makes clk_fb rise on that edge)."""
    t = cycle_starts(cycle + 1)[cycle]
    return [f"meas tran tck{tag} when v({CK_NODE})={vdd / 2} fall=1 td={t - 500:.1f}p",
            f"meas tran tfbr{tag} when v(fb)={vdd / 2} rise=1 td={t - 500:.1f}p",
            f"let d_ck_psx{tag} = (tck{tag} - {t * 1e-12:.6e}) * 1e12", f"print d_ck_psx{tag}",
            f"let d_fbr_psx{tag} = (tfbr{tag} - tck{tag}) * 1e12", f"print d_fbr_psx{tag}"]


def chain_delay_of(fig, tag=""):
    """d_ck from a transient's figures, with the check that clk_fb rose on that edge."""
    d, dfb = fig.get(f"d_ck_psx{tag}"), fig.get(f"d_fbr_psx{tag}")
    if d is None or dfb is None:
        print("bbpd: CK's or clk_fb's edge was not measured", file=sys.stderr)
        sys.exit(1)
    if not 0 < dfb < 400:
        print(f"bbpd: clk_fb did not rise on the expected edge of CK ({dfb:.1f} ps after it): "
              "the chain is not in its stated phase", file=sys.stderr)
        sys.exit(1)
    return d


def decision_measures(idx):
    t0 = cycle_starts(max(idx) + 1)
    return [f"meas tran dec_{i} find v(up) at={t0[i] + READ_AT_PS:.1f}p" for i in idx]


def simulate(text, workdir, corner, name, fatal=True, tmaxes=TMAX_PS):
    """Run one transient at the first maximum step of TMAXES. ngspice now and then stops
    at a source breakpoint with 'Timestep too small'; the same deck is then rerun at a
    smaller maximum step, which only adds accuracy."""
    for tmax in tmaxes:
        try:
            out = spice.run(text.replace("@TMAX@", f"{tmax}p"), workdir, corner, CELLS,
                            seed=SEED, name=name)
            return spice.figures(out)
        except RuntimeError as err:
            if "Timestep too small" in str(err) and tmax != tmaxes[-1]:
                print(f"# {name}: timestep too small at {tmax} ps maximum step, rerun smaller")
                continue
            print(err, file=sys.stderr)
            if not fatal:
                return None
            sys.exit(1)


def decisions(fig, idx, vdd):
    missing = [i for i in idx if f"dec_{i}" not in fig]
    if missing:
        print(f"bbpd: decision not measured in cycles {missing}", file=sys.stderr)
        sys.exit(1)
    return [fig[f"dec_{i}"] > vdd / 2 for i in idx]


def search_transient(points0, points1, workdir, corner, vdd, name, d_ck):
    """One transient: (preset, test) pairs, after UP = 0 for POINTS0, after UP = 1 for
    POINTS1 (offsets from srcck's edge). Returns the decisions and the chain's delay in
    each test cycle."""
    offs, idx0, idx1 = [], [], []
    for s in points0:
        offs += [d_ck + PRESET_PS, s]
        idx0.append(len(offs) - 1)
    for s in points1:
        offs += [d_ck - PRESET_PS, s]
        idx1.append(len(offs) - 1)
    tests = idx0 + idx1
    m = decision_measures(tests)
    for i in tests:
        m += ck_measures(vdd, i, f"_{i}")
    fig = simulate(deck(offs, m), workdir, corner, name)
    return (decisions(fig, idx0, vdd), decisions(fig, idx1, vdd),
            [chain_delay_of(fig, f"_{i}") for i in tests])


def chain_delay(workdir, corner, vdd):
    """A two-cycle transient: the chain's delay, srcck to CK (ps), in its second cycle,
    where the search's first test cycle sits: the first estimate, which centres the
    searches and places the presets. With REF 100 ps ahead the detector loads clk_fb,
    and through the latch's clock device CK, a little otherwise than near balance
    (~0.1 ps at typ), so the flips are taken against CK's edge in their own test
    cycles (flip_search)."""
    fig = simulate(deck([PRESET_PS, PRESET_PS], ck_measures(vdd, 1)), workdir, corner, "ck")
    return chain_delay_of(fig)


def flip_search(workdir, corner, vdd):
    """Both searches at once, in offsets u of REFIN's edge from srcck's; returns the flip
    offsets after UP = 0 and after UP = 1, CK's edge (srcck to CK) in each search's test
    cycles near its flip (the mean over its last three transients, which share the flip's
    time grid), and the first estimate of it (ps). The interval
    starts at zero skew +- SPAN_PS; a search that closes on one of its ends has not
    bracketed its flip, and its interval moves on past that end."""
    d_ck = chain_delay(workdir, corner, vdd)
    start = [d_ck - SPAN_PS, d_ck + SPAN_PS]
    win = [list(start), list(start)]
    npass = 0
    d_near = [[], []]
    for moves in range(4):
        while any(w[1] - w[0] > RESOLUTION_PS for w in win):
            mids = [(w[0] + w[1]) / 2 for w in win]
            up0, up1, d = search_transient([mids[0]], [mids[1]], workdir, corner, vdd,
                                           f"search{npass}", d_ck)
            npass += 1
            if max(abs(x - d_ck) for x in d) > D_CK_MOVE_PS:
                print(f"bbpd: the chain's delay moved between transients or cycles: {d_ck} {d}",
                      file=sys.stderr)
                sys.exit(1)
            for k in range(2):
                d_near[k].append(d[k])
            for w, m, u in zip(win, mids, (up0[0], up1[0])):
                if w[1] - w[0] > RESOLUTION_PS:
                    w[0 if u else 1] = m
        moved = False
        for k, w in enumerate(win):
            if w[1] >= start[1] - RESOLUTION_PS:
                print(f"# search {k} closed on its upper end {start[1]:.1f} ps: moved on")
                win[k], moved = [start[1], start[1] + 4 * SPAN_PS], True
            elif w[0] <= start[0] + RESOLUTION_PS:
                print(f"# search {k} closed on its lower end {start[0]:.1f} ps: moved on")
                win[k], moved = [start[0] - 4 * SPAN_PS, start[0]], True
        if not moved:
            d0, d1 = (sum(x[-3:]) / len(x[-3:]) for x in d_near)
            return (win[0][0] + win[0][1]) / 2, (win[1][0] + win[1][1]) / 2, d0, d1, d_ck
        start = [min(w[0] for w in win), max(w[1] for w in win)]
    print(f"bbpd: the flip was not bracketed: {win}", file=sys.stderr)
    sys.exit(1)


def final_run(workdir, corner, vdd, flip0, flip1, d_ck, internals=True):
    """Terms, resolution and power in the cycles 1 ps either side of the flip."""
    half = vdd / 2
    plan = [
        ("warm", d_ck - PRESET_PS),          # UP = 1
        ("near_dn", flip1 + 1.0),                # after UP = 1 -> UP = 0
        ("near_up", flip0 - 1.0),                # after UP = 0 -> UP = 1
        ("far_dn", d_ck + PRESET_PS),        # after UP = 1 -> UP = 0
        ("far_up", d_ck - PRESET_PS),        # after UP = 0 -> UP = 1
    ]
    t0 = cycle_starts(len(plan))
    at = {name: t for (name, _), t in zip(plan, t0)}
    m = []
    for name in ("near_dn", "near_up", "far_dn", "far_up"):
        td = at[name] - 500
        m += [f"meas tran tfb_{name} when v(fbp)={half} rise=1 td={td:.1f}p",
              f"meas tran tupd_{name} when v(upd)={half} cross=1 td={at[name]:.1f}p",
              f"let dupd_{name} = (tupd_{name} - tfb_{name}) * 1e12",
              f"print dupd_{name}"]
    for name in ("near_dn", "near_up"):
        ta, td = at[name], at[name] - 500
        m += [f"meas tran dec_{name} find v(up) at={ta + READ_AT_PS:.1f}p",
              f"meas tran tck_{name} when v({CK_NODE})={half} fall=1 td={td:.1f}p",
              f"meas tran tc8_{name} when v({CK_NODE})={0.8 * vdd} fall=1 td={td:.1f}p",
              f"meas tran tc2_{name} when v({CK_NODE})={0.2 * vdd} fall=1 td={td:.1f}p",
              f"meas tran tin_{name} when v(refin)={half} rise=1 td={td:.1f}p",
              f"meas tran tref_{name} when v(refp)={half} rise=1 td={td:.1f}p",
              f"meas tran tql_{name} when v(refp)={0.25 * vdd} rise=1 td={td:.1f}p",
              f"meas tran tfl_{name} when v(fbp)={0.25 * vdd} rise=1 td={td:.1f}p",
              f"meas tran tr2_{name} when v(refp)={0.2 * vdd} rise=1 td={td:.1f}p",
              f"meas tran tr8_{name} when v(refp)={0.8 * vdd} rise=1 td={td:.1f}p",
              f"meas tran tf2_{name} when v(fbp)={0.2 * vdd} rise=1 td={td:.1f}p",
              f"meas tran tf8_{name} when v(fbp)={0.8 * vdd} rise=1 td={td:.1f}p",
              f"meas tran qref_{name} integ i(vpref) from={td:.1f}p to={ta + 1000:.1f}p",
              f"meas tran qfb_{name} integ i(vpfb) from={td:.1f}p to={ta + 1000:.1f}p",
              f"let d_ref_{name} = (tref_{name} - tin_{name}) * 1e12",
              f"let d_fb_{name} = (tfb_{name} - tck_{name}) * 1e12",
              f"let shape_{name} = ((tql_{name} - tfl_{name}) - (tref_{name} - tfb_{name})) * 1e12",
              f"let sref_{name} = {0.6 * vdd * 1e3} / ((tr8_{name} - tr2_{name}) * 1e12)",
              f"let sfb_{name} = {0.6 * vdd * 1e3} / ((tf8_{name} - tf2_{name}) * 1e12)",
              f"let sck_{name} = {0.6 * vdd * 1e3} / ((tc2_{name} - tc8_{name}) * 1e12)",
              f"let cref_{name} = qref_{name} / {vdd} * 1e15",
              f"let cfb_{name} = qfb_{name} / {vdd} * 1e15"]
        m += [f"print {v}_{name}" for v in ("d_ref", "d_fb", "shape", "sref", "sfb", "sck", "cref", "cfb")]
    if internals:
        m.append("let xsplit = abs(v(xdut.xp) - v(xdut.xn))")
        for name in ("near_dn", "near_up"):
            m += [f"meas tran tsa_{name} when xsplit={half} rise=1 td={at[name]:.1f}p",
                  f"let dsa_{name} = (tsa_{name} - tfb_{name}) * 1e12",
                  f"print dsa_{name}"]
    p0, p1 = at["near_dn"] - 500, at["far_up"] + T_CYC_PS - 500
    m += [f"meas tran iavg avg i(vdd) from={p0:.1f}p to={p1:.1f}p",
          f"meas tran iavgrb avg i(vrb) from={p0:.1f}p to={p1:.1f}p",
          f"let power_mwx = -iavg * {vdd} * 1e3", "print power_mwx",
          f"let refbuf_power_mwx = -iavgrb * {vdd} * 1e3", "print refbuf_power_mwx"]
    # the power window runs to the fifth cycle's end: one more (warm) cycle closes it
    offs = [u for _, u in plan] + [d_ck + PRESET_PS]
    return simulate(deck(offs, m), workdir, corner, "final",
                    fatal=not internals, tmaxes=TMAX_FINAL_PS)


def mean(fig, key):
    vals = [fig.get(f"{key}_{n}") for n in ("near_dn", "near_up")]
    return None if None in vals else sum(vals) / 2


def main():
    global SEED
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--dir", default=None)
    ap.add_argument("--mismatch-seed", type=int, default=None)
    a = ap.parse_args()
    SEED = a.mismatch_seed or 1
    if a.mismatch_seed is not None and not os.environ.get("SIGNOFF_HEADER"):
        plain = spice.corner_header

        def mismatch_header(corner, seed=1):
            p = spice.CORNERS[corner]["process"]
            return plain(corner, seed).replace(f"cornerMOSlv.lib mos_{p}\n",
                                               f"cornerMOSlv.lib mos_{p}_mismatch\n")
        spice.corner_header = mismatch_header
    tag = f"_mm{a.mismatch_seed}" if a.mismatch_seed is not None else ""
    workdir = Path(os.environ.get("SIGNOFF_DIR") or a.dir
                   or ROOT / "build" / "runs" / f"bbpd_{a.corner}{tag}")
    vdd = spice.corner_vdd(a.corner)

    u0, u1, d_ck0, d_ck1, d_ck = flip_search(workdir, a.corner, vdd)
    fig = final_run(workdir, a.corner, vdd, u0, u1, d_ck)
    if fig is None:
        # an extracted netlist may not keep the internal node names: measure without them
        print("# final: internal nodes not found, t_resolve_ps left out")
        fig = final_run(workdir, a.corner, vdd, u0, u1, d_ck, internals=False)
    if fig.get("dec_near_dn", vdd) > vdd / 2 or fig.get("dec_near_up", 0) < vdd / 2:
        print("bbpd: decisions at 1 ps either side of the flip skew disagree with the search",
              file=sys.stderr)
        return 1
    terms = {k: mean(fig, k) for k in ("d_ref", "d_fb", "shape", "sref", "sfb", "sck", "cref", "cfb", "dsa")}
    upd = [fig.get(f"dupd_{n}") for n in ("near_dn", "near_up")]
    upd_far = [fig.get(f"dupd_{n}") for n in ("far_dn", "far_up")]
    missing = [k for k, v in terms.items() if v is None and k != "dsa"]
    if missing or None in upd or None in upd_far or "power_mwx" not in fig:
        print(f"bbpd: a timing, charge or power measure failed {missing}", file=sys.stderr)
        return 1
    # the flips against CK's edge in their own test cycles, as the search's transients place
    # it (the final transient's finer steps place CK's edge and the flips alike, 0.3 ps apart)
    flip0, flip1 = u0 - d_ck0, u1 - d_ck1
    offset = (flip0 + flip1) / 2
    sys_path = terms["d_fb"] - terms["d_ref"]
    print(f"flip_after_dn_ps = {flip0:.3f}")
    print(f"flip_after_up_ps = {flip1:.3f}")
    print(f"offset_ps = {offset:.3f}")
    print(f"sys_hyst_ps = {flip1 - flip0:.3f}")
    print(f"d_ref_ps = {terms['d_ref']:.3f}")
    print(f"d_fb_ps = {terms['d_fb']:.3f}")
    print(f"sys_path_ps = {sys_path:.3f}")
    print(f"offset_pin_ps = {offset - sys_path:.3f}")
    print(f"sys_shape_ps = {terms['shape']:.3f}")
    print(f"slope_ref_mv_ps = {terms['sref']:.2f}")
    print(f"slope_fb_mv_ps = {terms['sfb']:.2f}")
    print(f"slope_ck_mv_ps = {terms['sck']:.2f}")
    print(f"c_ref_pin_ff = {terms['cref']:.2f}")
    print(f"c_fb_pin_ff = {terms['cfb']:.2f}")
    print(f"sys_load_ff = {terms['cref'] - terms['cfb']:.3f}")
    print(f"d_ck_ps = {(d_ck0 + d_ck1) / 2:.2f}")
    if terms["dsa"] is not None:
        print(f"t_resolve_ps = {max(fig['dsa_near_dn'], fig['dsa_near_up']):.1f}")
    print(f"t_upd_ps = {max(upd):.1f}")
    print(f"t_upd_far_ps = {max(upd_far):.1f}")
    print(f"power_mw = {fig['power_mwx']:.4f}")
    print(f"refbuf_power_mw = {fig['refbuf_power_mwx']:.4f}")
    print(f"# run folder: {workdir}")
    return 0


SEED = 1

if __name__ == "__main__":
    sys.exit(main())
