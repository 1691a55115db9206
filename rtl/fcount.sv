`timescale 1ns/1ps
// Counts FB edges for the band search and the trim, read on REF.
module fcount (
  input  logic        clk_ref,
  input  logic        rst_n,   // asynchronous, active low; also clears the FB-domain counters
  input  logic        fb,
  output logic [11:0] edges    // rising plus falling FB edges, modulo 4096, REF domain
);

  // Gray code: a sample taken while the count moves is off by one edge at most. The two counts'
  // sum modulo 4096 is the total modulo 4096, so a window is the difference of two readings.
  logic [11:0] bin_r, bin_f, gray_r, gray_f;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      bin_r  <= '0;
      gray_r <= '0;
    end else begin
      bin_r  <= bin_r + 12'd1;
      gray_r <= (bin_r + 12'd1) ^ ((bin_r + 12'd1) >> 1);
    end

  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) begin
      bin_f  <= '0;
      gray_f <= '0;
    end else begin
      bin_f  <= bin_f + 12'd1;
      gray_f <= (bin_f + 12'd1) ^ ((bin_f + 12'd1) >> 1);
    end

  logic [11:0] sr1, sr2, sf1, sf2;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      sr1 <= '0;
      sr2 <= '0;
      sf1 <= '0;
      sf2 <= '0;
    end else begin
      sr1 <= gray_r;
      sr2 <= sr1;
      sf1 <= gray_f;
      sf2 <= sf1;
    end

  function automatic logic [11:0] gray2bin(input logic [11:0] g);
    logic [11:0] b;
    b[11] = g[11];
    for (int i = 10; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  assign edges = gray2bin(sr2) + gray2bin(sf2);

endmodule
