`timescale 1ns/1ps
// Watches REF from FB's clock (REF_LOST). Every other register of the logic runs on REF, so a
// stopped reference would freeze them with LOCK and OE high while the ring drifts; FB runs while
// the ring does.
module ref_watch (
  input  logic clk_ref,
  input  logic rst_n,     // asynchronous, active low: REF's synchronised reset, released while
                          // fbdiv is held in reset (RST high), so FB does not run at its release
  input  logic fb,
  input  logic arm,       // REF domain: the ring runs and fbdiv counts (EN high, RST low)
  output logic ref_lost,  // FB domain: no REF edge for LOST_FB FB cycles; held until REF runs
                          // again and the REF domain has seen the flag (lost_ref)
  output logic lost_ref   // REF domain: ref_lost through two flops on REF
);

  // REF's rising edges reach FB's domain as a 3-bit Gray count through two flops: one bit moves at
  // a time, so a sample taken while it moves reads the old or the new count. A count of 8 cannot
  // alias while REF's period is under 8 FB periods: FB is at most 281 MHz (the ring's 2248 MHz at
  // ff with VCTRL at VDD, over N = 8), 5.6 FB periods a REF period.
  localparam int unsigned LOST_FB = 16;  // FB cycles without a new count: 2.8 REF periods at the
                                         // fastest FB, 0.32 us at 50 MHz

  logic [2:0] bin_ref, gray_ref;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      bin_ref  <= '0;
      gray_ref <= '0;
    end else begin
      bin_ref  <= bin_ref + 3'd1;
      gray_ref <= (bin_ref + 3'd1) ^ ((bin_ref + 3'd1) >> 1);
    end

  logic [2:0] g1, g2, g3;
  logic       arm1, arm2, ack1, ack2;
  logic [4:0] cnt;
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      g1       <= '0;
      g2       <= '0;
      g3       <= '0;
      arm1     <= 1'b0;
      arm2     <= 1'b0;
      ack1     <= 1'b0;
      ack2     <= 1'b0;
      cnt      <= '0;
      ref_lost <= 1'b0;
    end else begin
      g1   <= gray_ref;
      g2   <= g1;
      g3   <= g2;
      arm1 <= arm;
      arm2 <= arm1;
      ack1 <= lost_ref;
      ack2 <= ack1;
      if (!arm2) begin
        cnt      <= '0;
        ref_lost <= 1'b0;
      end else if (g2 != g3) begin
        // REF runs: the flag clears once the REF domain has seen it
        cnt <= '0;
        if (ack2) ref_lost <= 1'b0;
      end else if (cnt == 5'(LOST_FB - 1)) begin
        ref_lost <= 1'b1;
      end else begin
        cnt <= cnt + 5'd1;
      end
    end

  logic l1;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      l1       <= 1'b0;
      lost_ref <= 1'b0;
    end else begin
      l1       <= ref_lost;
      lost_ref <= l1;
    end

endmodule
