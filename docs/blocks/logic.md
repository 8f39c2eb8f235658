# logic — the loop's digital half (rtl/)

## Purpose

The logic closes shrewdclock's bang-bang loop and supervises it. It works at the
reference rate, on clk_fb. It takes the detector's decision UPD. From it, it drives
the DCO's coarse code C[5:0] and fine thermometer F[31:0], and sets the proportional
cell's gear (ACQ, TRK). It raises the TSPC chain's re-phase RPH, the lock flag, the
clock-valid flag and the spine gate enable, and it answers on APB.

Modules, one a file, `clkgen` the top:

| module | does |
|---|---|
| `clkgen` | top: resets, the UPD capture flop, the C mux, RPH to the chain, spine_en, clock-valid |
| `seq` | sequencer: start, band search, re-phase, gears 0, 1, 2, hop settling, lost reference, self-test park |
| `loop_filter` | PI filter with three gears, gear-0 levels, the window mean at a shift, coarse hop |
| `gear_window` | the windows that decide a gear shift (decisions alternate) and the mean carried across |
| `dsm` | first-order delta-sigma of the integrator's fraction and the fine thermometer; freezes on request |
| `lock_detect` | lock and loss of lock: density and run windows, and the monitor's count (LOCK_RULE) |
| `band_search` | binary search of the coarse code over 256 reference cycles a step |
| `monitor` | frequency count (sliding window), density, longest run, lost reference, hops |
| `selftest` | open-loop coarse step, seen by the monitor |
| `refdiv4_sync` | reference / 4 into clk_fb (ref4_rise) for band_search and monitor |
| `watchdog` | resets the loop core when clk_fb stops (R5) |
| `rephase` | RPH in the reference domain, with its four-phase handshake to seq |
| `rph_timeout` | releases an RPH that no reference edge ends (second review, case 1) |
| `regs` | APB register block, its configuration table into clk_fb and the status back |
| `sync_bus`, `sync2` | word crossing (four-phase handshake) and two-flop synchroniser |
| `reg_defaults_pkg` | the register defaults, generated from model/registers.toml |

Conventions:

- UPD = 1 means the reference edge came first, so the DCO is slow, and the code
  goes up.
- F[k] = 1 raises the frequency.
- C + 1 raises the frequency (assumed: see design notes).
- The integrator holds fine units × 2^10 (FRAC_BITS = 10), from 0 to 32.0 units.

## Signal interface (clkgen)

| signal | direction | domain | description |
|---|---|---|---|
| clk_fb | in | clock | divided DCO clock, from its own buffer; 125 MHz locked, 103 to 153 MHz over the coarse range |
| clk_ref | in | clock | raw 125 MHz reference: rephase, ref/4, the watchdog |
| rst_n | in | async | from `en`; asserts at once, released into each domain through `sync2` |
| upd | in | clk_fb | detector decision, valid ~0.5 ns after clk_fb's rising edge; captured on the falling edge (R9) |
| pclk | in | clock | APB clock; free running: rph_timeout counts it while the reference and clk_fb stand still (case 1: at least 50 MHz) |
| rst_p_n | in | async | APB PRESETn; the registers keep what was written while `en` is low |
| psel, penable, pwrite, paddr[11:0], pwdata[31:0] | in | pclk | APB3 request |
| prdata[31:0], pready, pslverr | out | pclk | APB3 answer; pready = 1 (no wait states) |
| c[5:0] | out | clk_fb | coarse code: selftest's step while it overrides, band_search's trial while searching, else loop_filter's code; reset 32 |
| f[31:0] | out | clk_fb | fine thermometer; reset 16 units on |
| acq, trk | out | clk_fb | proportional cell: gear 0 and 1 → 1 1 (400 kHz), gear 2 → 0 1 (100 kHz), park → 0 0 |
| rph | out | clk_ref, pclk | re-phase to the chain: rephase's RPH AND NOT rph_timeout's kill; high in reset (it holds the chain only while ck2g runs: with `en` low the DCO is off and the chain is not held) |
| spine_en | out | clk_fb | lock OR SPINE_FORCE (R12) |
| lock | out | clk_fb | lock flag |
| clk_valid | out | clk_fb | clock-valid flag (R12): lock, the monitor's count whole since gear 1 began and in its window |
| gear[1:0] | out | clk_fb | 0 pull-in, 1 acquisition, 2 tracking, 3 park |
| ref_lost | out | clk_fb | the reference is lost (monitor) |

The outputs of clk_fb are registers and change on its rising edge, except `c` (a
mux of registers, its select a register too) and `spine_en` (a register OR a
register bit). `rph` is a register of clk_ref ANDed with the inverse of a pclk
register; the two never change together (the kill rises only after RPH has been
high for RPH_TIMEOUT pclk cycles and falls after RPH has fallen).

Resets, each released through its own `sync2`:

| reset | from | resets |
|---|---|---|
| rst_ref_n | en, into clk_ref | rephase, ref/4, the watchdog's reference side |
| rst_fb_en_n | en, into clk_fb | regs' clk_fb side, refdiv4_sync's clk_fb side, the watchdog's clk_fb counter |
| rst_fb_n | en AND the watchdog, into clk_fb | the loop core: seq, loop_filter, gear_window, dsm, lock_detect, band_search, monitor, selftest, the UPD flop |
| rst_pe_n | en, into pclk | regs' crossings (pclk side), rph_timeout |
| rst_p_n | PRESETn | regs' registers, flags and reports |

## Design in a few lines

- **R9, latency.** UPD is captured in one flop on clk_fb's falling edge, 4 ns
  after the decision; every user reads that flop. The integrator's next value and
  the gear-0 proportional term go straight into `dsm`. So the integrator and F
  both change on the next rising edge: the latency is exactly one cycle.
- **dsm.** First order: `acc + frac(int)`; its carry adds one unit. The count
  is `int_units + carry ± KP0` (KP0 in gear 0 only), clipped to 0..32. It then
  becomes a thermometer. `freeze` (lost reference, self-test) holds it.
- **Fine overflow.** When the integrator would pass 32.0 or 0 (in gear 0: leave
  CENTRE_MARGIN..32 − CENTRE_MARGIN, the fine centring), C moves by ±1,
  saturating at 0 and 63, and the integrator by ∓hop_step. Hops are counted,
  saturating at 255. `hop_step_q` holds the design value (the learned step is
  not built).
- **seq.** START → LOAD → SETTLE → SEARCH → SLOAD → RPH_REQ → G0 → G1 → G2.
  - START waits for `regs`' cfg_valid (the clk_fb copy of the registers holds
    what was written).
  - LOAD takes the preload registers (PRELOAD = 1) or mid codes (C = 32, 16.0).
  - SEARCH (PRELOAD = 0): C is band_search's trial code; SLOAD loads the found
    code with the integrator at 16.0. PRELOAD = 1 skips both.
  - RPH_REQ: the re-phase request; gear 0 starts as soon as rph_done arrives.
    RPH_WAIT comes first when the last handshake has not ended yet.
  - Gear shifts (L3): at a window's end, once G_MIN cycles have run and the
    window alternated, or after G_MAX; gear 0 first halves its gains
    G0_STEPS times; each step loads the window's mean.
  - A hop in G2 goes to HOP: gear 1 with `lock_detect` on hold (the checks
    blanked, the lock flag kept, R3), back to G2 on the same shift rule.
  - Loss of lock (a run of RUN_MAX, or the count outside its window): re-phase,
    G0, G1, G2 from the kept codes (case 3: gear 0 after every re-phase).
  - Lost reference (monitor's ref_lost), from any state but SEARCH (band_search
    freezes itself): LOST, parked (integrator, C and hops frozen, DSM frozen,
    ACQ = TRK = 0), no re-phase requested; a request in progress is dropped.
    When ref_lost falls (after 4 fresh ref/4 edges), re-phase and relock from
    the kept codes.
  - Self-test (selftest's open_req, taken in G0, G1, G2 or HOP): ST, parked and
    frozen as in LOST, open_ack high; C is selftest's while it overrides; when
    open_req falls, re-phase and relock from the kept codes.
  - `mon_restart` discards the monitor's frequency window in every parked state
    but ST (the self-test reads the counts).
- **lock_detect** (LOCK_RULE, default 3). Bit 0, the phase criteria: windows of
  LOCK_WIN decisions in gear 2, good when the UP count is within
  LOCK_WIN/2 ± LOCK_WIN/4 and no run reached RUN_LOCK; they hold after LOCK_GOOD
  good windows; a run of RUN_MAX breaks them (lock falls, `lost`). Bit 1, the
  count (R1): the monitor's window starts again at each re-phase and when gear 1
  begins (gear 0's pull-in left out; ref/4 taken on clk_fb's falling edge, so the
  count at lock is exact: docs/notes/lock-partial-count-slow.md); while it is not whole
  (256 reference cycles), the lock needs the running count (the slices counted so
  far, each missing slice taken at its aim) within MON_CNT_MIN..MAX and at least
  one slice counted, which keeps a far-off DCO from a false lock
  (docs/notes/lock-false-no-band.md) but drops nothing; once whole, the lock needs
  the whole count within MON_CNT_MIN..MAX, and a count outside drops the lock (`lost`). A 1 %
  step runs only ~50 cycles on the wrapped phase, below RUN_MAX = 96: only the
  count catches it. LOCK_RULE = 2 is the count alone. A failed pull-in in gear 2
  re-acquires the same way.
- **Clock-valid and spine gate (R12).** spine_en = lock | SPINE_FORCE;
  clk_valid is a register of lock & count whole & count in its window.
- **rephase.** In reset RPH is high; the chain's hold needs ck2g running, so with
  `en` low (the DCO off) the chain is not held and clk_fb does not stop. After the
  release RPH drops on a reference edge RPH_HOLD_RST cycles later (the power-on
  re-phase; the package's default,
  since the RPH_HOLD register lives in clk_fb, which does not run yet). Later
  re-phases hold RPH_HOLD cycles: a clk_fb register read quasi-statically in
  clk_ref (it changes only while clk_fb runs, never during a hold).
- **Case 1.** A reference lost while RPH holds the chain leaves RPH high and
  clk_fb stopped. rph_timeout counts pclk while RPH is high and after
  RPH_TIMEOUT (128) cycles kills it: the chain runs, clk_fb with it, the monitor
  flags the lost reference (MON_REF_LOST = 64 clk_fb cycles), seq drops its
  request and waits; when the reference returns rephase ends its hold and
  handshake on its own. Flag time ≈ 128 / f_pclk + 0.65 us.
- **Watchdog (R5).** clk_fb stopped for WD_CYCLES (16) reference cycles (not
  while RPH holds it on purpose) resets the loop core for WD_PULSE (4) cycles, and
  again while it stays stopped. regs is not reset by it, so cfg_valid holds and
  the core restarts from START at once when clk_fb is back.
- **regs' configuration crossing.** The whole table of registers crosses as one
  word (`sync_bus`), into the clk_fb copy. It is sent once the clk_fb side is out
  of reset (its reset synchroniser seen through `sync2`) and no APB write is in
  its setup or access phase, so a burst of back-to-back writes goes in one
  table, after its last write. After `en` the first table is the answer
  (a bit of the word): cfg_valid rises as it lands, 6 clk_fb cycles after the
  clk_fb side's release. Write the registers before raising `en`; a later write
  is an ordinary write (about 0.1 us into clk_fb). This replaced a
  per-register mailbox, whose refresh took 0.53 us with five registers written
  (about 60 reference cycles of the transistor run before gear 0).
- **Size.** Yosys with read_slang to sg13g2_stdcell (typ), `tb/synth.sh`: clkgen
  10,213 cells, 2,030 flops, 182,978 µm², no latch (`make synth`, 2026-12-21, main at
  60d7e20); the routed logic (bench flow) has 15,819 cells with its buffers and clock
  tree. The register block's configuration is held three times (APB copy, the table in
  flight, the clk_fb copy), which the logic's power shows (docs/notes/power-logic.md).

## Benches and results

- **cocotb regression.** `make -C tb` (PATH with the project's .venv) on Icarus 13,
  at the register defaults unless stated. It prints `tests = 57`, `failures = 0`
  (the clean-clone CI run of 0b2dfd9, 2026-12-21; the figures below are that run's
  where they changed with the monitor's window at gear 1 and the falling-edge ref/4,
  earlier runs' elsewhere). The clkgen cases write their registers through APB while
  `en` is low.
  - tb/test_loop.py (clkgen, free 125 MHz clocks; the last case closed-loop):
    - `test_integral_latency` (R9): 60 cycles in gear 0 with random UPD changed
      before or after the falling edge; at every rising edge the integrator and F
      equal the reference model fed with UPD at the falling edge before.
    - `test_lock_and_loss`: parked, RPH pulses, gear 0 and gear 1 as long as the
      model's logic says; lock 32 cycles into gear 2, spine_en with it; a run of
      RUN_MAX − 8 keeps lock, a run of 96 drops it; re-acquisition park → 0 → 1 → 2
      with C kept; SPINE_FORCE written through APB holds the gate open unlocked.
    - `test_coarse_hop`, `test_coarse_saturation`, `test_hop_in_tracking` (R3: a
      hop after a run of 36 in gear 2, 17 cycles of gear 1 with lock held).
    - `test_cold_start_mid_codes`: PRELOAD = 0: reset values, band search trials
      32, 48, 56, 60, 62, 63 on C, gear 0 from the found code at 16.0 units.
    - `test_chain_held_in_reset`: RPH high in reset, drops after RPH_HOLD edges.
    - `test_lost_reference_during_rephase_is_flagged` (case 1): locked, a 1 % DCO
      step drops the lock (1.50 us), the reference stops as the re-phase's RPH
      rises; the chain is released by rph_timeout and ref_lost rises 1.83 us after
      the reference stopped (pclk 100 MHz); FLAGS.REF_LOST and RPH_TO set; relock
      1.00 us after the reference's return flag fell.
  - tb/test_clkgen.py (clkgen closed around the reference, DCO, chain and
    detector models of tb/models.py):
    - `test_watchdog_resets_core` (R5): clk_fb stopped in tracking; the core is in
      reset (parked, C = 32, lock, spine gate, clock-valid low) 13 reference cycles
      later; clk_fb back: relock 1.56 us later; FLAGS.WD, WD_COUNT 3.
    - `test_lost_reference_freezes`: ref_lost 0.53 us after the reference stops;
      200 cycles with integrator, C, F, DSM and hops frozen, parked, no RPH;
      ref_lost falls after 18 reference edges, then the re-phase; relock with C kept.
    - `test_spine_and_clock_valid` (R12, R1): cold start with the band search (C 40
      found, gear 0 13.5 us after en), lock at 14.9 us, clock-valid at 16.2 us;
      spine_en = lock and clock-valid = its rule at every edge; a 1 % step: the
      count (258) drops lock, spine gate and clock-valid 1.44 us later while the
      longest run was 51; relock 2.15 us later at C 37, clock-valid again; FLAGS.UNLOCK
      and FREQ.
    - `test_selftest_real_monitor`: the loop parks, C 40 → 48, the count moves +6,
      ST_PASS; C restored and relock 1.25 us later.
    - `test_register_write_while_locked`: KI2 waits (GAINS_PENDING), MON_RUN_MAX,
      RUN_LOCK and PRE_C act at once (0.1 us), C kept, lock and spine gate held.
  - tb/test_bench_schedule.py (the loop bench's wrapper, closed around the model's
    DCO and detector): the preload reaches the clk_fb copy, gear 0 at clk_fb edge
    15 (10 before the register block was wired in), lock 181 edges later (model
    189), the step after the lock, `done` AFTER_STEP cycles after it.
  - Per block: test_band_search (6), test_monitor (8), test_selftest (6),
    test_regs (10: the crossing as above, `test_en_reset_refresh` 6 cycles to
    cfg_valid, one table for a burst, `test_presetn_alone`), test_watchdog (3),
    test_rph_timeout (2), test_refdiv4_sync (3).
- **d_cosim smoke.** `make -C tb smoke` compiles the wrapper with PRE_C = 40,
  PRE_INT = 32000 (its APB master writes them) and runs `tb/cosim_smoke.sp` in
  ngspice-45 with ideal 125 MHz clocks, UPD high until 380 ns then alternating
  (run 2026-12-20): `c_start_code = 40`, `c_end_code = 43`, `f_units_min = 10`,
  `f_units_max = 27`, `t_rph_ns = 156` (the sequencer's re-phase),
  `t_gear0_ns = 193`, `t_gear2_ns = 809`, `t_lock_ns = 1065`, lock and spine_en
  high at the end.
- **Synthesis.** `make -C tb synth` (above).
- **Implementation.** Bench `flow` (flow/, benches/flow.py; datasheet, "The logic's
  implementation"): routed on ihp-sg13g2 with clk_fb at 6.8 ns, hold and DRC met, setup
  missed at slow on UPD's half-cycle path (-5.93 ns by hand; docs/notes/flow-setup-slow-upd.md,
  flow-setup-rtl-restructure.md). Power: OpenSTA on the routed netlist with the activity
  of a cocotb gate-level run in the locked state, 14.58 mW at typ by hand
  (benches/logic_power.py, docs/notes/power-logic.md).

## Design notes

- [rtl-dcosim-port-width](../notes/rtl-dcosim-port-width.md): a 45-bit d_cosim
  port hangs ngspice. The wrapper's output is two vectors of 32 bits or fewer,
  listed MSB first.
- **The d_cosim wrapper.** The transistor bench has no clock but the reference:
  pclk = clk_ref. The wrapper holds its own PRESETn low until the first reference
  edge and its APB master writes PRELOAD, PRE_C, PRE_INT, PRE_FRAC back to back
  (last write taken on reference edge 10), while en's power-on re-phase still
  holds the chain. Its APB signals are continuous assignments: an `always @(*)`
  fed only by initialised registers never ran at time 0 in Icarus and left the
  first write's address X (refused).
- **Coarse code polarity.** C + 1 is assumed to raise the DCO frequency, the same
  sense as F. If the coarse bank adds capacitance with C, swap the ± of the hop
  in `loop_filter` (two lines).
- **Not built:** the return to the band search after a failed relock; `search_done` in STATUS is band_search's level, high only while
  the search result is held.

## Register map

`regs` (rtl/regs.sv) is an APB3 slave on `pclk`: 32-bit data, 12-bit byte
address, zero wait states (`pready` = 1), `pslverr` on a bad access; APB4's `pprot`
and `pstrb` are not used (a write writes the whole register). One register a
32-bit word; configuration values sit in bits 15:0, the bits above read 0.

Bad accesses get a defined answer: `pslverr` = 1, FLAGS.BAD set and the address in
ERR_ADDR.

- An unmapped or unaligned address reads 0 and writes nothing.
- A write to a read-only register, or to CTRL with an undefined bit, is refused.
- A configuration value outside its accepted range, or against its partner
  (KI2 >= KI1, G0_MIN > G0_MAX, MON_CNT_MIN > MON_CNT_MAX, ...), is refused: the
  old value stays, in `pclk` and in `clk_fb`. To move a pair past each other,
  write them in an order that keeps the rule (lower KI2 first, then KI1).
- No write reaches the loop's kept codes: the preloads act only when `seq`
  loads them.

Crossings:

- **Configuration.** The whole table of registers crosses as one word
  (`sync_bus`, a four-phase handshake through `sync2`) into a copy in `clk_fb`
  that drives the `cfg_*` outputs. A write marks the table; it goes once the
  `clk_fb` side is out of reset and no APB write is in its setup or access phase
  (a burst of back-to-back writes goes in one table), about 0.1 us into
  `clk_fb`. APB never waits, even with `clk_fb` stopped: the table waits in the
  handshake until it runs, and STATUS.CFG_BUSY is high until then. CTRL's
  actions cross in a second, two-bit `sync_bus`.
- **After `en`.** `en`'s reset resets both sides of the crossing; the `clk_fb`
  copy holds the defaults and `cfg_valid` is low. The first table sent once the
  `clk_fb` side is up carries the answer bit; `cfg_valid` rises as it lands,
  6 `clk_fb` cycles after that side's release (tb/test_regs.py). The registers
  keep what was written while `en` was low (PRESETn is separate). The watchdog
  does not reset `regs`.
- **PRESETn alone** returns the registers to their defaults and sends that
  table; `cfg_valid` stays high.
- **Safe point.** The loop gains KP0, KI0, KI1, KI2 reach `cfg_kp0` .. `cfg_ki2`
  only while `lock` is low, or in a cycle where `gear` changes (a gear shift, a
  hop in tracking dropping to gear 1, a self-test's park). A gain written while
  locked in tracking waits, with STATUS.GAINS_PENDING high. Every other
  register acts as soon as it arrives.
- **Status.** A snapshot of the `clk_fb` status crosses back whenever the
  previous one has arrived. The monitor's event pulses wait in `clk_fb` until a
  snapshot carries them, so none is lost. The watchdog's signals (`clk_ref`) and
  `rph_timeout`'s (`clk_free`) cross through `sync2`.

### Control, status and reports

| address | register | access | bits |
|---|---|---|---|
| 0x000 | ID | R | 0x5343_0001 ("SC", version 1) |
| 0x004 | CTRL | W (reads 0) | 0 ST_START: start the self-test; 1 MON_CLEAR: clear the monitor's hop count; other bits refused |
| 0x008 | FLAGS | R, write 1 to clear | sticky: 0 FREQ (a window's count outside MON_CNT_MIN..MAX), 1 DENS (density outside MON_DENS_LO..HI), 2 RUN (a run reached MON_RUN_MAX), 3 REF_LOST, 4 WD (the watchdog fired), 5 NO_BAND, 6 ST_FAIL, 7 BAD (a refused access), 8 UNLOCK (lock fell), 9 RPH_TO (RPH released by its time-out) |
| 0x00C | STATUS | R | live: 0 LOCK, 2:1 GEAR, 6:3 SEQ_STATE, 7 NO_BAND, 8 SEARCH_DONE, 9 REF_LOST, 10 FREQ_OK, 11 ST_BUSY, 12 ST_PASS, 13 ST_FAIL, 14 CLK_VALID (fabric clock valid, R12), 15 GAINS_PENDING, 16 CFG_VALID (the `clk_fb` copy is refreshed), 17 CFG_BUSY (writes not yet in `clk_fb`), 18 FB_ALIVE (the watchdog sees `clk_fb`), 19 RPH_KILL. SEQ_STATE: 0 START, 1 LOAD, 2 SETTLE, 3 SEARCH, 4 RPH_REQ, 5 RPH_WAIT, 6 G0, 7 G1, 8 G2, 9 HOP, 10 SLOAD, 11 LOST (reference lost), 12 ST (self-test park), 13 HOP0 (gear 0's levels after a hop across a pair whose step is not yet learned, lock held), 14 NOBAND (no band in reach: parked at the end code, lock and spine gate held low, until the next reset), 15 RIDE (a phase hit ridden through: gear 0's levels with lock and spine held) |
| 0x010 | CODES | R | 5:0 coarse code C, 15:8 hops since reset, 23:16 longest run in gear 2 (`lock_detect`) |
| 0x014 | MON_CNT | R | 11:0 frequency count of the last window (256 at lock), 28:16 self-test count change (signed) |
| 0x018 | MON_DENS | R | 8:0 UP decisions in the last 256 (gear 2), 23:16 longest run in that window, 31:24 hops since MON_CLEAR |
| 0x01C | WD_COUNT | R | 3:0 watchdog firings since reset, saturating at 15 |
| 0x020 | ERR_ADDR | R | 11:0 address of the last bad access, 16: it was a write |

### Configuration (0x100 + 4 k)

The reset values come from model/registers.toml, the one source, through
rtl/reg_defaults_pkg.sv; the column shows them as they stood on 2026-12-20.
RPH_HOLD sets the re-phases the sequencer asks for; the power-on re-phase holds
the package's default.
"Accepted" is what a write may hold; anything else is refused.

| address | register | bits | reset | accepted | what |
|---|---|---|---|---|---|
| 0x100 | KP0 [loop] | 6 | 8 | 0 to 63; safe point | gear 0 digital proportional at level 0, whole fine units (halved at each level) |
| 0x104 | KI0 [loop] | 16 | 1024 | 0 to 65535; safe point | gear 0 integral step at level 0, fine units x 2^10 (halved at each level) |
| 0x108 | G0_STEPS [loop] | 2 | 3 | 0 to 3 | gear 0 levels of halved gains before gear 1 (8, 4, 2, 1 units) |
| 0x10C | KI1 [loop] | 16 | 64 | 1 to 65535, > KI2; safe point | gear 1 integral step, fine units x 2^10 |
| 0x110 | KI2 [loop] | 16 | 6 | 0 to 65534, < KI1; safe point | gear 2 integral step, fine units x 2^10 (KI2 < KI1) |
| 0x114 | SHIFT_WIN_LOG2 [loop] | 3 | 3 | 2 to 4 | gear 0's windows of 2^N cycles: it steps on only at a window's end |
| 0x118 | SHIFT_RUN [loop] | 8 | 4 | 1 to 255 | a window alternates when its longest run is at most this (and its UP count is W/2 +- W/4) |
| 0x11C | G0_MIN [loop] | 16 | 8 | 1 to 65535, <= G0_MAX | gear 0 runs at least this many cycles |
| 0x120 | G0_MAX [loop] | 16 | 160 | 1 to 65535, >= G0_MIN | gear 0 goes to gear 1 after this many cycles, alternating or not |
| 0x124 | G1_MIN [loop] | 16 | 8 | 1 to 65535, <= G1_MAX | gear 1 (also after a hop in tracking) runs at least this many cycles |
| 0x128 | G1_MAX [loop] | 16 | 64 | 1 to 65535, >= G1_MIN | gear 1 shifts to gear 2 after this many cycles, alternating or not |
| 0x12C | CENTRE_MARGIN [loop] | 4 | 7 | 0 to 15 | gear 0 hops the coarse code when the integrator leaves M..32-M units (fine centring) |
| 0x130 | SETTLE_CYCLES [loop] | 8 | 2 | 1 to 255 | parked cycles after loading the codes (the LC tank settles in a few ns) |
| 0x134 | LOCK_WIN [loop] | 8 | 32 | 4 to 255 | lock window, cycles |
| 0x138 | LOCK_GOOD [loop] | 4 | 1 | 1 to 15 | good windows in a row for lock |
| 0x13C | RUN_LOCK [loop] | 8 | 24 | 2 to 255 | a run of equal decisions this long spoils a lock window |
| 0x140 | RUN_MAX [loop] | 8 | 96 | 2 to 255 | a run of equal decisions this long drops lock (above a 15 ps step's run in tracking, 66 in the model; a frequency step of 1 % runs only ~50 cycles on the wrapped phase: the monitor's count catches that) |
| 0x144 | HOP_STEP [loop] | 16 | 11520 | 1 to 32768 | design value of one coarse step, fine units x 2^10 (11.25 units: the extracted DCO's largest lock-code step, U1) |
| 0x148 | RPH_HOLD [loop] | 4 | 2 | 1 to 15 | reference cycles RPH holds the divider chain |
| 0x14C | SPINE_FORCE [loop] | 1 | 0 | 0 to 1 | 1: spine gate open regardless of lock |
| 0x150 | SHIFT_WIN1_LOG2 [loop] | 3 | 4 | 2 to 4 | gear 1's windows of 2^N cycles (longer: its mean sets tracking's start within the 100 kHz step) |
| 0x154 | RUN_RIDE [loop] | 8 | 34 | 2 to 255 | a run of equal decisions this long on a proven lock in tracking rides through (T7, U2: gear 0's levels from the last, the gain doubled every 16 cycles from a ride's run of 160, the integrator at tracking's mean, lock and spine held; a ride's run of 255 drops the lock); a lock with no good window since its rise does not ride; at or above RUN_MAX no ride (docs/notes/loop-ride-through.md, docs/notes/phase-hit-ride-swing.md) |
| 0x180 | PRELOAD [regs] | 1 | 0 | 0 to 1 | 1: start from PRE_C, PRE_INT, PRE_FRAC and skip the band search |
| 0x184 | PRE_C [regs] | 6 | 32 | 0 to 63 | preload coarse code |
| 0x188 | PRE_INT [regs] | 16 | 16384 | 0 to 32768 | preload integrator, fine units x 2^10 (0 to 32.0 units) |
| 0x18C | PRE_FRAC [regs] | 10 | 0 | 0 to 1023 | preload delta-sigma accumulator |
| 0x190 | MAN_BAND [regs] | 1 | 0 | 0 to 1 | 1: the band search takes MAN_C instead of searching |
| 0x194 | MAN_C [regs] | 6 | 32 | 0 to 63 | manual band, coarse code |
| 0x198 | LOCK_RULE [regs] | 2 | 3 | 1 to 3 | lock needs: bit 0 density and run windows, bit 1 also the monitor's count in MON_CNT_MIN..MAX (R1); before its window is whole after a re-phase the running count must be in range for the lock to rise, once whole a count outside drops the lock |
| 0x19C | (reserved) | | | | LEARN_SKIP until design review U1: retired, every start learns the lock code's pairs the table lacks (docs/notes/u1-preloaded-first-hop.md) |
| 0x1A0 | SEARCH_SETTLE [search] | 8 | 16 | 1 to 255 | clk_fb cycles the band search waits after each code change |
| 0x1A4 | SEARCH_MARGIN [search] | 4 | 1 | 0 to 15 | counts beyond 256 at an end code that mean no band is in reach |
| 0x1A8 | PRE_CORR_DN [regs] | 8 | 0 | 0 to 255 | preload of the measured step of the pair (PRE_C - 1, PRE_C): bit 7 valid, bits 6:0 its correction against HOP_STEP in 1/8 fine unit, two's complement (-8.0 to +7.875 units); with PRELOAD it enters the learned table at the load (U1) |
| 0x1AC | PRE_CORR_UP [regs] | 8 | 0 | 0 to 255 | the same for the pair (PRE_C, PRE_C + 1); the last correction learned starts as this one if valid, else as PRE_CORR_DN's (U1) |
| 0x1B0 | MON_SLICE [monitor] | 6 | 8 | 1 to 32 | slice of the sliding frequency-count window, ref/4 periods (8: 32 reference cycles; the window is 8 slices, 256) |
| 0x1B4 | MON_CNT_MIN [monitor] | 12 | 255 | 0 to 4095, <= MON_CNT_MAX | fewest clk_fb edges in the window that pass (256 - 1: the window ends' synchroniser) |
| 0x1B8 | MON_CNT_MAX [monitor] | 12 | 257 | 0 to 4095, >= MON_CNT_MIN | most clk_fb edges in the window that pass (a 1 % step gives 258.6) |
| 0x1BC | MON_DENS_LO [monitor] | 9 | 64 | 0 to 256, <= MON_DENS_HI | fewest UP decisions in 256 that pass (gear 2) |
| 0x1C0 | MON_DENS_HI [monitor] | 9 | 192 | 0 to 256, >= MON_DENS_LO | most UP decisions in 256 that pass (gear 2) |
| 0x1C4 | MON_RUN_MAX [monitor] | 8 | 96 | 2 to 255 | run of equal decisions that flags in gear 2: above a 15 ps step's run in tracking (66 in the model with KI2 6); a 1 % step runs only ~50 on the wrapped phase, the count flags it |
| 0x1C8 | MON_REF_LOST [monitor] | 8 | 64 | 8 to 255 | clk_fb cycles without a ref/4 edge that flag a lost reference |
| 0x1D0 | ST_STEP [selftest] | 6 | 8 | 1 to 63 | coarse codes the self-test steps (about 6 counts) |
| 0x1D4 | ST_MIN_COUNTS [selftest] | 8 | 3 | 1 to 255 | least change of the frequency count that passes |
| 0x1D8 | ST_SETTLE [selftest] | 8 | 16 | 1 to 255 | clk_fb cycles the self-test waits after each code change |

WD_CYCLES, WD_PULSE and RPH_TIMEOUT ([watchdog]) are fixed at build, as parameters
of `watchdog` and `rph_timeout`. They are not APB registers: those blocks must work
when `clk_fb` is stopped, and the configuration copy lives in `clk_fb`.
Indices 21 to 31 are kept for more [loop] registers. A new register takes one row in
`regs`' table (`row()`), one `cfg_*` output and one line here.
