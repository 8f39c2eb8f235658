// regs: the APB register block (pclk) and its crossings: the whole configuration
// table into a copy in clk_fb (sync_bus), the actions, and a status snapshot back.
// The configuration words and the crossings' word registers change only on a write
// or a crossing, so each sits on a clock gated by that event (clk_gate). The map,
// the bad-access answers and the gains' safe point: docs/blocks/logic.md.
// Clocks: pclk, clk_fb. Resets: rst_p_n (PRESETn: the registers, flags and

module regs
  import reg_defaults_pkg::*;
(
  // APB, pclk domain
  input  logic               pclk,              // APB clock
  input  logic               rst_p_n,           // APB reset (PRESETn), active low
  input  logic               rst_pe_n,          // en's reset released into pclk, active low
  input  logic               psel,              // APB select
  input  logic               penable,           // APB enable (access phase)
  input  logic               pwrite,            // APB write
  input  logic [11:0]        paddr,             // APB byte address
  input  logic [31:0]        pwdata,            // APB write data
  output logic [31:0]        prdata,            // APB read data
  output logic               pready,            // APB ready: always 1
  output logic               pslverr,           // APB error: bad access (see above)
  // other domains' status, crossing here through sync2
  input  logic               wd_tog,            // watchdog: flips at each firing (clk_ref)
  input  logic               fb_alive,          // watchdog: clk_fb runs (clk_ref)
  input  logic               rph_kill,          // rph_timeout: RPH released by time out (clk_free)
  // clk_fb side
  input  logic               clk_fb,            // loop clock
  input  logic               rst_fb_n,          // en's reset released into clk_fb (a clk_fb register), active low
  input  logic               lock,              // lock_detect: lock flag
  input  logic [1:0]         gear,              // loop gear: 0, 1, 2, 3 park
  input  logic [3:0]         seq_state,         // seq: state
  input  logic [5:0]         c,                 // coarse code on the DCO
  input  logic [7:0]         hops,              // loop_filter: hops since reset
  input  logic [7:0]         longest_run,       // lock_detect: longest run in gear 2
  input  logic               no_band,           // band_search: no band in reach
  input  logic               search_done,       // band_search: result ready
  input  logic               ref_lost,          // monitor: lost reference (level)
  input  logic               freq_ok,           // monitor: last window within its limits
  input  logic [11:0]        mon_cnt,           // monitor: count of the last window
  input  logic [8:0]         mon_dens,          // monitor: UP decisions in the last 256
  input  logic [7:0]         mon_run,           // monitor: longest run in the last density window
  input  logic [7:0]         mon_hops,          // monitor: hops since clear
  input  logic               freq_ev,           // monitor: pulse, a window outside its limits
  input  logic               dens_ev,           // monitor: pulse, density outside its limits
  input  logic               run_ev,            // monitor: pulse, a run reached MON_RUN_MAX
  input  logic               lost_ev,           // monitor: pulse, the reference was lost
  input  logic               st_busy,           // selftest: running
  input  logic               st_pass,           // selftest: passed
  input  logic               st_fail,           // selftest: failed
  input  logic signed [12:0] st_delta,          // selftest: count change of the step
  input  logic               clk_valid,         // clkgen: the fabric clock is valid (spine gate open, R12)
  output logic               cfg_valid,         // the clk_fb copy holds the written values (since en)
  output logic               gains_pending,     // a gain write waits for the safe point
  output logic               st_start,          // pulse: start the self-test (CTRL bit 0)
  output logic               mon_clear,         // pulse: clear the monitor's hop count (CTRL bit 1)
  // configuration, clk_fb registers: [loop]
  output logic [5:0]         cfg_kp0,           // KP0 (at the safe point)
  output logic [15:0]        cfg_ki0,           // KI0 (at the safe point)
  output logic [1:0]         cfg_g0_steps,      // G0_STEPS
  output logic [15:0]        cfg_ki1,           // KI1 (at the safe point)
  output logic [15:0]        cfg_ki2,           // KI2 (at the safe point)
  output logic [5:0]         cfg_kp0_n,         // KP0 after this edge (loop_filter's kk register)
  output logic [15:0]        cfg_ki0_n,         // KI0 after this edge (loop_filter's gain register)
  output logic [15:0]        cfg_ki1_n,         // KI1 after this edge
  output logic [15:0]        cfg_ki2_n,         // KI2 after this edge
  output logic [2:0]         cfg_shift_win_log2,// SHIFT_WIN_LOG2
  output logic [2:0]         cfg_shift_win1_log2,// SHIFT_WIN1_LOG2
  output logic [2:0]         cfg_shift_win_log2_n,  // SHIFT_WIN_LOG2 after this edge (gear_window's register)
  output logic [2:0]         cfg_shift_win1_log2_n, // SHIFT_WIN1_LOG2 after this edge
  output logic [7:0]         cfg_shift_run,     // SHIFT_RUN
  output logic [15:0]        cfg_g0_min,        // G0_MIN
  output logic [15:0]        cfg_g0_max,        // G0_MAX
  output logic [15:0]        cfg_g1_min,        // G1_MIN
  output logic [15:0]        cfg_g1_max,        // G1_MAX
  output logic [3:0]         cfg_centre_margin, // CENTRE_MARGIN
  output logic [7:0]         cfg_settle_cycles, // SETTLE_CYCLES
  output logic [7:0]         cfg_lock_win,      // LOCK_WIN
  output logic [3:0]         cfg_lock_good,     // LOCK_GOOD
  output logic [7:0]         cfg_run_lock,      // RUN_LOCK
  output logic [7:0]         cfg_run_max,       // RUN_MAX
  output logic [7:0]         cfg_run_ride,      // RUN_RIDE
  output logic [15:0]        cfg_hop_step,      // HOP_STEP
  output logic [3:0]         cfg_rph_hold,      // RPH_HOLD (quasi-static into clk_ref)
  output logic               cfg_spine_force,   // SPINE_FORCE
  // [regs]
  output logic               cfg_preload,       // PRELOAD
  output logic [5:0]         cfg_pre_c,         // PRE_C
  output logic [15:0]        cfg_pre_int,       // PRE_INT
  output logic [9:0]         cfg_pre_frac,      // PRE_FRAC
  output logic               cfg_man_band,      // MAN_BAND
  output logic [5:0]         cfg_man_c,         // MAN_C
  output logic [1:0]         cfg_lock_rule,     // LOCK_RULE
  output logic               cfg_learn_skip,    // LEARN_SKIP
  // [search]
  output logic [7:0]         cfg_search_settle, // SEARCH_SETTLE
  output logic [3:0]         cfg_search_margin, // SEARCH_MARGIN
  // [monitor]
  output logic [5:0]         cfg_mon_slice,     // MON_SLICE
  output logic [11:0]        cfg_mon_cnt_min,   // MON_CNT_MIN
  output logic [11:0]        cfg_mon_cnt_max,   // MON_CNT_MAX
  output logic [8:0]         cfg_mon_dens_lo,   // MON_DENS_LO
  output logic [8:0]         cfg_mon_dens_hi,   // MON_DENS_HI
  output logic [7:0]         cfg_mon_run_max,   // MON_RUN_MAX
  output logic [7:0]         cfg_mon_ref_lost,  // MON_REF_LOST
  // [selftest]
  output logic [5:0]         cfg_st_step,       // ST_STEP
  output logic [7:0]         cfg_st_min_counts, // ST_MIN_COUNTS
  output logic [7:0]         cfg_st_settle      // ST_SETTLE
);

  localparam logic [31:0] ID = 32'h5343_0001;  // "SC", version 1

  // ---- the configuration table: index k at byte address 0x100 + 4 k ----
  localparam logic [5:0] R_KP0            = 6'd0;
  localparam logic [5:0] R_KI0            = 6'd1;
  localparam logic [5:0] R_G0_STEPS       = 6'd2;
  localparam logic [5:0] R_KI1            = 6'd3;
  localparam logic [5:0] R_KI2            = 6'd4;
  localparam logic [5:0] R_SHIFT_WIN_LOG2 = 6'd5;
  localparam logic [5:0] R_SHIFT_RUN      = 6'd6;
  localparam logic [5:0] R_G0_MIN         = 6'd7;
  localparam logic [5:0] R_G0_MAX         = 6'd8;
  localparam logic [5:0] R_G1_MIN         = 6'd9;
  localparam logic [5:0] R_G1_MAX         = 6'd10;
  localparam logic [5:0] R_CENTRE_MARGIN  = 6'd11;
  localparam logic [5:0] R_SETTLE_CYCLES  = 6'd12;
  localparam logic [5:0] R_LOCK_WIN       = 6'd13;
  localparam logic [5:0] R_LOCK_GOOD      = 6'd14;
  localparam logic [5:0] R_RUN_LOCK       = 6'd15;
  localparam logic [5:0] R_RUN_MAX        = 6'd16;
  localparam logic [5:0] R_HOP_STEP       = 6'd17;
  localparam logic [5:0] R_RPH_HOLD       = 6'd18;
  localparam logic [5:0] R_SPINE_FORCE    = 6'd19;
  localparam logic [5:0] R_SHIFT_WIN1_LOG2= 6'd20;
  localparam logic [5:0] R_RUN_RIDE       = 6'd21;   // 22 .. 31 kept for [loop]
  localparam logic [5:0] R_PRELOAD        = 6'd32;
  localparam logic [5:0] R_PRE_C          = 6'd33;
  localparam logic [5:0] R_PRE_INT        = 6'd34;
  localparam logic [5:0] R_PRE_FRAC       = 6'd35;
  localparam logic [5:0] R_MAN_BAND       = 6'd36;
  localparam logic [5:0] R_MAN_C          = 6'd37;
  localparam logic [5:0] R_LOCK_RULE      = 6'd38;
  localparam logic [5:0] R_LEARN_SKIP     = 6'd39;
  localparam logic [5:0] R_SEARCH_SETTLE  = 6'd40;
  localparam logic [5:0] R_SEARCH_MARGIN  = 6'd41;
  localparam logic [5:0] R_MON_SLICE      = 6'd44;
  localparam logic [5:0] R_MON_CNT_MIN    = 6'd45;
  localparam logic [5:0] R_MON_CNT_MAX    = 6'd46;
  localparam logic [5:0] R_MON_DENS_LO    = 6'd47;
  localparam logic [5:0] R_MON_DENS_HI    = 6'd48;
  localparam logic [5:0] R_MON_RUN_MAX    = 6'd49;
  localparam logic [5:0] R_MON_REF_LOST   = 6'd50;
  localparam logic [5:0] R_ST_STEP        = 6'd52;
  localparam logic [5:0] R_ST_MIN_COUNTS  = 6'd53;
  localparam logic [5:0] R_ST_SETTLE      = 6'd54;
  // the table crossing into clk_fb: 64 slots of 16 bits (unmapped slots and the
  // bits above each register's range are constant 0 and synthesise away), and
  // the answer bit
  localparam int TW     = 64 * 16 + 1;
  localparam int ANSWER = 64 * 16;

  // One row a register: {mapped, reset value, least value, greatest value}.
  function automatic logic [48:0] row(input logic [5:0] k);
    case (k)
      R_KP0:            row = {1'b1, 16'(KP0_RST),            16'd0,  16'd63};
      R_KI0:            row = {1'b1, 16'(KI0_RST),            16'd0,  16'hffff};
      R_G0_STEPS:       row = {1'b1, 16'(G0_STEPS_RST),       16'd0,  16'd3};
      R_KI1:            row = {1'b1, 16'(KI1_RST),            16'd1,  16'hffff};  // > KI2
      R_KI2:            row = {1'b1, 16'(KI2_RST),            16'd0,  16'hfffe};  // < KI1
      R_SHIFT_WIN_LOG2: row = {1'b1, 16'(SHIFT_WIN_LOG2_RST), 16'd2,  16'd4};  // gear_window holds 2^4 at most
      R_SHIFT_RUN:      row = {1'b1, 16'(SHIFT_RUN_RST),      16'd1,  16'd255};
      R_G0_MIN:         row = {1'b1, 16'(G0_MIN_RST),         16'd1,  16'hffff};  // <= G0_MAX
      R_G0_MAX:         row = {1'b1, 16'(G0_MAX_RST),         16'd1,  16'hffff};
      R_G1_MIN:         row = {1'b1, 16'(G1_MIN_RST),         16'd1,  16'hffff};  // <= G1_MAX
      R_G1_MAX:         row = {1'b1, 16'(G1_MAX_RST),         16'd1,  16'hffff};
      R_CENTRE_MARGIN:  row = {1'b1, 16'(CENTRE_MARGIN_RST),  16'd0,  16'd15};
      R_SETTLE_CYCLES:  row = {1'b1, 16'(SETTLE_CYCLES_RST),  16'd1,  16'd255};
      R_LOCK_WIN:       row = {1'b1, 16'(LOCK_WIN_RST),       16'd4,  16'd255};
      R_LOCK_GOOD:      row = {1'b1, 16'(LOCK_GOOD_RST),      16'd1,  16'd15};
      R_RUN_LOCK:       row = {1'b1, 16'(RUN_LOCK_RST),       16'd2,  16'd255};
      R_RUN_MAX:        row = {1'b1, 16'(RUN_MAX_RST),        16'd2,  16'd255};
      R_HOP_STEP:       row = {1'b1, 16'(HOP_STEP_RST),       16'd1,  16'd32768}; // at most 32.0 units
      R_RPH_HOLD:       row = {1'b1, 16'(RPH_HOLD_RST),       16'd1,  16'd15};
      R_SPINE_FORCE:    row = {1'b1, 16'(SPINE_FORCE_RST),    16'd0,  16'd1};
      R_SHIFT_WIN1_LOG2:row = {1'b1, 16'(SHIFT_WIN1_LOG2_RST),16'd2,  16'd4};  // gear_window holds 2^4 at most
      R_RUN_RIDE:       row = {1'b1, 16'(RUN_RIDE_RST),       16'd2,  16'd255};
      R_PRELOAD:        row = {1'b1, 16'(PRELOAD_RST),        16'd0,  16'd1};
      R_PRE_C:          row = {1'b1, 16'(PRE_C_RST),          16'd0,  16'd63};
      R_PRE_INT:        row = {1'b1, 16'(PRE_INT_RST),        16'd0,  16'd32768}; // at most 32.0 units
      R_PRE_FRAC:       row = {1'b1, 16'(PRE_FRAC_RST),       16'd0,  16'd1023};
      R_MAN_BAND:       row = {1'b1, 16'(MAN_BAND_RST),       16'd0,  16'd1};
      R_MAN_C:          row = {1'b1, 16'(MAN_C_RST),          16'd0,  16'd63};
      R_LOCK_RULE:      row = {1'b1, 16'(LOCK_RULE_RST),      16'd1,  16'd3};
      R_LEARN_SKIP:     row = {1'b1, 16'(LEARN_SKIP_RST),     16'd0,  16'd1};
      R_SEARCH_SETTLE:  row = {1'b1, 16'(SEARCH_SETTLE_RST),  16'd1,  16'd255};
      R_SEARCH_MARGIN:  row = {1'b1, 16'(SEARCH_MARGIN_RST),  16'd0,  16'd15};
      R_MON_SLICE:      row = {1'b1, 16'(MON_SLICE_RST),      16'd1,  16'd32};    // window of 8 slices: up to 1024 reference cycles
      R_MON_CNT_MIN:    row = {1'b1, 16'(MON_CNT_MIN_RST),    16'd0,  16'd4095};  // <= MON_CNT_MAX
      R_MON_CNT_MAX:    row = {1'b1, 16'(MON_CNT_MAX_RST),    16'd0,  16'd4095};
      R_MON_DENS_LO:    row = {1'b1, 16'(MON_DENS_LO_RST),    16'd0,  16'd256};   // <= MON_DENS_HI
      R_MON_DENS_HI:    row = {1'b1, 16'(MON_DENS_HI_RST),    16'd0,  16'd256};
      R_MON_RUN_MAX:    row = {1'b1, 16'(MON_RUN_MAX_RST),    16'd2,  16'd255};
      R_MON_REF_LOST:   row = {1'b1, 16'(MON_REF_LOST_RST),   16'd8,  16'd255};   // ref4_rise comes every <= 5 cycles
      R_ST_STEP:        row = {1'b1, 16'(ST_STEP_RST),        16'd1,  16'd63};
      R_ST_MIN_COUNTS:  row = {1'b1, 16'(ST_MIN_COUNTS_RST),  16'd1,  16'd255};
      R_ST_SETTLE:      row = {1'b1, 16'(ST_SETTLE_RST),      16'd1,  16'd255};
      default:          row = '0;
    endcase
  endfunction

  function automatic logic mapped(input logic [5:0] k);
    logic [48:0] r;
    r = row(k);
    mapped = 1'(r >> 48);
  endfunction
  function automatic logic [15:0] rst_of(input logic [5:0] k);
    logic [48:0] r;
    r = row(k);
    rst_of = 16'(r >> 32);
  endfunction
  function automatic logic [15:0] min_of(input logic [5:0] k);
    logic [48:0] r;
    r = row(k);
    min_of = 16'(r >> 16);
  endfunction
  function automatic logic [15:0] max_of(input logic [5:0] k);
    logic [48:0] r;
    r = row(k);
    max_of = 16'(r);
  endfunction
  // the bits a register holds: every bit up to its greatest value's top bit
  function automatic logic [15:0] mask_of(input logic [5:0] k);
    logic [15:0] m;
    m = max_of(k);
    m = m | (m >> 1);
    m = m | (m >> 2);
    m = m | (m >> 4);
    m = m | (m >> 8);
    mask_of = m;
  endfunction
  function automatic logic [63:0] map_all();
    for (int k = 0; k < 64; k++) map_all[k] = mapped(6'(k));
  endfunction

  localparam logic [63:0] MAP = map_all();

  // the table of defaults: the clk_fb copy's reset value
  function automatic logic [TW-1:0] rst_table();
    rst_table = '0;
    for (int k = 0; k < 64; k++) rst_table[16*k +: 16] = rst_of(6'(k));
  endfunction

  localparam logic [TW-1:0] RST_TABLE = rst_table();

  // ---- pclk side: APB ----
  logic [15:0] cfg_q [64];      // the registers as written (APB reads these)
  logic        tbl_dirty;       // written since the last table was sent
  logic        tbl_fresh;       // the clk_fb side needs its answer table (en, PRESETn)
  logic [1:0]  act_pend;        // CTRL actions not yet sent
  logic [9:0]  flags;           // sticky flags (FLAGS)
  logic [3:0]  wd_count;        // watchdog firings, saturating
  logic [11:0] err_addr;        // address of the last bad access
  logic        err_wr;          // it was a write
  logic        wd_tog_s;        // wd_tog in pclk
  logic        wd_tog_d;        // wd_tog_s one pclk cycle later
  logic        fb_alive_s;      // fb_alive in pclk
  logic        rph_kill_s;      // rph_kill in pclk
  logic        fb_up_s;         // the clk_fb side is out of reset, in pclk
  logic        rst_send_n;      // the send flags' reset: en or PRESETn
  logic        s_lock_d;        // lock of the previous snapshot

  logic        acc;             // APB access phase
  logic        wr;              // write access
  logic [5:0]  idx;             // configuration index of paddr
  logic        is_cfg;          // paddr is a configuration register
  logic        in_range;        // pwdata within the register's range
  logic        ctrl_undef;      // pwdata sets a CTRL bit with no action
  logic        pair_ok;         // pwdata agrees with its partner register
  logic        bad;             // this access gets pslverr
  logic        cfg_wr;          // a configuration write is accepted
  logic [31:0] rdata;           // read data of paddr
  logic [15:0] wval;            // pwdata's low half

  // table and actions, pclk -> clk_fb
  logic [TW-1:0] tbl_src;       // the table as sent: the registers and the answer bit
  logic        tbl_ready;       // the table's sync_bus is idle
  logic        tbl_send;        // a table to send
  logic        tbl_take;        // it is taken this cycle
  logic [TW-1:0] tbl_fb;        // the table in clk_fb (the copy)
  logic [TW-1:0] tbl_fb_n;      // the copy after this clk_fb edge
  logic        tbl_load_fb;     // pulse: a new table in clk_fb
  logic        act_ready;       // the actions' sync_bus is idle
  logic        act_send;        // actions to send
  logic        act_take;        // they are taken this cycle
  logic [1:0]  act_fb;          // the actions in clk_fb
  logic        act_load_fb;     // pulse: new actions in clk_fb

  // status snapshot, clk_fb -> pclk
  localparam int SW = 93;
  logic [SW-1:0] snap_src;
  logic [SW-1:0] snap;
  logic          snap_load;
  logic          snap_ready;
  logic          s_lock, s_no_band, s_search_done, s_ref_lost, s_freq_ok;
  logic          s_st_busy, s_st_pass, s_st_fail, s_clk_valid, s_gains_pending, s_cfg_valid;
  logic [1:0]    s_gear;
  logic [3:0]    s_seq_state;
  logic [5:0]    s_c;
  logic [7:0]    s_hops, s_longest_run, s_mon_run, s_mon_hops;
  logic [11:0]   s_mon_cnt;
  logic [12:0]   s_st_delta;
  logic [8:0]    s_mon_dens;
  logic [3:0]    s_ev;          // {freq, dens, run, lost} events since the last snapshot

  localparam int F_FREQ = 0, F_DENS = 1, F_RUN = 2, F_REF_LOST = 3, F_WD = 4,
                 F_NO_BAND = 5, F_ST_FAIL = 6, F_BAD = 7, F_UNLOCK = 8, F_RPH_TO = 9;
  logic [9:0]  flags_set;       // flags raised this cycle

  sync2 u_sync_wd    (.clk_dst(pclk), .rst_dst_n(rst_p_n), .d(wd_tog),   .q(wd_tog_s));
  sync2 u_sync_alive (.clk_dst(pclk), .rst_dst_n(rst_p_n), .d(fb_alive), .q(fb_alive_s));
  sync2 u_sync_kill  (.clk_dst(pclk), .rst_dst_n(rst_p_n), .d(rph_kill), .q(rph_kill_s));
  // the clk_fb side's reset release, as a level (rst_fb_n is the clk_fb register of
  // clkgen's reset synchroniser): the table goes only once that side can take it
  sync2 u_sync_fb_up (.clk_dst(pclk), .rst_dst_n(rst_pe_n), .d(rst_fb_n), .q(fb_up_s));

  assign acc    = psel && penable;
  assign wr     = acc && pwrite;
  assign idx    = paddr[7:2];
  assign is_cfg = (paddr[11:8] == 4'h1) && (paddr[1:0] == 2'b00) && mapped(idx);
  assign wval   = pwdata[15:0];

  assign ctrl_undef = (pwdata[31:2] != 30'd0);
  assign in_range = (pwdata[31:16] == 16'd0) && (wval >= min_of(idx)) && (wval <= max_of(idx));

  always_comb begin
    case (idx)
      R_KI1:         pair_ok = wval >  cfg_q[R_KI2];
      R_KI2:         pair_ok = wval <  cfg_q[R_KI1];
      R_G0_MIN:      pair_ok = wval <= cfg_q[R_G0_MAX];
      R_G0_MAX:      pair_ok = wval >= cfg_q[R_G0_MIN];
      R_G1_MIN:      pair_ok = wval <= cfg_q[R_G1_MAX];
      R_G1_MAX:      pair_ok = wval >= cfg_q[R_G1_MIN];
      R_MON_CNT_MIN: pair_ok = wval <= cfg_q[R_MON_CNT_MAX];
      R_MON_CNT_MAX: pair_ok = wval >= cfg_q[R_MON_CNT_MIN];
      R_MON_DENS_LO: pair_ok = wval <= cfg_q[R_MON_DENS_HI];
      R_MON_DENS_HI: pair_ok = wval >= cfg_q[R_MON_DENS_LO];
      default:       pair_ok = 1'b1;
    endcase
  end

  // read data and the defined answer of each access
  always_comb begin
    rdata = 32'd0;
    bad   = 1'b1;
    if (is_cfg) begin
      rdata = {16'd0, cfg_q[idx]};
      bad   = pwrite && !(in_range && pair_ok);
    end else begin
      case (paddr)
        12'h000: begin rdata = ID;                            bad = pwrite; end
        12'h004: begin rdata = 32'd0;                         bad = pwrite && ctrl_undef; end
        12'h008: begin rdata = {22'd0, flags};                bad = 1'b0; end
        12'h00C: begin
          rdata = {12'd0, rph_kill_s, fb_alive_s,
                   tbl_dirty || tbl_fresh || !tbl_ready || (act_pend != 2'd0) || !act_ready,
                   s_cfg_valid, s_gains_pending, s_clk_valid, s_st_fail, s_st_pass, s_st_busy,
                   s_freq_ok, s_ref_lost, s_search_done, s_no_band, s_seq_state, s_gear, s_lock};
          bad   = pwrite;
        end
        12'h010: begin rdata = {8'd0, s_longest_run, s_hops, 2'd0, s_c};      bad = pwrite; end
        12'h014: begin rdata = {3'd0, s_st_delta, 4'd0, s_mon_cnt};           bad = pwrite; end
        12'h018: begin rdata = {s_mon_hops, s_mon_run, 7'd0, s_mon_dens};     bad = pwrite; end
        12'h01C: begin rdata = {28'd0, wd_count};                             bad = pwrite; end
        12'h020: begin rdata = {15'd0, err_wr, 4'd0, err_addr};              bad = pwrite; end
        default: begin rdata = 32'd0;                                         bad = 1'b1; end
      endcase
    end
  end

  assign pready  = 1'b1;
  assign pslverr = acc && bad;
  assign prdata  = (acc && !bad) ? rdata : 32'd0;
  assign cfg_wr  = wr && is_cfg && !bad;

  // the table: every register, and the answer bit (the first table since en)
  always_comb begin
    tbl_src = '0;
    for (int k = 0; k < 64; k++) tbl_src[16*k +: 16] = MAP[k] ? cfg_q[k] : 16'd0;
    tbl_src[ANSWER] = tbl_fresh;
  end

  // sent when the clk_fb side is up, something is new, and no write is under way
  assign tbl_send = fb_up_s && (tbl_dirty || tbl_fresh) && !(psel && pwrite);
  assign tbl_take = tbl_send && tbl_ready;
  assign act_send = fb_up_s && (act_pend != 2'd0);
  assign act_take = act_send && act_ready;
  assign rst_send_n = rst_pe_n & rst_p_n;

  always_ff @(posedge pclk or negedge rst_send_n) begin
    if (!rst_send_n) begin
      tbl_dirty <= 1'b0;
      tbl_fresh <= 1'b1;
    end else if (tbl_take) begin
      tbl_dirty <= cfg_wr;        // a write in the same cycle is not in this table
      tbl_fresh <= 1'b0;
    end else if (cfg_wr) begin
      tbl_dirty <= 1'b1;
    end
  end

  // sticky flags raised this cycle (bit order: F_RPH_TO .. F_FREQ)
  assign flags_set = {rph_kill_s,                                   // F_RPH_TO
                      snap_load && s_lock_d && !s_lock,             // F_UNLOCK
                      acc && bad,                                   // F_BAD
                      snap_load && s_st_fail,                       // F_ST_FAIL
                      snap_load && s_no_band,                       // F_NO_BAND
                      wd_tog_s != wd_tog_d,                         // F_WD
                      snap_load && (s_ev[0] || s_ref_lost),         // F_REF_LOST
                      snap_load && s_ev[1],                         // F_RUN
                      snap_load && s_ev[2],                         // F_DENS
                      snap_load && s_ev[3]};                        // F_FREQ

  always_ff @(posedge pclk or negedge rst_p_n) begin
    if (!rst_p_n) begin
      act_pend   <= 2'd0;
      flags      <= 10'd0;
      wd_count   <= 4'd0;
      err_addr   <= 12'd0;
      err_wr     <= 1'b0;
      wd_tog_d   <= 1'b0;
      s_lock_d   <= 1'b0;
    end else begin
      // actions wait here until taken; one written in the same cycle stays
      if (wr && paddr == 12'h004 && !bad)
        act_pend <= (act_take ? 2'd0 : act_pend) | pwdata[1:0];
      else if (act_take)
        act_pend <= 2'd0;
      // flags: write 1 to clear; a flag raised in the same cycle stays
      if (wr && paddr == 12'h008)
        flags <= (flags & ~pwdata[9:0]) | flags_set;
      else
        flags <= flags | flags_set;
      if (acc && bad) begin
        err_addr <= paddr;
        err_wr   <= pwrite;
      end
      wd_tog_d <= wd_tog_s;
      if (wd_tog_s != wd_tog_d && wd_count != 4'hf)
        wd_count <= wd_count + 4'd1;
      if (snap_load)
        s_lock_d <= s_lock;
    end
  end

  // the configuration registers change only on a write: their clock is gated by it
  logic pclk_cfg;  // pclk on the cycles of an accepted configuration write
  // (open in reset too: the bank then also takes its reset values on clock edges, as a
  // simulator needs when the reset starts low with no edge)
  clk_gate u_cg_cfg (.clk(pclk), .en(cfg_wr || !rst_p_n), .gclk(pclk_cfg));

  always_ff @(posedge pclk_cfg or negedge rst_p_n) begin
    if (!rst_p_n) begin
      for (int k = 0; k < 64; k++) cfg_q[k] <= rst_of(6'(k));
    end else begin
      for (int k = 0; k < 64; k++)
        if (cfg_wr && idx == 6'(k)) cfg_q[k] <= wval & mask_of(6'(k));
    end
  end

  // both crossings' pclk sides are reset by en alone (with their clk_fb sides),
  // never by PRESETn alone: a handshake is never cut on one side only
  sync_bus #(.WIDTH(TW), .RST_VAL(RST_TABLE), .GATE(1'b1)) u_table (
    .clk_src   (pclk),
    .rst_src_n (rst_pe_n),
    .src_send  (tbl_send),
    .src_data  (tbl_src),
    .src_ready (tbl_ready),
    .clk_dst   (clk_fb),
    .rst_dst_n (rst_fb_n),
    .dst_data  (tbl_fb),
    .dst_data_n(tbl_fb_n),
    .dst_load  (tbl_load_fb)
  );

  sync_bus #(.WIDTH(2)) u_actions (
    .clk_src   (pclk),
    .rst_src_n (rst_pe_n),
    .src_send  (act_send),
    .src_data  (act_pend),
    .src_ready (act_ready),
    .clk_dst   (clk_fb),
    .rst_dst_n (rst_fb_n),
    .dst_data  (act_fb),
    .dst_data_n(),                  // (the word after the edge: not needed here)
    .dst_load  (act_load_fb)
  );

  // ---- clk_fb side: the configuration copy ----
  logic        valid_q;         // the answer table has landed since en
  logic [1:0]  gear_d;          // gear one cycle earlier
  logic        safe;            // the gains may change now
  logic [3:0]  ev_pend;         // monitor events not yet in a snapshot
  logic [3:0]  ev_all;          // ev_pend and this cycle's events

  // the copy is valid from the cycle the answer table lands (tbl_fb and
  // tbl_load_fb are registers of the same edge)
  assign cfg_valid = valid_q || (tbl_load_fb && tbl_fb[ANSWER]);
  assign safe      = !lock || (gear != gear_d);

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      valid_q   <= 1'b0;
      st_start  <= 1'b0;
      mon_clear <= 1'b0;
    end else begin
      valid_q   <= cfg_valid;
      st_start  <= act_load_fb && act_fb[0];
      mon_clear <= act_load_fb && act_fb[1];
    end
  end

  // the clk_fb copy, register by register
  logic [15:0] cfg_fb [64];
  always_comb begin
    for (int k = 0; k < 64; k++) cfg_fb[k] = tbl_fb[16*k +: 16];
  end

  // the loop gains, changed only at the safe point
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      gear_d  <= 2'd3;
      cfg_kp0 <= KP0_RST;
      cfg_ki0 <= KI0_RST;
      cfg_ki1 <= KI1_RST;
      cfg_ki2 <= KI2_RST;
    end else begin
      gear_d <= gear;
      if (safe) begin
        cfg_kp0 <= cfg_fb[R_KP0][5:0];
        cfg_ki0 <= cfg_fb[R_KI0];
        cfg_ki1 <= cfg_fb[R_KI1];
        cfg_ki2 <= cfg_fb[R_KI2];
      end
    end
  end

  assign cfg_kp0_n = safe ? cfg_fb[R_KP0][5:0] : cfg_kp0;
  assign cfg_ki0_n = safe ? cfg_fb[R_KI0] : cfg_ki0;
  assign cfg_ki1_n = safe ? cfg_fb[R_KI1] : cfg_ki1;
  assign cfg_ki2_n = safe ? cfg_fb[R_KI2] : cfg_ki2;

  assign gains_pending = (cfg_kp0 != cfg_fb[R_KP0][5:0]) || (cfg_ki0 != cfg_fb[R_KI0])
                      || (cfg_ki1 != cfg_fb[R_KI1])       || (cfg_ki2 != cfg_fb[R_KI2]);

  assign cfg_g0_steps       = cfg_fb[R_G0_STEPS][1:0];
  assign cfg_shift_win_log2 = cfg_fb[R_SHIFT_WIN_LOG2][2:0];
  assign cfg_shift_win1_log2= cfg_fb[R_SHIFT_WIN1_LOG2][2:0];
  assign cfg_shift_win_log2_n  = tbl_fb_n[16*R_SHIFT_WIN_LOG2 +: 3];
  assign cfg_shift_win1_log2_n = tbl_fb_n[16*R_SHIFT_WIN1_LOG2 +: 3];
  assign cfg_shift_run      = cfg_fb[R_SHIFT_RUN][7:0];
  assign cfg_g0_min         = cfg_fb[R_G0_MIN];
  assign cfg_g0_max         = cfg_fb[R_G0_MAX];
  assign cfg_g1_min         = cfg_fb[R_G1_MIN];
  assign cfg_g1_max         = cfg_fb[R_G1_MAX];
  assign cfg_centre_margin  = cfg_fb[R_CENTRE_MARGIN][3:0];
  assign cfg_settle_cycles  = cfg_fb[R_SETTLE_CYCLES][7:0];
  assign cfg_lock_win       = cfg_fb[R_LOCK_WIN][7:0];
  assign cfg_lock_good      = cfg_fb[R_LOCK_GOOD][3:0];
  assign cfg_run_lock       = cfg_fb[R_RUN_LOCK][7:0];
  assign cfg_run_max        = cfg_fb[R_RUN_MAX][7:0];
  assign cfg_run_ride       = cfg_fb[R_RUN_RIDE][7:0];
  assign cfg_hop_step       = cfg_fb[R_HOP_STEP];
  assign cfg_rph_hold       = cfg_fb[R_RPH_HOLD][3:0];
  assign cfg_spine_force    = cfg_fb[R_SPINE_FORCE][0];
  assign cfg_preload        = cfg_fb[R_PRELOAD][0];
  assign cfg_pre_c          = cfg_fb[R_PRE_C][5:0];
  assign cfg_pre_int        = cfg_fb[R_PRE_INT];
  assign cfg_pre_frac       = cfg_fb[R_PRE_FRAC][9:0];
  assign cfg_man_band       = cfg_fb[R_MAN_BAND][0];
  assign cfg_man_c          = cfg_fb[R_MAN_C][5:0];
  assign cfg_lock_rule      = cfg_fb[R_LOCK_RULE][1:0];
  assign cfg_learn_skip     = cfg_fb[R_LEARN_SKIP][0];
  assign cfg_search_settle  = cfg_fb[R_SEARCH_SETTLE][7:0];
  assign cfg_search_margin  = cfg_fb[R_SEARCH_MARGIN][3:0];
  assign cfg_mon_slice      = cfg_fb[R_MON_SLICE][5:0];
  assign cfg_mon_cnt_min    = cfg_fb[R_MON_CNT_MIN][11:0];
  assign cfg_mon_cnt_max    = cfg_fb[R_MON_CNT_MAX][11:0];
  assign cfg_mon_dens_lo    = cfg_fb[R_MON_DENS_LO][8:0];
  assign cfg_mon_dens_hi    = cfg_fb[R_MON_DENS_HI][8:0];
  assign cfg_mon_run_max    = cfg_fb[R_MON_RUN_MAX][7:0];
  assign cfg_mon_ref_lost   = cfg_fb[R_MON_REF_LOST][7:0];
  assign cfg_st_step        = cfg_fb[R_ST_STEP][5:0];
  assign cfg_st_min_counts  = cfg_fb[R_ST_MIN_COUNTS][7:0];
  assign cfg_st_settle      = cfg_fb[R_ST_SETTLE][7:0];

  // ---- status snapshot, clk_fb -> pclk ----
  assign ev_all   = ev_pend | {freq_ev, dens_ev, run_ev, lost_ev};
  assign snap_src = {lock, gear, seq_state, no_band, search_done, ref_lost, freq_ok,
                     st_busy, st_pass, st_fail, clk_valid, gains_pending, cfg_valid,
                     c, hops, longest_run, mon_cnt, st_delta, mon_dens, mon_run, mon_hops, ev_all};

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) ev_pend <= 4'd0;
    else           ev_pend <= snap_ready ? 4'd0 : ev_all;   // a snapshot is taken whenever ready
  end

  sync_bus #(.WIDTH(SW), .GATE(1'b1)) u_status (
    .clk_src   (clk_fb),
    .rst_src_n (rst_fb_n),
    .src_send  (1'b1),
    .src_data  (snap_src),
    .src_ready (snap_ready),
    .clk_dst   (pclk),
    .rst_dst_n (rst_p_n),
    .dst_data  (snap),
    .dst_data_n(),                  // (the word after the edge: not needed here)
    .dst_load  (snap_load)
  );

  assign {s_lock, s_gear, s_seq_state, s_no_band, s_search_done, s_ref_lost, s_freq_ok,
          s_st_busy, s_st_pass, s_st_fail, s_clk_valid, s_gains_pending, s_cfg_valid,
          s_c, s_hops, s_longest_run, s_mon_cnt, s_st_delta, s_mon_dens, s_mon_run, s_mon_hops,
          s_ev} = snap;

endmodule
