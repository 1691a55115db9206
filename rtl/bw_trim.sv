`timescale 1ns/1ps
// Sets the pump code from the ring's local tuning slope at its lock point in the chosen band, and
// checks that the band holds N x fref (review G3).
module bw_trim (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,    // pulse, with the loop parked at the 0.9 V tap in the chosen band
  input  logic [11:0] rc,       // rcount's ring-cycle count, through two flops on REF
  input  logic [4:0]  n,        // N of the dividers
  input  logic [11:0] k,        // BW_K
  output logic        gate,     // rcount's GATE: counts the ring's rising edges while high
  output logic [1:0]  tap,      // the tap being counted: 0 = 0.5 V, 1 = 0.9 V, 2 = 1.3 V
  output logic        meas_done,// pulse after the third count: the taps are free again
  output logic        done,     // pulse when the code is ready (or fail is set)
  output logic        fail,     // no lock point inside the control range; held until the next start
  output logic        lock_hi,  // the last trim's lock point lies above the 0.9 V tap
  output logic [5:0]  trim,     // reset code 35: I1x = 35 x 1.25 uA, the plan's design point
  output logic [11:0] dc,       // S2, twice the local slope in ring cycles a tap step, for DC
  output logic [11:0] count     // the last window's count, for the COUNT register
);

  // Each count is the ring's cycles over WINDOW REF cycles at one tap, x = -1, 0, +1 in steps of
  // h = 0.4 V. The quadratic through them, C(x) = C1 + (B/2) x + (A/2) x^2, with B = C2 - C0 and
  // A = C2 + C0 - 2 C1, meets the target T = N x WINDOW (the ring at N x fref) at
  //     x_L = 4 E / (B + S2),    E = T - C1,    S2 = sqrt(B^2 + 8 A E),
  // where its slope is dC/dx = S2 / 2: the local slope, in ring cycles a tap step, at the quadratic's
  // own lock point, found with no division. The bandwidth goes as I x Kvco / N, so the code is
  //     code = round(K N / (2 S2)) = floor((K N + S2) / (2 S2)),
  // K keeping its meaning of the secant trim (BW_K / 2 of it for a straight curve). The lock point
  // must lie between 1.2 tap steps below the middle tap and 1.25 above it: 10 |E| <= 3 (B + S2)
  // below, 16 E <= 5 (B + S2) above. The tuning curve folds below 0.55 V, where the quadratic
  // reaches 0.4 V's rate about 1.16 steps below the middle (1.25 on the curve itself): -1.2 takes
  // rates down to 0.4 V's and refuses 1 % below it on every fit; above, the curve bends over and
  // the quadratic lies under it, so +1.25 refuses 1 % above 1.4 V's rate. Counts with B outside
  // 1..2047, or |A| or |E| over 1023, fail at once: a band that holds the rate has B of 100 to 450
  // and |A| and |E| under 250 (committed fits), and the bounds keep D under 2^24 and S2 under 4096.
  // The arithmetic is serial (a bit a cycle): about 60 REF cycles, during the re-park.
  localparam int unsigned SETTLE0 = 4;   // the 0.9 V tap, parked already: the flops of rc
  localparam int unsigned SETTLE  = 15;  // 0.3 us on each new tap
  localparam int unsigned WINDOW  = 64;  // 1.28 us: 512 to 1024 ring cycles at the target
  localparam int unsigned READ    = 3;   // rcount settles in ns; rc passes two flops

  typedef enum logic [3:0] {IDLE, SETTLE_T, OPEN, READ_T, BOUNDS, MUL_B, MUL_AE, SQRT, CHECK,
                            CHECK2, MUL_KN, DIVIDE} st_t;
  st_t st;

  logic [7:0]  timer;
  logic [1:0]  idx;         // 0: 0.9 V, 1: 0.5 V, 2: 1.3 V, in that order
  logic [11:0] r0, win;
  logic [11:0] c_lo, c_mid, c_hi;   // the three counts (the logic bench reads them for its sweep)

  assign win = rc - r0;     // modulo 4096: the count holds while the gate is closed

  // the quadratic's terms, signed: |B| <= 4095, |A| <= 8190, -4095 <= E <= 1024
  logic signed [14:0] sb, sa, se;
  logic [14:0]        abs_a, abs_e;
  logic               in_bounds;
  assign sb    = 15'(signed'({3'd0, c_hi})) - 15'(signed'({3'd0, c_lo}));
  assign sa    = 15'(signed'({3'd0, c_hi})) + 15'(signed'({3'd0, c_lo}))
               - 15'(signed'({2'd0, c_mid, 1'b0}));
  assign se    = 15'(signed'({4'd0, n, 6'd0})) - 15'(signed'({3'd0, c_mid}));
  assign abs_a = sa[14] ? 15'(-sa) : 15'(sa);
  assign abs_e = se[14] ? 15'(-se) : 15'(se);
  assign in_bounds = (sb > 15'sd0) && (sb < 15'sd2048) && (abs_a < 15'd1024) && (abs_e < 15'd1024);

  // one shift-and-add multiplier, a bit a cycle over 11 multiplier bits: B x B, |A| x |E|, K x N
  logic [11:0] m_a;         // multiplicand, at most 4095
  logic [12:0] p_hi;        // the product's upper bits, with the adder's carry
  logic [10:0] p_lo;        // the multiplier shifting out, the product's lower bits shifting in
  logic [12:0] p_sum;
  logic [3:0]  m_cnt;
  logic [23:0] prod_next;   // the product once this step is taken (the 11th: the whole, < 2^23)
  assign p_sum     = p_hi + (p_lo[0] ? {1'b0, m_a} : 13'd0);
  assign prod_next = 24'({p_sum, p_lo} >> 1);

  // isqrt, two bits a step: op, res, one = 4^j as in the digit-by-digit method, j from 11 down
  logic [23:0] op, one, res, trial;
  logic [3:0]  j;
  logic        j_end;           // the step with j = 0 is taken
  logic [11:0] s2;              // at most 4095
  assign one   = 24'd1 << {j, 1'b0};
  assign trial = res + one;

  // D = B^2 +- 8 |A| |E|, |D| < 2^24: B^2 waits in op, D's sign in dpos
  logic               neg_ae, dpos;
  logic signed [25:0] dd_next;
  assign dd_next = neg_ae ? 26'(op) - 26'({prod_next, 3'd0}) : 26'(op) + 26'({prod_next, 3'd0});

  // code: restoring division of K N + S2 (under 2^17) by 2 S2 (under 2^13), in op and res, free
  // once S2 is taken
  logic [16:0] num_q;           // dividend shifting out, quotient shifting in
  logic [12:0] rem;             // below den
  logic [12:0] den;
  assign num_q = op[16:0];
  assign rem   = res[12:0];
  logic [13:0] rem_sh;
  logic        fits;
  logic [4:0]  nbits;
  assign den    = {s2, 1'b0};
  assign rem_sh = {rem, num_q[16]};
  assign fits   = (rem_sh >= {1'b0, den});

  // containment: the lock point x_L = 4 E / (B + S2) within -1.2 .. +1.25 tap steps; taken from
  // registers in CHECK and acted on in CHECK2
  logic [12:0] bs2;             // B + S2, under 2^13
  logic [15:0] abs_e16, abs_e10, lim5, lim3;
  logic        contained, chk_ok;
  assign bs2     = 13'(sb) + 13'(s2);
  assign abs_e16 = {1'b0, abs_e[10:0], 4'd0};
  assign abs_e10 = {2'b0, abs_e[10:0], 3'd0} + {4'd0, abs_e[10:0], 1'b0};
  assign lim5    = {1'b0, bs2, 2'd0} + {3'd0, bs2};   // 5 (B + S2)
  assign lim3    = {2'b0, bs2, 1'd0} + {3'd0, bs2};   // 3 (B + S2)
  assign contained = se[14] ? (abs_e10 <= lim3) : (abs_e16 <= lim5);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      st        <= IDLE;
      timer     <= '0;
      idx       <= '0;
      r0        <= '0;
      gate      <= 1'b0;
      tap       <= 2'd1;
      c_lo      <= '0;
      c_mid     <= '0;
      c_hi      <= '0;
      dc        <= '0;
      trim      <= 6'd35;
      fail      <= 1'b0;
      lock_hi   <= 1'b0;
      done      <= 1'b0;
      meas_done <= 1'b0;
      m_a       <= '0;
      p_hi      <= '0;
      p_lo      <= '0;
      m_cnt     <= '0;
      neg_ae    <= 1'b0;
      dpos      <= 1'b0;
      chk_ok    <= 1'b0;
      op        <= '0;
      j         <= '0;
      j_end     <= 1'b0;
      res       <= '0;
      s2        <= '0;
      nbits     <= '0;
      count     <= '0;
    end else begin
      done      <= 1'b0;
      meas_done <= 1'b0;
      timer     <= timer + 8'd1;
      if (st == MUL_B || st == MUL_AE || st == MUL_KN) begin
        {p_hi, p_lo} <= prod_next;
        m_cnt        <= m_cnt + 4'd1;
      end
      case (st)
        IDLE: begin
          gate <= 1'b0;
          tap  <= 2'd1;
          if (start) begin
            st    <= SETTLE_T;
            idx   <= 2'd0;
            timer <= '0;
            fail  <= 1'b0;
          end
        end
        SETTLE_T:
          if (timer == 8'((idx == 2'd0) ? SETTLE0 - 1 : SETTLE - 1)) begin
            r0    <= rc;
            gate  <= 1'b1;
            st    <= OPEN;
            timer <= '0;
          end
        OPEN:
          if (timer == 8'(WINDOW - 1)) begin
            gate  <= 1'b0;
            st    <= READ_T;
            timer <= '0;
          end
        READ_T:
          if (timer == 8'(READ - 1)) begin
            count <= win;
            timer <= '0;
            case (idx)
              2'd0: begin c_mid <= win; idx <= 2'd1; tap <= 2'd0; st <= SETTLE_T; end
              2'd1: begin c_lo  <= win; idx <= 2'd2; tap <= 2'd2; st <= SETTLE_T; end
              default: begin
                c_hi      <= win;
                tap       <= 2'd1;
                meas_done <= 1'b1;
                st        <= BOUNDS;
              end
            endcase
          end
        BOUNDS:
          if (!in_bounds) begin
            dc      <= '0;
            lock_hi <= !se[14] && (se != 15'sd0);
            fail    <= 1'b1;
            done    <= 1'b1;
            st      <= IDLE;
          end else begin
            st    <= MUL_B;
            m_cnt <= '0;
            p_hi  <= '0;
            m_a   <= 12'(sb);
            p_lo  <= 11'(sb);
          end
        MUL_B:
          if (m_cnt == 4'd10) begin
            op     <= prod_next;           // B^2
            st     <= MUL_AE;
            m_cnt  <= '0;
            p_hi   <= '0;
            m_a    <= 12'(abs_a);
            p_lo   <= 11'(abs_e);
            neg_ae <= sa[14] ^ se[14];
          end
        MUL_AE:
          if (m_cnt == 4'd10) begin
            // D <= 0 leaves op = 0, S2 = 0 and dpos low, which fail in CHECK
            dpos <= dd_next > 26'sd0;
            op   <= (dd_next > 26'sd0) ? 24'(dd_next) : 24'd0;
            st    <= SQRT;
            j     <= 4'd11;
            j_end <= 1'b0;
            res   <= '0;
          end
        SQRT:
          if (j_end) begin
            s2 <= res[11:0];
            st <= CHECK;
          end else begin
            if (op >= trial) begin
              op  <= op - trial;
              res <= (res >> 1) + one;
            end else begin
              res <= res >> 1;
            end
            if (j == 4'd0) j_end <= 1'b1;
            else           j <= j - 4'd1;
          end
        CHECK: begin
          dc      <= s2;
          lock_hi <= !se[14] && (se != 15'sd0);
          chk_ok  <= dpos && (s2 != 12'd0) && contained;
          st      <= CHECK2;
        end
        CHECK2:
          if (!chk_ok) begin
            fail <= 1'b1;
            done <= 1'b1;
            st   <= IDLE;
          end else begin
            st    <= MUL_KN;
            m_cnt <= '0;
            p_hi  <= '0;
            m_a   <= k;
            p_lo  <= {6'd0, n};
          end
        MUL_KN:
          if (m_cnt == 4'd10) begin
            op    <= 24'(17'(prod_next) + 17'(s2));   // num_q
            res   <= '0;                              // rem
            nbits <= '0;
            st    <= DIVIDE;
          end
        DIVIDE:
          if (nbits == 5'd17) begin
            st   <= IDLE;
            done <= 1'b1;
            if (num_q == 17'd0)       trim <= 6'd1;
            else if (num_q > 17'd63)  trim <= 6'd63;
            else                      trim <= num_q[5:0];
          end else begin
            res   <= 24'(fits ? 13'(rem_sh - {1'b0, den}) : rem_sh[12:0]);
            op    <= 24'({num_q[15:0], fits});
            nbits <= nbits + 5'd1;
          end
        default: st <= IDLE;
      endcase
    end

endmodule
