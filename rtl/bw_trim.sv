`timescale 1ns/1ps
// Sets the pump code from the ring's gain in the chosen band, and checks that the band holds N x fref.
module bw_trim (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,    // pulse, with the loop parked in the chosen band
  input  logic [11:0] edges,    // fcount's running FB edge count
  input  logic [11:0] k,        // BW_K
  output logic        tap_hi,   // 0: park on the 0.5 V tap, 1: on the 1.3 V tap (while measuring)
  output logic        meas_done,// pulse after the second count: the taps are free again
  output logic        done,     // pulse when the code is ready (or fail is set)
  output logic        fail,     // containment missed or dC <= 0; held until the next start
  output logic [5:0]  trim,     // reset code 35: I1x = 35 x 1.25 uA, the plan's design point
  output logic [11:0] dc,
  output logic [11:0] count     // the last window's count, for the COUNT register
);

  // dC = C(1.3 V) - C(0.5 V), both FB edges, is proportional to Kvco/N, so code = K / dC holds
  // I x Kvco/N and with it the bandwidth.
  localparam int unsigned SETTLE = 15;        // 0.3 us on each tap
  localparam int unsigned WINDOW = 128;       // 2.56 us: dC about 51 at the plan's 12.5 MHz/V
  localparam int signed   TARGET_X16 = 16 * 256; // the ring at N x fref over WINDOW, times 16

  typedef enum logic [2:0] {IDLE, LO_SETTLE, LO_COUNT, HI_SETTLE, HI_COUNT, DIVIDE} st_t;
  st_t st;

  logic [7:0]  timer;
  logic [11:0] e0, win, c_lo;
  logic [14:0] num_q;   // dividend shifting out, quotient shifting in
  logic [12:0] rem;      // below den
  logic [12:0] den;
  logic [3:0]  nbits;

  assign win       = edges - e0;
  assign tap_hi    = (st == HI_SETTLE) || (st == HI_COUNT);

  // containment: the counts extrapolated to 0.4 and 1.4 V bracket the target. The tuning curve
  // bends over at the top (local slope 19 to 34 % under the secant, F2), so the secant reaches
  // 1.4 V's count too high and let a rate 1 and 2 % above the bank lock past 1.4 V (ff fit): above
  // 1.3 V the slope taken is half the secant. Below 0.5 V the secant is already short of the curve.
  // 16 C(0.5) - 2 dC <= 16 x 256 <= 16 C(1.3) + dC  (c_hi is the window just closed)
  logic signed [15:0] s_lo, s_hi, s_dc;
  logic               contained;
  assign s_lo      = 16'(signed'({4'd0, c_lo}));
  assign s_hi      = 16'(signed'({4'd0, win}));
  assign s_dc      = s_hi - s_lo;
  assign contained = (s_dc > 16'sd0) &&
                     ((s_lo <<< 4) - (s_dc <<< 1) <= 16'(TARGET_X16)) &&
                     ((s_hi <<< 4) + s_dc >= 16'(TARGET_X16));

  // one restoring-division step: rem, num_q -> next
  logic [13:0] rem_sh;
  logic        fits;
  assign rem_sh = {rem, num_q[14]};
  assign fits   = (rem_sh >= 14'(den));

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      st        <= IDLE;
      timer     <= '0;
      e0        <= '0;
      c_lo      <= '0;
      dc        <= '0;
      trim      <= 6'd35;
      fail      <= 1'b0;
      done      <= 1'b0;
      meas_done <= 1'b0;
      num_q     <= '0;
      rem       <= '0;
      den       <= '0;
      nbits     <= '0;
      count     <= '0;
    end else begin
      done      <= 1'b0;
      meas_done <= 1'b0;
      timer     <= timer + 8'd1;
      case (st)
        IDLE:
          if (start) begin
            st    <= LO_SETTLE;
            timer <= '0;
            fail  <= 1'b0;
          end
        LO_SETTLE:
          if (timer == 8'(SETTLE - 1)) begin
            st    <= LO_COUNT;
            e0    <= edges;
            timer <= '0;
          end
        HI_SETTLE:
          if (timer == 8'(SETTLE - 1)) begin
            st    <= HI_COUNT;
            e0    <= edges;
            timer <= '0;
          end
        LO_COUNT:
          if (timer == 8'(WINDOW - 1)) begin
            c_lo  <= win;
            count <= win;
            st    <= HI_SETTLE;
            timer <= '0;
          end
        HI_COUNT:
          if (timer == 8'(WINDOW - 1)) begin
            count     <= win;
            meas_done <= 1'b1;
            if (!contained) begin
              dc   <= (s_dc > 16'sd0) ? s_dc[11:0] : 12'd0;
              fail <= 1'b1;
              done <= 1'b1;
              st   <= IDLE;
            end else begin
              // code = round(K / dC) = floor((2K + dC) / (2 dC))
              dc    <= s_dc[11:0];
              num_q <= 15'({k, 1'b0}) + 15'(s_dc[11:0]);
              den   <= {s_dc[11:0], 1'b0};
              rem   <= '0;
              nbits <= '0;
              st    <= DIVIDE;
            end
          end
        DIVIDE:
          if (nbits == 4'd15) begin
            st   <= IDLE;
            done <= 1'b1;
            if (num_q == 15'd0)       trim <= 6'd1;
            else if (num_q > 15'd63)  trim <= 6'd63;
            else                      trim <= num_q[5:0];
          end else begin
            rem   <= fits ? 13'(rem_sh - 14'(den)) : rem_sh[12:0];
            num_q <= {num_q[13:0], fits};
            nbits <= nbits + 4'd1;
          end
        default: st <= IDLE;
      endcase
    end

endmodule
