`timescale 1ns/1ps
// The PLL's logic, on REF; the reference's own watchdog (REF_LOST) on FB.
module pll_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fb,         // fbdiv's output
  input  logic [11:0] rc,         // rcount's Q11..Q0: the ring's rising edges while RGATE is high
  input  logic        large_v,    // seqdet's LARGE SMALL LOCK, raw
  input  logic        small_v,
  input  logic        lock_v,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        en,         // EN: bias and ring
  output logic        bfast,      // BFAST, the ring's reference-filter bypass during the bias's start
  output logic        rgate,      // RGATE: rcount counts while high (the trim, the watchdog's step)
  output logic        rst_loop,   // RST: fbdiv, pfd_tri, seqdet
  output logic        cal,        // CAL, on REF's falling edge with the gear
  output logic [1:0]  psel,       // PSEL: 0 = 0.5 V, 1 = 0.9 V, 2 = 1.3 V
  output logic [3:0]  band,       // BAND
  output logic [5:0]  trim,       // TRIM
  output logic [2:0]  gear,       // GEAR0..2, one-hot 1x 2x 3x
  output logic [4:0]  n,          // fbdiv's N
  output logic [1:0]  d,          // outdiv's log2 D
  output logic        oe,         // OE
  output logic        ref_lost,   // REF_LOST: no REF edge for 16 FB cycles (FB domain); OE and the
                                  // pump's legs are off while it is high
  output logic        lock,       // LOCK, low while REF_LOST is high
  output logic        lol,        // lock lost and not yet regained (STATUS holds the sticky bit)
  output logic        band_fail
);

  // reset asserted at once, released on REF through two flops
  logic rst_s1, rst_s2;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      rst_s1 <= 1'b0;
      rst_s2 <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      rst_s2 <= rst_s1;
    end

  logic        enable, manual, restart, load_nd, run, cal_p, flush, oe_hold, oe_seq, lock_g;
  logic        tab_hit, tab_use, tab_store, tab_clear, tab_flush, ref_back, lost_ref, slipped;
  logic [3:0]  tab_band;
  logic [5:0]  tab_trim;
  logic [4:0]  n_set;
  logic [1:0]  d_set;
  logic [11:0] bw_k, edges, bs_count, bt_count, dc;
  logic [3:0]  band_man, bs_band, seq_state;
  logic [5:0]  trim_man, bt_trim;
  logic [2:0]  gear_man, gear_oh;
  logic        bs_start, bs_nb_start, bs_done, bs_nb_fail;
  logic        bt_start, bt_meas_done, bt_done, bt_fail, bt_lock_hi, bs_gate, bt_gate;
  logic [1:0]  bt_tap;

  // rcount's count moves only while RGATE is high, and is read only after RGATE has been low for
  // three REF cycles, when it has long settled: two flops keep the inputs' metastability off the
  // logic, and no Gray code is needed
  logic [11:0] rc_s1, rc_s2;
  always_ff @(posedge clk_ref or negedge rst_s2)
    if (!rst_s2) begin
      rc_s1 <= '0;
      rc_s2 <= '0;
    end else begin
      rc_s1 <= rc;
      rc_s2 <= rc_s1;
    end
  assign rgate = bs_gate | bt_gate;

  fcount u_fcount (
    .clk_ref, .rst_n(rst_s2), .fb, .edges
  );

  band_search u_band (
    .clk_ref, .rst_n(rst_s2), .start(bs_start), .nb_start(bs_nb_start), .edges,
    .rc(rc_s2), .n, .lock_hi(bt_lock_hi), .gate(bs_gate),
    .band(bs_band), .done(bs_done), .nb_fail(bs_nb_fail), .count(bs_count)
  );

  bw_trim u_trim (
    .clk_ref, .rst_n(rst_s2), .start(bt_start), .rc(rc_s2), .n, .k(bw_k), .gate(bt_gate),
    .tap(bt_tap), .meas_done(bt_meas_done), .done(bt_done), .fail(bt_fail), .lock_hi(bt_lock_hi),
    .trim(bt_trim), .dc, .count(bt_count)
  );

  gear u_gear (
    .clk_ref, .rst_n(rst_s2), .large_v, .small_v, .lock_v, .run, .ref_back, .gear_oh, .lock(lock_g), .lol,
    .slipped
  );

  seq u_seq (
    .clk_ref, .rst_n(rst_s2), .enable, .manual, .restart, .lock(lock_g), .lost_large(slipped), .oe_hold,
    .lost_ref, .tab_hit, .tab_use, .tab_store, .tab_clear, .tab_flush, .ref_back,
    .bs_start, .bs_nb_start, .bs_done, .bs_nb_fail,
    .bt_start, .bt_tap, .bt_meas_done, .bt_done, .bt_fail,
    .en, .bfast, .rst_loop, .cal(cal_p), .psel, .run, .oe(oe_seq), .band_fail, .load_nd,
    .state(seq_state)
  );

  // each N's band and code from its first lock (a write of N parks on them)
  ntable u_tab (
    .clk_ref, .rst_n(rst_s2), .flush(tab_flush | flush), .store(tab_store), .clear(tab_clear),
    .n_use(n), .n_ask(n_set), .band_in(band), .trim_in(trim), .hit(tab_hit), .band(tab_band),
    .trim(tab_trim)
  );

  // REF_LOST on FB, armed while the ring runs and fbdiv counts
  ref_watch u_refw (
    .clk_ref, .rst_n(rst_s2), .fb, .arm(en & ~rst_loop), .ref_lost, .lost_ref
  );

  // N and D reach the dividers only while OE is low (the sequencer's load pulse)
  always_ff @(posedge clk_ref or negedge rst_s2)
    if (!rst_s2) begin
      n <= 5'd16;
      d <= 2'd0;
    end else if (load_nd) begin
      n <= n_set;
      d <= d_set;
    end

  // the manual gear, too, moves only on REF's falling edge, when the pump is idle (R3), and is no
  // leg while the loop is open. CAL moves on the same falling edge as the gear: it rises as the last
  // leg is switched off and falls as the 3x leg is switched on, so no leg pumps against the clamp
  // (review H1) and the loop is never left open with no leg for half a cycle.
  logic       manual_n;
  logic [2:0] gear_man_n;
  always_ff @(negedge clk_ref or negedge rst_s2)
    if (!rst_s2) begin
      manual_n   <= 1'b0;
      gear_man_n <= 3'b000;
      cal        <= 1'b1;
    end else begin
      manual_n   <= manual;
      gear_man_n <= run ? gear_man : 3'b000;
      cal        <= cal_p;
    end

  assign band = manual ? band_man : tab_use ? tab_band : bs_band;
  assign trim = manual ? trim_man : tab_use ? tab_trim : bt_trim;
  // with REF stopped no leg pumps, so VCTRL holds but for its leakage, and OE is off: both gated
  // by the FB domain's flag, as the REF domain is frozen
  assign gear = (manual_n ? gear_man_n : gear_oh) & {3{~ref_lost}};
  assign oe   = oe_seq & ~ref_lost;
  assign lock = lock_g & ~ref_lost;

  // COUNT shows whichever counter closed a window last
  logic [11:0] count, bs_count_q, bt_count_q;
  logic        lol_q, lost_ref_q;
  always_ff @(posedge clk_ref or negedge rst_s2)
    if (!rst_s2) begin
      count      <= '0;
      bs_count_q <= '0;
      bt_count_q <= '0;
      lol_q      <= 1'b0;
      lost_ref_q <= 1'b0;
    end else begin
      bs_count_q <= bs_count;
      bt_count_q <= bt_count;
      lol_q      <= lol;
      lost_ref_q <= lost_ref;
      if (bt_count != bt_count_q)      count <= bt_count;
      else if (bs_count != bs_count_q) count <= bs_count;
    end

  regs u_regs (
    .clk_ref, .rst_n(rst_s2), .addr, .wdata, .we, .rdata,
    .enable, .manual, .restart, .flush, .oe_hold, .n_set, .d_set, .bw_k, .band_man, .trim_man,
    .gear_man, .lock(lock_g), .lol_event(lol & ~lol_q), .ref_event(lost_ref & ~lost_ref_q), .band_fail,
    .oe, .band, .trim, .gear, .seq_state,
    .count, .dc
  );

endmodule
