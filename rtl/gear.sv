`timescale 1ns/1ps
// Chooses the pump's gear and raises LOCK and LOL from the sequence detector's verdicts (R3, F11),
// in the first acquisition and in every relock.
module gear (
  input  logic       clk_ref,
  input  logic       rst_n,    // asynchronous, active low
  input  logic       large_v,  // seqdet's LARGE SMALL LOCK, as registered there on REF's rising
  input  logic       small_v,  // edge (large and small are Verilog keywords)
  input  logic       lock_v,
  input  logic       run,      // 1: loop closed, the policy acts; 0: no leg, 3x armed, LOCK and
                               // LOL clear
  input  logic       ref_back, // pulse: REF has returned after REF_LOST: LOCK drops and the
                               // relock starts in 3x, as after a loss
  output logic [2:0] gear_oh,  // GEAR0..2 one-hot: [0] 1x, [1] 2x, [2] 3x, or 000 (no leg) while
                               // run is low; moves on REF's falling edge (named apart from the
                               // module, which Verilator requires)
  output logic       lock,     // falls with run, in the cycle the loop opens
  output logic       lol,      // 1 from a loss of lock until LOCK returns or run falls
  output logic       slipped   // with lol: the loss, or the relock since, saw LARGE (a frequency
                               // jump that slips cycles; the sequencer's new search, R4)
);

  localparam int unsigned QUIET_3X = 4;   // 3x -> 2x after this many cycles without LARGE
  localparam int unsigned LOCKS_2X = 4;   // 2x -> 1x after this many LOCK verdicts in a row
  localparam int unsigned LOCKS_ON = 32;  // LOCK after this many LOCK verdicts in a row in 1x
  localparam int unsigned SMALLS_LOST = 4;
  // A relock (LOL high) starts in 3x on any loss and leaves each gear on LOCK verdicts, so that the
  // integrator settles in the wider gears: from 2x on SMALL with the acquisition's exits the phase
  // error after a 1 % step overshot past 100 ps on the change to 1x and relocked in up to 1.54 us
  // (model, ff); 2x alone left ss at 1.19 us (doc/failures.md). The acquisition keeps its exits
  // above, which reach the LOCK flag sooner (F11).
  localparam int unsigned RELOCK_3X = 16; // in a relock, 3x -> 2x after this many LOCK verdicts in a row
  localparam int unsigned RELOCK_2X = 8;  // in a relock, 2x -> 1x after this many

  typedef enum logic [1:0] {G1 = 2'd1, G2 = 2'd2, G3 = 2'd3} gear_t;

  // two flops on REF: the flags change at REF's rising edge, the edge that samples them
  logic [2:0] flag_s1, flag_s2;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      flag_s1 <= '0;
      flag_s2 <= '0;
    end else begin
      flag_s1 <= {large_v, small_v, lock_v};
      flag_s2 <= flag_s1;
    end

  // overlapping flags: LARGE, then SMALL, then LOCK; a cycle with no flag is a cycle without LARGE
  // and breaks the SMALL and LOCK runs
  logic v_large, v_small, v_lock;
  assign v_large = flag_s2[2];
  assign v_small = flag_s2[1] & ~flag_s2[2];
  assign v_lock  = flag_s2[0] & ~flag_s2[1] & ~flag_s2[2];

  gear_t     g;
  logic      lock_q;     // LOCK, held while run is high
  assign lock = lock_q & run;
  logic [2:0] quiet;      // cycles without LARGE in 3x
  logic [5:0] locks;      // LOCK verdicts in a row
  logic [2:0] smalls;     // SMALL verdicts in a row while locked
  logic [2:0] large_hist; // LARGE in each of the last three cycles
  logic       large_twice;

  assign large_twice = v_large & (|large_hist);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      g          <= G3;
      lock_q     <= 1'b0;
      lol        <= 1'b0;
      slipped    <= 1'b0;
      quiet      <= '0;
      locks      <= '0;
      smalls     <= '0;
      large_hist <= '0;
    end else if (!run) begin
      g          <= G3;
      lock_q     <= 1'b0;
      lol        <= 1'b0;
      slipped    <= 1'b0;
      quiet      <= '0;
      locks      <= '0;
      smalls     <= '0;
      large_hist <= '0;
    end else begin
      large_hist <= {large_hist[1:0], v_large};
      locks      <= v_lock ? ((locks == 6'(LOCKS_ON)) ? locks : locks + 6'd1) : '0;
      smalls     <= '0;
      quiet      <= '0;
      if (ref_back) begin
        // REF stopped and has returned: the phase is anyone's; a relock, as after a loss
        lock_q <= 1'b0;
        lol    <= 1'b1;
        g      <= G3;
        locks  <= '0;
      end else if (lock_q) begin
        // locked: always 1x while LOCK is high; LOCK drops on 4 SMALL or LARGE twice, and the
        // relock starts in 3x in the same cycle
        if (large_twice) begin
          lock_q  <= 1'b0;
          lol     <= 1'b1;
          slipped <= 1'b1;
          g       <= G3;
          locks   <= '0;
        end else if (v_small && smalls == 3'(SMALLS_LOST - 1)) begin
          lock_q <= 1'b0;
          lol    <= 1'b1;
          g      <= G3;
          locks  <= '0;
        end else if (v_small) begin
          smalls <= smalls + 3'd1;
        end
      end else if (v_large) begin
        g     <= G3;
        locks <= '0;
        if (lol) slipped <= 1'b1;
      end else begin
        case (g)
          G3: if (lol) begin
                if (v_lock && locks == 6'(RELOCK_3X - 1)) begin
                  g     <= G2;
                  locks <= '0;
                end
              end else if (quiet == 3'(QUIET_3X - 1)) begin
                g     <= G2;
                locks <= '0;
              end else begin
                quiet <= quiet + 3'd1;
                locks <= '0;
              end
          G2: if (v_lock && locks == (lol ? 6'(RELOCK_2X - 1) : 6'(LOCKS_2X - 1))) begin
                g     <= G1;
                locks <= '0;
              end
          default: if (v_lock && locks == 6'(LOCKS_ON - 1)) begin
                lock_q  <= 1'b1;
                lol     <= 1'b0;
                slipped <= 1'b0;
              end
        endcase
      end
    end

  // the pump is idle at REF's falling edge: the gear register moves there. While the loop is open
  // (run low: bias, park, band search, trim, re-park, fail) no leg is enabled, so no pump current
  // meets the calibration clamp (review H1); the loop closes in 3x, on the falling edge at which
  // CAL falls (rtl/pll_ctrl.sv).
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) gear_oh <= 3'b000;
    else if (!run) gear_oh <= 3'b000;
    else begin
      case (g)
        G1:      gear_oh <= 3'b001;
        G2:      gear_oh <= 3'b010;
        default: gear_oh <= 3'b100;
      endcase
    end

endmodule
