`timescale 1ns/1ps
// Brings the loop up, closes it, and watches that it locks and stays locked (R4, R5); a write of N
// or D parks on the table's codes for that N where it holds them, and a lost reference restarts
// the relock when REF returns.
module seq (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       manual,       // no search, trim or watchdog: BAND, TRIM, GEAR from registers
  input  logic       restart,      // pulse
  input  logic       lock,
  input  logic       lost_large,   // LOCK lost with LARGE since: a frequency jump (gear's slipped)
  input  logic       oe_hold,      // CTRL.oe_hold: OE stays high through a loss of lock in S_RUN
  input  logic       lost_ref,     // REF_LOST, through two flops on REF (ref_watch)
  // the table of each N's codes (ntable)
  input  logic       tab_hit,      // the table holds the asked N's band and code
  output logic       tab_use,      // BAND and TRIM from the table's entry for N
  output logic       tab_store,    // pulse: the codes in use become N's entry (its first LOCK)
  output logic       tab_clear,    // pulse: N's entry is cleared (it did not lock, or failed)
  output logic       tab_flush,    // every entry cleared (disabled)
  output logic       ref_back,     // to the gear: REF has returned in S_RUN, a relock in 3x
                                   // (in the cycle the sequencer takes it, so LOCK falls at once)
  // band search
  output logic       bs_start,
  output logic       bs_nb_start,
  input  logic       bs_done,
  input  logic       bs_nb_fail,
  // trim
  output logic       bt_start,
  input  logic [1:0] bt_tap,       // the tap the trim counts
  input  logic       bt_meas_done,
  input  logic       bt_done,
  input  logic       bt_fail,
  // to the analog blocks and the gear policy
  output logic       en,           // bias and ring enable
  output logic       bfast,        // the ring's reference-filter bypass while the bias starts
  output logic       rst_loop,     // fbdiv, pfd_tri and seqdet reset, active high; also held
                                   // through every park that ends in closing the loop, and
                                   // released with the closing's REF edge, so that FB's first
                                   // edge comes about N ring cycles later, one REF period off
                                   // by the ring's frequency error, not at a random phase
  output logic       cal,          // both filter plates driven from the PSEL tap
  output logic [1:0] psel,         // 0: 0.5 V, 1: 0.9 V, 2: 1.3 V
  output logic       run,          // loop closed: the gear policy acts
  output logic       oe,
  output logic       band_fail,
  output logic       load_nd,      // pulse: N and D registers to the dividers (OE is low)
  output logic [3:0] state
);

  localparam int unsigned T_BIAS = 50;     // REF cycles: 1 us
  localparam int unsigned T_PARK = 15;     // 0.3 us, the filter's calibration settling
  localparam int unsigned T_BFAST = 10;    // BFAST falls this far into the park after the bias,
                                           // 60 cycles (1.2 us) from EN: the bypassed line has
                                           // long settled with the bias (60 ns); the 5 park
                                           // cycles left, the search's start and its 10-cycle
                                           // settle, less fcount's two synchroniser flops, put
                                           // the first count's FB window 14 cycles after BFAST
                                           // falls (74 from EN): the mirrors take the switch's
                                           // charge before it, and what is left on the line
                                           // decays on the filter's 5.6 us
  localparam int unsigned T_QUIET = 2;     // OE low this long before a restart moves anything:
                                           // outdiv stops CKO low within one CKO period
  localparam int unsigned T_WATCH = 400;   // 8 us
  localparam int unsigned T_QUICK = 200;   // 4 us: a closing on the table's codes, or the relock
                                           // after REF's return, that has not reached LOCK by
                                           // then searches; around the model they reach LOCK
                                           // within 2.4 and 2.5 us (logic bench, every fit)
  localparam logic [1:0] TAP_MID = 2'd1;   // the park's tap, 0.9 V; the trim picks its own

  typedef enum logic [3:0] {
    S_OFF = 4'd0, S_BIAS = 4'd1, S_PARK = 4'd2, S_SEARCH = 4'd3, S_TRIM = 4'd4, S_REPARK = 4'd5,
    S_RUN = 4'd6, S_WDCOUNT = 4'd7, S_FAIL = 4'd8, S_QUIET = 4'd9
  } st_t;
  st_t st;

  logic [8:0] timer;
  logic       biased;       // the bias has had its microsecond since enable
  logic       trim_busy;    // the trim's arithmetic runs on during the re-park
  logic       tried;        // the watchdog's neighbour band has been tried
  logic       locked_once;  // LOCK seen since the loop closed
  logic       oe_q;
  logic       quick;        // closed on the table's codes or after REF's return: T_QUICK applies
  logic       lost_ref_q;
  logic       ref_event;    // REF_LOST seen by the REF domain, once a loss

  assign state     = st;
  // falls in the cycle LOCK falls; with oe_hold it stays up through a loss of lock while the loop
  // stays closed in its band, and falls when the logic leaves S_RUN
  assign oe        = oe_q & (lock | oe_hold);
  assign ref_event = lost_ref & ~lost_ref_q;
  assign ref_back  = ref_event && st == S_RUN;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      st          <= S_OFF;
      timer       <= '0;
      biased      <= 1'b0;
      trim_busy   <= 1'b0;
      tried       <= 1'b0;
      locked_once <= 1'b0;
      oe_q        <= 1'b0;
      quick       <= 1'b0;
      lost_ref_q  <= 1'b0;
      tab_use     <= 1'b0;
      tab_store   <= 1'b0;
      tab_clear   <= 1'b0;
      tab_flush   <= 1'b1;
      en          <= 1'b0;
      bfast       <= 1'b0;
      rst_loop    <= 1'b1;
      cal         <= 1'b1;
      psel        <= TAP_MID;
      run         <= 1'b0;
      band_fail   <= 1'b0;
      bs_start    <= 1'b0;
      bs_nb_start <= 1'b0;
      bt_start    <= 1'b0;
      load_nd     <= 1'b0;
    end else begin
      bs_start    <= 1'b0;
      bs_nb_start <= 1'b0;
      bt_start    <= 1'b0;
      load_nd     <= 1'b0;
      tab_store   <= 1'b0;
      tab_clear   <= 1'b0;
      lost_ref_q  <= lost_ref;
      timer       <= timer + 9'd1;
      if (bt_done) trim_busy <= 1'b0;

      if (st != S_QUIET && st != S_OFF && (restart || !enable)) begin
        // OE first; everything else holds for T_QUIET cycles, BFAST too while the bias starts
        // (it is high only then, or in the park's first cycles after it, when it falls at once)
        oe_q  <= 1'b0;
        st    <= S_QUIET;
        timer <= '0;
        if (biased) bfast <= 1'b0;
      end else if (ref_event && st == S_RUN) begin
        // REF has returned after REF_LOST (the legs were off meanwhile): OE waits for LOCK again,
        // and the gear relocks in 3x from where the ring drifted (ref_back); T_QUICK, then a search
        oe_q        <= 1'b0;
        quick       <= 1'b1;
        locked_once <= 1'b0;
        timer       <= '0;
      end else if (ref_event && (st == S_PARK || st == S_SEARCH || st == S_TRIM ||
                                 st == S_REPARK || st == S_WDCOUNT)) begin
        // a count or a park spanned the stop: the sequence starts again from the park
        oe_q  <= 1'b0;
        st    <= S_QUIET;
        timer <= '0;
      end else begin
        case (st)
          S_OFF: begin
            tab_flush <= 1'b1;
            tab_use   <= 1'b0;
            quick     <= 1'b0;
            en       <= 1'b0;
            bfast    <= 1'b0;
            rst_loop <= 1'b1;
            cal      <= 1'b1;
            psel     <= TAP_MID;
            run      <= 1'b0;
            biased   <= 1'b0;
            if (enable) begin
              tab_flush <= 1'b0;
              st        <= S_BIAS;
              timer     <= '0;
              en        <= 1'b1;
              bfast     <= 1'b1;
              band_fail <= 1'b0;
              load_nd   <= 1'b1;
            end
          end
          S_QUIET:
            if (timer == 9'(T_QUIET - 1)) begin
              timer       <= '0;
              load_nd     <= 1'b1;
              run         <= 1'b0;
              cal         <= 1'b1;
              psel        <= TAP_MID;
              band_fail   <= 1'b0;
              tried       <= 1'b0;
              locked_once <= 1'b0;
              quick       <= 1'b0;
              // the park takes the table's codes for the N now loaded where it holds them
              tab_use     <= enable && biased && !manual && tab_hit;
              if (!enable)     st <= S_OFF;
              else if (biased) st <= S_PARK;
              else begin
                // the bias never had its microsecond: it starts again, bypassed
                st    <= S_BIAS;
                bfast <= 1'b1;
              end
            end
          S_BIAS:
            if (timer == 9'(T_BIAS - 1)) begin
              st       <= S_PARK;
              timer    <= '0;
              biased   <= 1'b1;
              rst_loop <= 1'b0;
            end
          S_PARK: begin
            // only the park after the bias finds BFAST high; a later one never raises it: the line
            // is settled, and the switch's charge would disturb it
            if (timer == 9'(T_BFAST - 1)) bfast <= 1'b0;
            rst_loop <= tab_use;   // the search counts FB; the table's park ends in closing
            if (timer == 9'(T_PARK - 1)) begin
              timer <= '0;
              if (manual) st <= S_REPARK;
              else if (tab_use) begin
                // the table's band and code: the loop closes in 3x from the park's 0.9 V
                st       <= S_RUN;
                cal      <= 1'b0;
                run      <= 1'b1;
                quick    <= 1'b1;
                rst_loop <= 1'b0;
              end else begin
                st       <= S_SEARCH;
                bs_start <= 1'b1;
              end
            end
          end
          S_SEARCH:
            if (bs_done) begin
              st        <= S_TRIM;
              bt_start  <= 1'b1;
              trim_busy <= 1'b1;
            end
          S_TRIM: begin
            psel <= bt_tap;
            if (bt_meas_done) begin
              st    <= S_REPARK;
              timer <= '0;
              psel  <= TAP_MID;
            end
          end
          S_REPARK: begin
            cal      <= 1'b1;
            psel     <= TAP_MID;
            run      <= 1'b0;
            rst_loop <= 1'b1;
            if (bt_done && bt_fail) begin
              // the trim's arithmetic, run on during the re-park, found no lock point in the band
              st        <= S_FAIL;
              band_fail <= 1'b1;
              tab_clear <= 1'b1;
              rst_loop  <= 1'b0;
            end else if (timer >= 9'(T_PARK - 1) && !trim_busy) begin
              st       <= S_RUN;
              timer    <= '0;
              cal      <= 1'b0;
              run      <= 1'b1;
              rst_loop <= 1'b0;
            end
          end
          S_RUN: begin
            oe_q <= lock | (oe_hold & oe_q);
            if (lock) begin
              // the first LOCK after a search, a table park or REF's return keeps N's codes
              if (!locked_once && !manual) tab_store <= 1'b1;
              locked_once <= 1'b1;
              quick       <= 1'b0;
              timer       <= '0;
            end else if (!manual && quick && timer == 9'(T_QUICK - 1)) begin
              // the table's codes, or the band after REF's return, did not lock: a new search
              oe_q      <= 1'b0;
              tab_clear <= 1'b1;
              st        <= S_QUIET;
              timer     <= '0;
            end else if (!manual && !quick && locked_once && lost_large) begin
              // a jump that slips cycles can leave the lock point past the band's 0.4..1.4 V,
              // where the loop would still lock: a new band search and trim instead (R4); OE
              // falls first, as for a restart
              oe_q      <= 1'b0;
              tab_clear <= 1'b1;
              st        <= S_QUIET;
              timer     <= '0;
            end else if (!manual && !quick && timer == 9'(T_WATCH - 1)) begin
              timer <= '0;
              if (locked_once) begin
                // lock lost and not regained within 8 us: a new band search
                oe_q      <= 1'b0;
                tab_clear <= 1'b1;
                st        <= S_QUIET;
              end else if (tried) begin
                st        <= S_FAIL;
                band_fail <= 1'b1;
                tab_clear <= 1'b1;
                cal       <= 1'b1;
                psel      <= TAP_MID;
                run       <= 1'b0;
              end else begin
                st          <= S_WDCOUNT;
                bs_nb_start <= 1'b1;
              end
            end
          end
          S_WDCOUNT:
            if (bs_done) begin
              timer <= '0;
              cal   <= 1'b1;
              psel  <= TAP_MID;
              run   <= 1'b0;
              if (bs_nb_fail) begin
                st        <= S_FAIL;
                band_fail <= 1'b1;
                tab_clear <= 1'b1;
              end else begin
                st    <= S_REPARK;
                tried <= 1'b1;
              end
            end
          S_FAIL: begin
            cal  <= 1'b1;
            psel <= TAP_MID;
            run  <= 1'b0;
          end
          default: st <= S_OFF;
        endcase
      end
    end

endmodule
