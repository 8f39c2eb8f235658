# rtl/ module headers before issue 20 part D item 9

Issue 20 part D item 9 cut the header of each module of rtl/ to two to four sentences
of purpose and operation, and the comments inside to short labels or a hazard's reason.
Below is the text that stood in rtl/ at commit 04ba5f0 before item 9 cut it: each
module's former header as it was, then the comments of its body that were cut or
shortened. Its equations, states, history and review references are
kept here; docs/blocks/logic.md is the block's page. The cut changed comments only:
`make synth` (tb/synth.sh, 2026-12-23) gives clkgen the same statistics on 04ba5f0 and
after the cut (cells = 11232, flops = 2153, area_um2 = 197358.0336), and `make cocotb`
passes its 73 tests after it.

## clkgen

```
// clkgen: top of shrewdclock's logic: the loop core, band search, monitor,
// self-test, watchdog, re-phase with its time-out, and the APB register block.
//
// Clock domains:
//   clk_fb  loop core (seq, loop_filter, gear_window, dsm, lock_detect,
//           band_search, monitor, selftest) and regs' clk_fb side;
//           125 MHz locked, timed at 6.25 ns
//   clk_ref raw reference: rephase, the ref/4 divider, the watchdog
//   pclk    APB (regs) and rph_timeout, which must keep running when the
//           reference and clk_fb stop (case 1: >= 50 MHz keeps the lost
//           reference flag under 4 us)
// Resets: rst_n comes from en, asserts at once and is released into each
// domain through sync2. The loop core's reset is en's AND the watchdog's
// (wd_rst_n, R5), so a stopped clk_fb restarts the core from START; regs'
// clk_fb side, refdiv4_sync and the watchdog's own clk_fb counter see en
// alone. rst_p_n is the APB's PRESETn: the registers keep what software wrote
// while en is low (write the registers, then raise en).
// UPD is captured in ONE flop on clk_fb's falling edge, 4 ns after the
// detector's decision, and fanned out from there (R9).
// Outputs: registers of clk_fb, except
//   rph      rephase's RPH (clk_ref register) AND NOT rph_timeout's kill (pclk
//            register; they never change together): the chain runs again when
//            a re-phase outlives the reference (case 1)
//   c        a mux of registers: selftest's override while c_ovr_valid, the
//            band search's code while seq searches, else loop_filter's code
//   spine_en lock OR the static override (R12)
//   APB      regs' (prdata, pslverr combinational from the bus)
// Reset state: parked (acq = trk = 0), C = 32, F mid (16 units), integrator
// 16.0, RPH high (the chain held while en is low).
```

Body comments cut or shortened (- before, + after):

```diff
-  output logic        spine_en,                // spine gate enable (R12)
+  output logic        spine_en,                // spine gate enable: lock, or the override
-  output logic        clk_valid,               // fabric clock valid: lock, count whole and in its window (R12)
+  output logic        clk_valid,               // fabric clock valid: lock, count whole and in its window
-  logic        ride;          // lock_detect: a run of RUN_RIDE while locked (T7)
+  logic        ride;          // lock_detect: a run of RUN_RIDE while locked
-  logic [7:0]  cfg_pre_corr_dn, cfg_pre_corr_up;   // preloaded learned steps (U1)
+  logic [7:0]  cfg_pre_corr_dn, cfg_pre_corr_up;   // preloaded learned steps
-  // R9: UPD captured once, on the falling edge, 4 ns after the decision.
+  // UPD captured once, on the falling edge: 4 ns after the detector's decision.
-  // Case 1: a re-phase that no reference edge ends is released by a time-out on pclk.
+  // A re-phase that no reference edge ends is released by a time-out on pclk.
-    .check        ((ld_enable & ~ld_hold) | ld_ride),   // tracking, and a ride (lock held: T7)
+    .check        ((ld_enable & ~ld_hold) | ld_ride),   // tracking, and a ride (lock held)
-  // R5: clk_fb stopped for WD_CYCLES reference cycles resets the loop core.
+  // clk_fb stopped for WD_CYCLES reference cycles resets the loop core.
-  // R12: the spine runs only at lock, unless the register forces it open; the
+  // The spine runs only at lock, unless the register forces it open; the
```

## seq

```
// seq: start-up and gear sequencer.
//
// Cold start, after the synchronised release of rst_fb_n (en, or the watchdog):
//   START (waits for regs' cfg_valid: the clk_fb copy of the registers holds
//   what was written) -> LOAD (preload registers, or mid codes C = 32 and 16.0
//   units when PRELOAD = 0) -> SETTLE (parked, SETTLE_CYCLES)
//   -> SEARCH (band search, C = band_search's trial code; skipped when
//   PRELOAD = 1) -> SLOAD (the found code loaded with the integrator at 16.0)
//   -> NOBAND instead of the re-phase when band_search found no band in reach
//   (its no_band): parked (gear 3, ACQ = TRK = 0) at the nearer end code, which
//   SLOAD loaded, no re-phase, no lock; it stays there until the loop core's
//   next reset (en low and high again, or the watchdog): a new search needs a
//   new en. Status: STATUS.NO_BAND (band_search keeps it), FLAGS.NO_BAND and
//   STATUS.SEQ_STATE = 14. (Before: the loop ran on from the end code, a DCO
//   far off locked on the phase criteria and opened the spine gate; R12, R1.)
//   -> re-phase: RPH_REQ (request to rephase, loop parked; gear 0 starts as soon
//   as rph_done arrives, rephase ends its handshake on its own; RPH_WAIT first
//   when the last handshake has not ended yet)
//   -> G0 -> G1 -> G2 (tracking, lock detection; the learning hops before the
//   lock, below), and from G2 the settling states HOP0, HOP and RIDE.
// Gear shifts (design review L3): gear_window closes a window every 2^WIN_LOG2
// cycles in gears 0 and 1; at a window's end the sequencer steps on when the
// gear has run G_MIN cycles and the window alternated, or when it has run
// G_MAX cycles. In gear 0 a step first halves the gains (level 0 ..
// G0_STEPS: KP0 >> level, KI0 >> level), so the phase handed on shrinks with
// each step; after the last level it goes to gear 1. Each step (shift = 1 for
// that edge) loads the integrator with the window's mean.
// In G2 a coarse hop (seen on loop_filter's hop flop, the edge after it) starts
// its settling with the run monitor blanked and the lock flag held (R3): when
// its step was learned (hop_known) HOP, gear 1, back to G2 on gear 1's shift
// rule; else HOP0 first, gear 0's levels from level 0 with no centring (its
// digital proportional takes the step's error, up to +-8 units), then HOP. The
// shift from HOP to G2 has loop_filter learn the pair's step (learn).
// Ride-through (T7, U2): in G2 a run of RUN_RIDE while locked (lock_detect's ride)
// goes to RIDE: gear 0's levels from the last (KP0 >> G0_STEPS: a run of RUN_RIDE
// leaves a small hit a few ps) with the integrator held (loop_filter's ride) and no
// centring, the lock flag held and the run monitor blanked (ld_hold); while the
// ride's run goes on (lock_detect's ride_esc) the level steps down, doubling the
// gain; back to G2 after gear 0's last level on its shift rule (its G0_MAX
// timeout waits while a run of RUN_RIDE goes on: a large hit not yet crossed). On the edge into RIDE (ride_go) loop_filter sets the integrator to
// tracking's mean (before the run moved it): a phase hit moved no frequency.
// lock_detect still counts the ride's run (ld_ride): a run it can't end, or a
// count outside its window, drops the lock (lost) and re-phases.
// Learning hops before the lock (issue 13 item 6, review T2): in G2, while the
// lock is not yet allowed (lock_en low), each window that would raise it
// (lock_detect's ready: the loop has settled at this code) takes the next step:
// at the lock code c0, a hop up across (c0, c0 + 1) when that pair is not
// learned and the hop lands inside the fine range (loop_filter's can_up), then
// the hop back down; then a hop down across (c0 - 1, c0) (can_dn) and back up.
// Each hop is a loop_filter hop in tracking (force_up, force_dn the edge
// after), settles as any other hop (HOP0 from the level before gear 0's last
// when its pair is not learned, then HOP) and is learned at the shift back to G2. When no step is left (lrn = 4),
// lock_set has the lock rise at once. LEARN_SKIP = 1 (the loop bench after a
// preload) skips it all; a re-phase starts it again, for the pairs not known.
// A hop after the lock across a pair not learned yet settles from gear 0's
// last level (KP0 >> G0_STEPS, 1 unit), not level 0's 8 units (T2).
// Loss of lock (lost: a run of RUN_MAX, or the frequency count outside its
// window): re-acquire from the kept codes: re-phase, G0 (from level 0), G1, G2
// (second review, case 3: gear 0 after every re-phase).
// Lost reference (monitor's ref_lost), from any state but the band search
// (band_search has its own freeze): LOST, parked (integrator, coarse code and
// hops frozen, the DSM frozen by dsm_freeze, ACQ = TRK = 0), no re-phase
// requested (a request in progress is dropped); when ref_lost falls (after
// fresh ref/4 edges), re-phase and relock from the kept codes.
// Self-test (selftest's open_req, taken in G0, G1, G2, HOP0, HOP or RIDE): ST, parked as in
// LOST (C may be overridden by selftest meanwhile), open_ack high; when open_req
// falls, re-phase and relock from the kept codes.
// mon_restart is high while the monitor's frequency window must start again:
// every parked state but ST (the self-test reads the counts), and for the first
// cycle of G1 after G0, so that the count that gates the lock leaves out the
// pull-in: a window from the re-phase carried gear 0's own phase movement (a
// clk_fb cycle or more from a DCO 30 MHz off), which at slow dropped a lock
// flag on the partial count (docs/notes/lock-partial-count-slow.md). Gear 1
// runs at least 16 cycles and gear 2's first lock window 32, so the first slice
// (at most 37 cycles) is in before the phase criteria can raise the lock. A
// hop's settling (HOP0, HOP) keeps the window (the lock is held through it).
// Not built: the failed-relock return to band search.
// Outputs are registers and change on the clk_fb rising edge.
// Clock: clk_fb. Reset: rst_fb_n (parked, START).
```

Body comments cut or shortened (- before, + after):

```diff
-      S_SLOAD:    if (no_band) state_d = S_NOBAND;     // no band: no loop, no lock (R12)
+      S_SLOAD:    if (no_band) state_d = S_NOBAND;     // no band: no loop, no lock
-        lrn <= 3'd0;                     // a re-phase: learn what the table lacks (U1: never skipped)
+        lrn <= 3'd0;                     // a re-phase: learn what the table lacks
-        level <= cfg_g0_steps;          // U2: a run of RUN_RIDE leaves a few ps: the last level first
+        level <= cfg_g0_steps;          // a run of RUN_RIDE leaves a few ps: the last level first
-        // an unlearned hop settles from gear 0's last level after the lock (T2), from the
+        // an unlearned hop settles from gear 0's last level after the lock, from the
```

## loop_filter

```
// loop_filter: proportional-integral filter of the detector's decision UPD,
// with three gears, and the coarse hop on fine overflow.
//
// UPD = 1: the reference edge came first (the DCO is slow); it raises the code.
//   s[n]       = +1 if upd_q else -1
//   int[n+1]   = int[n] + s[n] * KI(gear)           fine units x 2^FRAC_BITS
//   prop[n]    = s[n] * KP0 in gear 0, else 0       whole fine units, added to F by dsm
//   in gear 0 both gains are shifted down by seq's level: KP0 >> level, KI0 >> level
//   at a gear step (shift): int[n+1] = win_mean     the window's mean carried across (L3)
//   fine overflow (int[n+1] above FINE_UNITS - M or below M, M = CENTRE_MARGIN
//   in gear 0 of the acquisition (fine centring before tracking), 0 in the other
//   gears and in a hop's settling):
//     C[n+1]   = C[n] +- 1 (saturating 0..63)       C + 1 raises the DCO frequency
//     int[n+1] = int[n+1] -+ S(pair)                keeps the frequency across the hop
//   hop_shift = -S(pair) up, +S(pair) down, on the hop's edge (else 0): gear_window
//   moves its window's sum by it, so its mean stays in one code (R3)
// Learned hop step (design review R3, second review case 2): the pair (p, p+1)
// the hop crosses (p = C up, C - 1 down) has the step
//     S(pair)  = max(0, HOP_STEP + 2^7 corr)         corr from the table, else the
//                                                   last correction learned (any pair: the
//                                                   corner's offset; 0 until one is learned)
// The table holds the LEARN_PAIRS most recent pairs: valid, pair, corr (7-bit
// signed, 1/8 fine unit: -8.0 .. +7.875 units). A hop in gear 2 keeps its pair,
// direction and the integrator before it (sum: the tracking loop's frequency);
// any other hop drops it. The hop settles (seq: from gear 0 when the pair is
// not in the table, else in gear 1) and at the shift back to gear 2 (learn) the
// window's mean is where the hop should have put the integrator:
//     S        = sum - win_mean (up), win_mean - sum (down)
//     corr     = clip((S - HOP_STEP + 2^6) >>> 7, -64, 63)
// written to the pair's entry (the first that holds it) or else to the entry
// the pointer names (the oldest), which then moves on. hop_known tells seq
// whether the hop's step came from the table. load empties the table, but for a
// preload's measured steps of its code's two pairs (load_corr_dn, load_corr_up: U1).
// Cost: 4 x (1 + 6 + 7) table + 2 pointer + 28 pending (valid, pair, direction,
// 20-bit sum) + 1 hop_known = 87 flops.
// Ride-through (T7): the mean of the integrator in tracking,
//     avg[n+1] = avg[n] + int[n] - avg[n] / 2^AVG_LOG2   in gear 2 (else int[n+1] 2^AVG_LOG2)
// (first order, 2^7 = 128 cycles) is where the integrator goes on the edge seq
// enters RIDE (ride_go): the run that started the ride moved the integrator off
// the frequency, a phase hit moved none. In RIDE (ride) the integral step is 0:
// gear 0's digital proportional alone takes the hit, and no hop can happen.
// A ride that follows another with no good window between (ride_keep: a
// frequency step, not a hit) keeps the integrator instead.
// Cost: 23 flops.
// gear: 0 pull-in (KI0, digital KP0), 1 acquisition (KI1), 2 tracking (KI2),
// 3 park (integrator and coarse code frozen). The analog proportional cell
// (ACQ, TRK) is set by seq from the same gear. model/loop.py (Logic.edge) is
// the same filter in Python.
// upd_q is the ONE flop that captured UPD on clk_fb's falling edge (clkgen);
// the integrator moves on the next rising edge: latency exactly one cycle (R9).
// Clock: clk_fb. Reset: rst_fb_n (C = 32, integrator 16.0 units, table empty).
```

Body comments cut or shortened (- before, + after):

```diff
-  output logic signed [19:0] hop_shift,     // this edge's hop: -S up, +S down, else 0 (gear_window, R3)
+  output logic signed [19:0] hop_shift,     // this edge's hop: -S up, +S down, else 0 (gear_window)
-  localparam int AVG_LOG2 = 7;
-  localparam logic signed [19:0] LEARN_MARGIN = 20'sd2048;  // 2 units: a learning hop's landing inside the range (model/loop.py)  // tracking's mean integrator: first order over 2^7 cycles (model/loop.py AVG_LOG2)
+  localparam int AVG_LOG2 = 7;  // tracking's mean integrator: first order over 2^7 cycles (model/loop.py AVG_LOG2)
+  localparam logic signed [19:0] LEARN_MARGIN = 20'sd2048;  // 2 units: a learning hop's landing inside the range (model/loop.py)
-    // gear 0's centring hops (acquisition): a pair in the table by its measured step (U1: a
-    // preloaded start's first hops), any other by HOP_STEP alone (with the last correction a
-    // relock after the learning hopped more and locked later: docs/notes/loop-learn-before-lock.md)
+    // gear 0's centring hops: a pair in the table by its measured step, any other by HOP_STEP
+    // alone (the last correction made relocks hop more: docs/notes/loop-learn-before-lock.md)
-  // The step this edge's hop takes (before the clamp): gear_window moves its sum by it,
-  // so a window across the hop averages in the new code (R3). Only when the hop is taken.
+  // the step this edge's hop takes (before the clamp), for gear_window; only when taken
-      // the table empties, but for a preload's measured steps of the code's two pairs (U1):
+      // the table empties, but for a preload's measured steps of the code's two pairs:
```

## gear_window

```
// gear_window: watches the decisions and the integrator in windows of
// 2^SHIFT_WIN_LOG2 cycles while gear 0 or 1 runs, so that seq shifts gear only
// once the decisions alternate, and the integrator carries its recent mean
// across the shift (design review L3; architecture, loop_filter).
//
//   over one window of W = 2^cfg_win_log2 edges:
//     sum      = sum of int_q                    (the integrator before each edge)
//     ups      = UP decisions in the window
//     maxrun   = longest run of equal decisions  (a run may start in the window before)
//   at the window's last edge (registered, valid for one cycle as win_done):
//     win_mean = clip(sum >> cfg_win_log2, 0, 32.0 units)
//     win_alt  = maxrun <= cfg_shift_run and |2 ups - W| <= W/2
// A coarse hop on an edge of the window (loop_filter's hop_shift: the integrator
// moved by -S up, +S down) also moves the samples summed so far, this edge's
// included, into the new code's frame (design review R3): in effect
//     sum     += hop_shift x (samples so far)
// so a window that spans a hop averages the integrator in one code; without it
// the mean handed to the next gear was off by up to a coarse step. Built without
// the multiplier (a 20 x 6 bit one cost ~660 cells): the sum is kept in the
// window's first code, each sample less dsh (the shifts of the hops before it in
// the window), and the mean moved by the window's whole shift at its end:
//     win_mean = clip((sum of (int_q - dsh)) >> cfg_win_log2 + dsh_end, 0, 32.0)
// which is the same number (a whole dsh_end x W comes out of the floor exactly).
// clear restarts the window (a shift, a change of state, gear 2 or park).
// Clock: clk_fb. Reset: rst_fb_n (empty window).
```

## dsm

```
// dsm: first-order delta-sigma of the integrator's fraction at the reference
// (clk_fb) rate, and the fine bank's thermometer code.
//
//   acc[n+1], carry[n] = acc[n] + frac(int[n])          (FRAC_BITS wide, carry out)
//   units[n]           = clip(int_units[n] + carry[n] + prop[n], 0, FINE_UNITS)
//   F[k]               = (k < units[n])                  F[k] = 1 raises the DCO frequency
//
// It works on the integrator's next value (int_d) and the proportional term of
// the same edge, so F changes on the same clk_fb rising edge as the integrator:
// the integral and proportional latency is exactly one cycle from UPD's capture (R9).
// freeze (seq: lost reference, self-test) holds the accumulator and F as they are.
// Clock: clk_fb. Reset: rst_fb_n (F to mid: FINE_UNITS/2 units on).
```

Body comments cut or shortened (- before, + after):

```diff
-  // Continuous assignments (not always_comb) for the part selects: Icarus
-  // then keeps exact sensitivities.
+  // continuous assignments (not always_comb) for the part selects: Icarus keeps exact sensitivities
```

## lock_detect

```
// lock_detect: lock flag and loss of lock in gear 2, from the early/late density
// and the longest run of equal decisions (the phase criteria) and from the
// monitor's frequency count (R1), as LOCK_RULE selects.
//
// Phase criteria (LOCK_RULE bit 0):
//   a window of LOCK_WIN cycles is good when
//     LOCK_WIN/2 - LOCK_WIN/4 <= (UP decisions in it) <= LOCK_WIN/2 + LOCK_WIN/4
//     and no run of equal decisions reached RUN_LOCK in it;
//   they hold after LOCK_GOOD good windows in a row;
//   a run of equal decisions reaching RUN_MAX breaks them: lock falls, lost pulses.
// Count criterion (LOCK_RULE bit 1), from the monitor:
//   cnt_full high (a whole window since gear 1 began): the lock needs freq_ok, and
//   a count outside its window (cnt_full and not freq_ok) drops the lock and
//   pulses lost. A 1 % frequency step runs only ~50 cycles on the wrapped phase,
//   below RUN_MAX: the count catches it.
//   cnt_full low: the lock needs part_in and part_ok, the window so far with its
//   missing slices at their aim (at least one slice since gear 1 began); it
//   neither drops the lock with lost nor re-phases, it only keeps the flag low.
//   (Before: the count did not judge until it was whole, so with a DCO 1 GHz fast
//   and no band in reach the phase criteria alone raised the lock, on a fast phase
//   wrap that looks alternating, for ~1.5 us after each re-phase, and the spine
//   gate opened at a wrong frequency: R12, R1, docs/notes/lock-false-no-band.md.)
//   LOCK_RULE = 1: phase criteria alone; 3: both (the default); 2: the count
//   alone (lock once a whole window is counted and in its limits).
// Ride-through (T7, U2): in gear 2 with the lock flag high, a run reaching
// RUN_RIDE (below RUN_MAX) pulses ride instead: seq rides it through (RIDE) and the
// run counts again from 0. Only a proven lock rides: ride_arm is high while the
// lock is low and from its rise until a good window closes with the lock high. A
// ride that follows another with no good window between (ride_rep, a frequency
// step) pulses ride_keep with ride: loop_filter keeps the integrator. In the ride
// (ride_mode, with hold) the windows are blanked and the lock kept, but the run
// still counts: ride_esc marks its lengths RIDE_ESC, RIDE_ESC + 16, ... (seq
// doubles the ride's gain), ride_long a run of RUN_RIDE or more (seq's timeout
// waits), and a run of RIDE_RUN_MAX, or a whole count window
// outside its limits, drops the lock (lost).
// Learning before the lock (seq, issue 13 item 6): the lock rises on a good
// window only while lock_en is high; else the window pulses ready and seq hops
// to learn a neighbouring pair, or, with nothing (more) to learn, pulses
// lock_set, which raises the lock on the next edge.
// enable: gear 2 is running. hold: a hop in tracking is settling (R3) or a ride
// runs: the checks and the windows are blanked and the lock flag is kept.
// Neither: all cleared, lock low.
// Outputs are registers; the count is read from the monitor's registers, so it
// acts one cycle after the monitor's edge.
// Clock: clk_fb. Reset: rst_fb_n (not locked).
```

## monitor

```
// monitor: frequency count, early/late density, longest run, lost reference
// and coarse hops, for the register block, lock_detect, seq and selftest.
//
// Frequency: clk_fb edges counted over a sliding window of 8 slices; a slice
// runs from one ref4_rise to the MON_SLICE-th after it (8: 32 reference
// cycles), so the window is 256 reference cycles and at lock cnt = 32 x
// MON_SLICE (256) +-1 (the slices' ends telescope: the sum has the +-1 of one
// window). At each slice's end, once 8 slices are in:
//   freq_hi = cnt > MON_CNT_MAX,  freq_lo = cnt < MON_CNT_MIN,  freq_ok = neither,
//   freq_ev pulses when either.
// A 1 % step is 2.6 counts (258.6 against 257): the first window wholly after
// it ends within 256 + 32 reference cycles (2.3 us), and each slice after it is
// a new chance, so it is flagged within about 2.6 us. A window of back-to-back
// blocks would take up to two windows (4.1 us). The run check can't flag it: the
// detector sees the phase wrapped to +-4 ns, so 80 ps a cycle gives runs of 50
// (half the 100-cycle beat), below MON_RUN_MAX.
// A slice that a lost reference interrupts is discarded and the window starts
// again (8 slices before the next cnt); freq_ok is low while the reference is lost.
// restart does the same while high, keeping freq_ok: seq holds it through a
// re-phase, when clk_fb stands still and a window would count short, and pulses
// it as gear 1 begins, so the count that gates the lock leaves out the pull-in.
// cnt_full is high once a whole window has been counted since the last restart or
// lost reference (lock_detect: the count may drop the lock only then, R1).
// Before that the window so far is judged at each slice's end, its missing slices
// counted at their aim (4 x MON_SLICE each: the clk_fb edges at 4.0 GHz):
//   part_ok = MON_CNT_MIN <= sum + (slices missing) x 4 x MON_SLICE <= MON_CNT_MAX
// The slices telescope, so the sum so far also carries only the +-1 of its two ends:
// one slice fails a DCO more than 6 % off (1 GHz off: 40 against 32), four more than
// 1.6 %, the whole window more than 0.8 %. part_in rises with the first
// slice since the restart or lost reference. Once the window is full, part_ok is
// freq_ok's check. lock_detect needs part_ok to raise the lock before cnt_full, so a
// DCO far off (no band in reach) can't lock on the phase criteria alone (R12, R1).
// freq_ev only while check is high (tracking: the band search and acquisition
// are off frequency on purpose); cnt and freq_hi, freq_lo, freq_ok always.
// Density and run (enable = gear 2, not blank = no hop settling, R3):
//   dens  = UP decisions in each window of 256 cycles; dens_ev when outside
//           MON_DENS_LO .. MON_DENS_HI;
//   run   = length of the current run of equal decisions; run_ev when it
//           reaches MON_RUN_MAX (64: a 15 ps step in tracking runs about 41;
//           a frequency error the loop can't follow, below 0.8 %, runs longer);
//           run_long = longest run in the last density window.
// Lost reference: no ref4_rise for MON_REF_LOST clk_fb cycles (64: 0.42 to
// 0.62 us; ref4_rise comes every 3.3 to 4.9 cycles): ref_lost rises and lost_ev
// pulses; ref_lost falls after 4 ref4_rise in a row with no such gap.
// Hops: hop_cnt counts loop_filter's hop pulses, saturating, until clear.
// Outputs are registers; the *_ev are one-cycle pulses.
// Clock: clk_fb. Reset: rst_fb_n (all clear).
```

Body comments cut or shortened (- before, + after):

```diff
-  input  logic        blank,         // hop settling in gear 1 (R3): density and run checks blanked
+  input  logic        blank,         // hop settling or ride: density and run checks blanked
```

## band_search

```
// band_search: binary search of the coarse code, MSB first, by counting clk_fb
// edges against the reference (design review R1).
//
// Each step puts a trial code on the DCO, waits SEARCH_SETTLE clk_fb cycles,
// then counts clk_fb edges from one ref4_rise to the 64th after it (256 reference
// cycles): n = 256 at 4.0 GHz, 1 count = 4 GHz / 256 = 15.6 MHz, and n carries
// +-1 from the synchronised window ends.
//   result = 0; for b = 5 .. 0:  trial = result | 2^b;  n(trial) <= 256 -> result = trial
// (C + 1 raises the frequency: a count above 256 means the trial code is too
// high). The result is the highest code whose count is not above 256; gear 0
// pulls in what is left (up to a step and a count, about 30 MHz).
// No band in reach:
//   result 63: the last trial was 63 itself; n(63) < 256 - SEARCH_MARGIN -> no_band
//   result 0:  code 0 was never a trial; it is counted once more, and
//              n(0) > 256 + SEARCH_MARGIN -> no_band
// Either way the code parks at that end, the nearer one to 4.0 GHz.
// Manual band (MAN_BAND = 1): the result is MAN_C at once, nothing counted.
// A lost reference (freeze) discards the step in progress; it restarts from its
// settling when freeze falls. Time: 6 steps of 16 + about 258 reference cycles,
// 13.2 us at 125 MHz (15.4 us when code 0 is counted too).
// start is a level (seq's search_start): a search begins when it rises while
// idle; done holds while start stays high; start low returns to idle, keeping
// code and no_band (until the next search).
// Clock: clk_fb. Reset: rst_fb_n (idle, code 32, mid).
```

## selftest

```
// selftest: steps the coarse code with the loop open and expects the monitor
// to see the step.
//
//   start -> open_req; seq parks the loop (integrator, C and F kept) and
//            answers open_ack
//   base  = monitor count once WIN_SLICES + 1 slices have ended after the ack
//           (a window of the monitor wholly at the kept code)
//   C     = c_kept + ST_STEP (c_kept - ST_STEP when that passes 63), through
//           c_ovr / c_ovr_valid (clkgen's override of C, after loop_filter);
//           ST_SETTLE cycles, then WIN_SLICES + 1 slices (a window wholly at the
//           stepped code):
//   step  = its count, and the monitor's flag of that window (freq_hi for a
//           step up, freq_lo for a step down: the monitor's fail bit)
//   pass  = (step - base) has the step's sign and at least ST_MIN_COUNTS,
//           and the monitor flagged that window;   fail = not pass
//   restore: c_ovr_valid low (C back to the kept code), ST_SETTLE cycles,
//            open_req low (seq re-phases and relocks from the kept codes)
// An 8-code step is about 6 counts (a coarse step is 10 to 16 MHz, a count
// 15.6 MHz). The test takes about 2 x 2.3 us plus settling. A lost reference
// or 2^TIMEOUT_LOG2 cycles in the test (131 us)
// fails it and restores at once. passed and failed hold until the next start.
// Clock: clk_fb. Reset: rst_fb_n (idle, no override, passed = failed = 0).
```

## regs

```
// regs: APB register block (pclk) of shrewdclock's logic, with its crossings
// into clk_fb (configuration) and back (status).
//
// APB3 slave, zero wait states (pready = 1), 32-bit data, 12-bit byte address;
// APB4's pprot and pstrb are not used (a write writes the whole register).
// The map is in docs/blocks/logic.md, "Register map":
//   0x000 ID, 0x004 CTRL (actions), 0x008 FLAGS (sticky, write 1 to clear),
//   0x00C STATUS, 0x010 .. 0x020 reports (read only),
//   0x100 + 4 k: configuration register k (the table below; one a word).
// Reset values: reg_defaults_pkg (model/registers.toml, the one source).
// Defined answers to bad accesses (pslverr = 1, FLAGS.BAD, ERR_ADDR):
//   unmapped or unaligned address: reads 0, writes nothing;
//   write to a read-only register, or to CTRL with undefined bits;
//   configuration value out of its range (e.g. PRE_C > 63, PRE_INT > 32.0 units,
//   LOCK_WIN < 4 or a zero window or count) or against its partner (KI2 >= KI1,
//   G0_MIN > G0_MAX, MON_CNT_MIN > MON_CNT_MAX, ...): refused, the old value stays.
// No write reaches the loop's kept codes: preloads act only when seq loads them.
//
// Configuration into clk_fb: the whole table of registers crosses as one word
// (sync_bus, a four-phase handshake), into a copy in clk_fb that drives the
// cfg_* outputs. A write marks the table dirty; the pclk side sends it once the
// clk_fb side is up (its reset released, seen through sync2) and no APB write
// is in its setup or access phase (psel and pwrite: a burst of writes goes in
// one table, after its last write). APB never waits and never hangs on a
// stopped clk_fb: a table waits in the handshake until clk_fb runs.
// Cold start (en): both sides of the crossing are reset by en; the clk_fb copy
// holds the package defaults and cfg_valid is low; the first table sent after
// the clk_fb side came up is the answer (a bit of the word), and cfg_valid rises
// when it lands: about 6 cycles after the clk_fb side's reset release (seq
// waits for cfg_valid before loading the codes). Software writes the registers
// before it raises en; a write after that is an ordinary later write. The
// watchdog does not reset this block (rst_fb_n is en's reset alone), so the
// copy and cfg_valid survive its firing. A reset of the pclk side (PRESETn
// alone) returns the registers to the defaults and sends that table too.
// Safe point for the loop gains (KP0, KI0, KI1, KI2): the gains the loop uses
// take the written values only while lock is low, or on a cycle when the gear
// changes (a hop in tracking settles through gear 0's levels, seq's HOP0, when
// its pair's step is not learned, or in gear 1, HOP, when it is; a gear shift;
// a self-test's park);
// while locked in tracking a new gain waits, and gains_pending is high.
// Status into pclk: a snapshot of the clk_fb status, taken whenever the
// previous one has arrived (sync_bus, free running); the monitor's event pulses
// wait in clk_fb until a snapshot carries them, so none is lost. Watchdog
// (clk_ref) and rph_timeout (clk_free) signals cross through sync2.
// Clocks: pclk, clk_fb. Resets: rst_p_n (PRESETn: the registers, flags and
// reports), rst_pe_n (en released into pclk: the crossings' pclk side),
// rst_fb_n (en released into clk_fb: the clk_fb side).
```

Body comments cut or shortened (- before, + after):

```diff
-  output logic               pslverr,           // APB error: bad access (see above)
+  output logic               pslverr,           // APB error: bad access (nothing changes)
-  input  logic               clk_valid,         // clkgen: the fabric clock is valid (spine gate open, R12)
+  input  logic               clk_valid,         // clkgen: the fabric clock is valid (spine gate open)
-  //                      39: LEARN_SKIP until U1 (reserved)
+  //                      39: reserved
```

## sync_bus

```
// sync_bus: a word crossing from clk_src into clk_dst with a four-phase
// request/acknowledge handshake; req and ack each cross through sync2.
//
//   src: send while ready   -> hold <= src_data, req <= 1
//   dst: req seen (sync2)   -> dst_data <= hold, ack <= 1; dst_load pulses next cycle
//   src: ack seen (sync2)   -> req <= 0
//   dst: req gone           -> ack <= 0
//   src: ack gone           -> ready again
// hold does not change from req's rise until ack has come back, so dst_data is
// loaded from a word that has been stable for at least two clk_dst edges: the
// word itself needs no synchroniser. A reset on either side ends the handshake
// cleanly: a request outstanding at the other side's reset is served after it.
// A send every 2 x (2 to 3 clk_src + 2 to 3 clk_dst) cycles at most.
// hold and dst_data reset to RST_VAL: a request cut short by the source's reset
// can then only ever deliver RST_VAL (regs gives its configuration table the
// register defaults here, so such a word is the reset state anyway).
// Clocks: clk_src, clk_dst. Resets: rst_src_n, rst_dst_n (hold, dst_data to RST_VAL).
```

## sync2

The header was already short and stands unchanged.

## rephase

```
// rephase: the re-phase pulse RPH of the TSPC divider chain, in the reference
// domain (R2). seq raises rph_req (clk_fb domain); it is synchronised into
// clk_ref; RPH rises on a reference rising edge, is held for RPH_HOLD reference
// cycles and drops on a reference rising edge, when rph_done rises. The divider
// chain is held while RPH = 1, so clk_fb stops; the analog side retimes RPH's
// drop into its 2 GHz clock, so clk_fb restarts a fixed delay after that
// reference edge. seq reads rph_done through sync2 in clk_fb and then drops
// rph_req; rph_done falls when the synchronised rph_req has fallen.
// A reference lost during the hold leaves RPH high (this block has no clock);
// clkgen then releases the chain by rph_timeout's kill (counted on pclk, second
// review case 1), seq drops its request on the lost-reference flag, and when the
// reference returns this block ends its hold and handshake on its own.
// Reset holds the chain (RPH high): while en is low the divider chain and clk_fb
// stand still in their held state, which also gives the analog deck a defined
// operating point; after the reset's release RPH drops on a reference edge
// RPH_HOLD_RST cycles later (the register's default: cfg_rph_hold is a register
// of clk_fb, which does not run yet), so clk_fb starts re-phased (the power-on
// re-phase). Later re-phases hold cfg_rph_hold cycles (quasi-static here: a new
// value lands only while clk_fb runs, never during a hold).
// Clock: clk_ref (raw 125 MHz reference). Reset: rst_ref_n (RPH high, holding).
```

## rph_timeout

```
// rph_timeout: releases a re-phase that no reference edge will end (second
// review, case 1). rephase raises RPH on a reference edge and drops it on a
// later one; if the reference is lost in between, RPH stays high and holds the
// divider chain, so clk_fb stands still too and no logic of clk_fb or clk_ref
// can act. This block counts a clock that still runs then (pclk, or a clock
// divided from ck2g, clkgen's choice) while RPH is high:
//   RPH high for RPH_TIMEOUT cycles of clk_free -> rph_kill = 1
//   RPH low (rephase ended it)                  -> rph_kill = 0
// clkgen gives the chain rph & ~rph_kill: the chain runs again, clk_fb with it,
// and the monitor flags the lost reference (64 clk_fb cycles). The longest
// ordinary RPH is 2 + RPH_HOLD + 1 reference cycles (at most 144 ns): the timeout
// must be longer (128 cycles: 1.28 us at 100 MHz).
// rst_free_n must be the en reset released into clk_free: while en is low RPH
// holds the chain on purpose (rephase's reset state), and no timeout may end it.
// Clock: clk_free. Reset: rst_free_n (rph_kill low).
```

## refdiv4_sync

```
// refdiv4_sync: the reference divided by 4 in the clk_ref domain, and read in
// clk_fb. ref/4 is a square wave of 4 reference cycles (32 ns at 125 MHz): each of
// its levels lasts 16 ns, longer than the slowest clk_fb period (9.7 ns at
// 103 MHz), so clk_fb sees every level and every edge.
// ref4 is taken first on clk_fb's falling edge, then through sync2 (a three-flop
// synchroniser, its first flop with half a cycle to settle). At lock clk_fb's
// rising edge sits on the reference's, and so on ref4's edges, with the
// detector's dither: a rising-edge first flop then took each ref4 edge one
// cycle early or late at random, and the monitor's count over any stretch moved
// by +-1 at each end (a lock flag dropped at slow on the partial count,
// docs/notes/lock-partial-count-slow.md). The falling edge is half a clk_fb
// cycle (3.3 to 4.9 ns) from the locked edge, so at lock every ref4 edge is
// taken on the same clk_fb cycle and the count is exact.
// ref4_rise pulses for one clk_fb cycle at each rising edge of ref/4, 3.5 to 4.5
// clk_fb cycles after it (falling-edge flop, sync2, edge flop, pulse flop): the
// band search and the monitor count clk_fb edges between these pulses, 64 of
// them making 256 reference cycles; off lock each end of such a window moves by
// up to one clk_fb cycle (the synchroniser), so a count carries +-1.
// Clocks: clk_ref, clk_fb (both edges). Resets: rst_ref_n, rst_fb_n (all low).
```

Body comments cut or shortened (- before, + after):

```diff
-  // half a cycle away from the locked edge (see above)
+  // falling edge: half a cycle from the locked edge, so at lock each ref4 edge is taken on one cycle
```

## watchdog

```
// watchdog: resets the loop core when clk_fb stops (design review R5).
//
// clk_fb's activity crosses into the reference domain as the top bit of a
// 3-bit counter of clk_fb (a square wave of 8 clk_fb cycles: each level lasts
// 4 cycles, 26 to 39 ns, so sync2 at 125 MHz sees every level). The reference
// domain counts reference cycles since the last change it saw; a change reaches
// it up to 3 reference edges after clk_fb's edge (sync2 and the edge flop), so
//   idle reaches WD_CYCLES - 3 (13) -> wd_rst_n low for WD_PULSE reference cycles,
//                                      wd_tog flips, fb_alive falls, idle restarts
// and the loop core is in reset at most WD_CYCLES (16) reference cycles after
// clk_fb's last edge (at least 10: the last change may be 4 clk_fb cycles old).
// While clk_fb runs, changes come at most 5 to 6 reference cycles apart (103 MHz),
// inside 13 by twice. While RPH is high the divider chain, and clk_fb, stand still on
// purpose: idle is held at 0 then. A clk_fb that stays stopped is reset again
// every WD_CYCLES + WD_PULSE cycles. The watchdog needs the reference: with the
// reference lost too, it stands still (case 1 is rph_timeout's).
// wd_rst_n is a clk_ref register: clkgen ANDs it into the loop core's
// asynchronous reset (before the core's reset synchroniser), never into rst_fb_n
// of this module, whose clk_fb counter must run while the core is held.
// Clocks: clk_ref, clk_fb. Resets: rst_ref_n, rst_fb_n (en, released into each
// domain). Reset: wd_rst_n high, fb_alive low.
```
