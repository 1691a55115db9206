`timescale 1ns/1ps
// Chooses the pump's gear and raises LOCK and LOL from the sequence detector's verdicts (R3, F11).
module gear (
  input  logic       clk_ref,
  input  logic       rst_n,    // asynchronous, active low
  input  logic       large_v,  // seqdet's LARGE SMALL LOCK, as registered there on REF's rising
  input  logic       small_v,  // edge (large and small are Verilog keywords)
  input  logic       lock_v,
  input  logic       run,      // 1: loop closed, the policy acts; 0: no leg, 3x armed, LOCK and
                               // LOL clear
  output logic [2:0] gear_oh,  // GEAR0..2 one-hot: [0] 1x, [1] 2x, [2] 3x, or 000 (no leg) while
                               // run is low; moves on REF's falling edge (named apart from the
                               // module, which Verilator requires)
  output logic       lock,
  output logic       lol       // 1 from a loss of lock until LOCK returns or run falls
);

  localparam int unsigned QUIET_3X = 4;   // 3x -> 2x after this many cycles without LARGE
  localparam int unsigned LOCKS_2X = 4;   // 2x -> 1x after this many LOCK verdicts in a row
  localparam int unsigned LOCKS_ON = 32;  // LOCK after this many LOCK verdicts in a row in 1x
  localparam int unsigned SMALLS_LOST = 4;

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
  logic [2:0] quiet;      // cycles without LARGE in 3x
  logic [5:0] locks;      // LOCK verdicts in a row
  logic [2:0] smalls;     // SMALL verdicts in a row while locked
  logic [2:0] large_hist; // LARGE in each of the last three cycles
  logic       large_twice;

  assign large_twice = v_large & (|large_hist);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      g          <= G3;
      lock       <= 1'b0;
      lol        <= 1'b0;
      quiet      <= '0;
      locks      <= '0;
      smalls     <= '0;
      large_hist <= '0;
    end else if (!run) begin
      g          <= G3;
      lock       <= 1'b0;
      lol        <= 1'b0;
      quiet      <= '0;
      locks      <= '0;
      smalls     <= '0;
      large_hist <= '0;
    end else begin
      large_hist <= {large_hist[1:0], v_large};
      locks      <= v_lock ? ((locks == 6'(LOCKS_ON)) ? locks : locks + 6'd1) : '0;
      smalls     <= '0;
      quiet      <= '0;
      if (lock) begin
        // locked: always 1x; SMALL drops LOCK with the gear held, only LARGE twice leaves 1x
        if (large_twice) begin
          lock  <= 1'b0;
          lol   <= 1'b1;
          g     <= G3;
          locks <= '0;
        end else if (v_small && smalls == 3'(SMALLS_LOST - 1)) begin
          lock  <= 1'b0;
          lol   <= 1'b1;
          locks <= '0;
        end else if (v_small) begin
          smalls <= smalls + 3'd1;
        end
      end else if (v_large) begin
        g     <= G3;
        locks <= '0;
      end else begin
        case (g)
          G3: if (quiet == 3'(QUIET_3X - 1)) begin
                g     <= G2;
                locks <= '0;
              end else begin
                quiet <= quiet + 3'd1;
                locks <= '0;
              end
          G2: if (v_lock && locks == 6'(LOCKS_2X - 1)) begin
                g     <= G1;
                locks <= '0;
              end
          default: if (v_lock && locks == 6'(LOCKS_ON - 1)) begin
                lock <= 1'b1;
                lol  <= 1'b0;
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
