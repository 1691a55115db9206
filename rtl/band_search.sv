`timescale 1ns/1ps
// Picks the ring's band by counting FB against REF with the loop parked at 0.9 V (review R4).
module band_search (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,     // pulse: full search
  input  logic        nb_start,  // pulse: one count with the loop closed, then one band over
  input  logic [11:0] edges,     // fcount's running FB edge count
  input  logic [11:0] rc,        // rcount's ring-cycle count, through two flops on REF
  input  logic [4:0]  n,         // N of the dividers
  input  logic        lock_hi,   // the trim's lock point in this band lies above the 0.9 V tap
  output logic        gate,      // rcount's GATE, for the watchdog's count
  output logic [3:0]  band,
  output logic        done,      // pulse at the end of either
  output logic        nb_fail,   // with done after nb_start: no band lies towards the target
  output logic [11:0] count      // the last window's count, for the COUNT register
);

  // A higher code adds capacitance and slows the ring. Successive approximation keeps the highest
  // code c whose count reaches the target; the neighbour not yet counted is counted once, and the
  // nearer of c and c+1 in ratio is kept. The watchdog's step counts the ring's cycles with the loop
  // closed: a ring off the target by more than a cycle in NB_WINDOW x N (its control at a rail)
  // moves one band towards the target; a ring on the target (the loop holds the rate, but the
  // detector never says LOCK) moves one band towards the middle of the control range, to the faster
  // band if the trim found the lock point above the 0.9 V tap, else to the slower: the band on the
  // other side may not reach the rate at all.
  localparam int unsigned SETTLE = 10;        // 0.2 us
  localparam int unsigned WINDOW = 32;
  localparam logic [11:0] TARGET = 12'd64;    // both FB edges of a ring at N x fref over WINDOW
  localparam logic [15:0] TARGET_SQ = 16'd4096;
  localparam int unsigned NB_WINDOW = 32;     // 0.64 us: 256 to 512 ring cycles at the target
  localparam int unsigned NB_READ = 3;        // rcount settles in ns; rc passes two flops
  localparam int unsigned NB_TOL = 1;         // ring cycles: the count's own quantisation

  typedef enum logic [2:0] {IDLE, SETTLE_T, COUNT_T, NEIGH_SETTLE, NEIGH_COUNT, NB_COUNT, NB_READ_T}
    st_t;
  st_t st;

  logic [5:0]  timer;
  logic [11:0] e0, win;
  logic [3:0]  code;      // bits kept so far
  logic [1:0]  bitpos;
  logic [11:0] cnt_kept;  // count of the kept code
  logic [11:0] cnt_rej;   // count of the last rejected trial
  logic [3:0]  trial;
  logic        reached;

  assign win     = edges - e0;
  assign trial   = code | (4'd1 << bitpos);
  assign reached = (win >= TARGET);

  // the watchdog's ring count against N x NB_WINDOW
  logic [11:0] r0, rwin, nb_target;
  logic        nb_fast, nb_slow;
  assign rwin      = rc - r0;
  assign nb_target = {2'd0, n, 5'd0};
  assign nb_fast   = rwin > nb_target + 12'(NB_TOL);
  assign nb_slow   = rwin + 12'(NB_TOL) < nb_target;

  // f(c)/ft <= ft/f(c+1) as count(c) x count(c+1) <= 64 x 64; counts saturate at 255, four times
  // the target, where the choice is already plain
  function automatic logic [7:0] sat8(input logic [11:0] c);
    return (c > 12'd255) ? 8'd255 : c[7:0];
  endfunction
  logic [7:0]  mul_a, mul_b;
  logic        keep_c;
  assign mul_a  = (code == 4'd0) ? sat8(win) : sat8(cnt_kept);
  assign mul_b  = (code == 4'd0) ? sat8(cnt_rej) : sat8(win);
  assign keep_c = (16'(mul_a) * 16'(mul_b)) <= TARGET_SQ;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      st       <= IDLE;
      timer    <= '0;
      e0       <= '0;
      code     <= '0;
      bitpos   <= '0;
      cnt_kept <= '0;
      cnt_rej  <= '0;
      band     <= 4'd8;
      r0       <= '0;
      gate     <= 1'b0;
      done     <= 1'b0;
      nb_fail  <= 1'b0;
      count    <= '0;
    end else begin
      done  <= 1'b0;
      timer <= timer + 6'd1;
      case (st)
        IDLE:
          if (start) begin
            st      <= SETTLE_T;
            code    <= '0;
            bitpos  <= 2'd3;
            band    <= 4'd8;
            timer   <= '0;
            nb_fail <= 1'b0;
          end else if (nb_start) begin
            st      <= NB_COUNT;
            r0      <= rc;
            gate    <= 1'b1;
            timer   <= '0;
            nb_fail <= 1'b0;
          end
        SETTLE_T:
          if (timer == 6'(SETTLE - 1)) begin
            st    <= COUNT_T;
            e0    <= edges;
            timer <= '0;
          end
        COUNT_T:
          if (timer == 6'(WINDOW - 1)) begin
            count <= win;
            timer <= '0;
            if (reached) begin
              code     <= trial;
              cnt_kept <= win;
            end else begin
              cnt_rej  <= win;
            end
            if (bitpos != 2'd0) begin
              bitpos <= bitpos - 2'd1;
              band   <= (reached ? trial : code) | (4'd1 << (bitpos - 2'd1));
              st     <= SETTLE_T;
            end else begin
              // c is now reached ? trial : code; count the neighbour that is not yet counted
              if ((reached ? trial : code) == 4'd15) begin
                band <= 4'd15;
                st   <= IDLE;
                done <= 1'b1;
              end else begin
                band <= (reached ? trial : code) == 4'd0 ? 4'd0 : (reached ? trial : code) + 4'd1;
                code <= reached ? trial : code;
                st   <= NEIGH_SETTLE;
              end
            end
          end
        NEIGH_SETTLE:
          if (timer == 6'(SETTLE - 1)) begin
            st    <= NEIGH_COUNT;
            e0    <= edges;
            timer <= '0;
          end
        NEIGH_COUNT:
          if (timer == 6'(WINDOW - 1)) begin
            count <= win;
            st    <= IDLE;
            done  <= 1'b1;
            band  <= keep_c ? code : code + 4'd1;
          end
        NB_COUNT:
          if (timer == 6'(NB_WINDOW - 1)) begin
            gate  <= 1'b0;
            st    <= NB_READ_T;
            timer <= '0;
          end
        NB_READ_T:
          if (timer == 6'(NB_READ - 1)) begin
            count <= rwin;
            st    <= IDLE;
            done  <= 1'b1;
            if (nb_fast || (!nb_slow && !lock_hi)) begin
              if (band == 4'd15) nb_fail <= 1'b1;
              else               band <= band + 4'd1;
            end else begin
              if (band == 4'd0)  nb_fail <= 1'b1;
              else               band <= band - 4'd1;
            end
          end
        default: st <= IDLE;
      endcase
    end

endmodule
