`timescale 1ns/1ps
// Each N's band and pump code, kept from its first lock, so that a later write of N parks on them
// and acquires without a new band search and trim.
module ntable (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       flush,     // every entry cleared: disabled, or CTRL.restart (a fresh search)
  input  logic       store,     // pulse: the codes in use are the entry of n_use (its first LOCK)
  input  logic       clear,     // pulse: n_use's entry cleared (its codes did not lock, or failed)
  input  logic [4:0] n_use,     // fbdiv's N, 8..16
  input  logic [4:0] n_ask,     // the N register, 8..16 (regs refuses other values)
  input  logic [3:0] band_in,
  input  logic [5:0] trim_in,
  output logic       hit,       // n_ask's entry is held
  output logic [3:0] band,      // n_use's entry
  output logic [5:0] trim
);

  logic [8:0]       valid;
  logic [8:0][3:0]  bands;
  logic [8:0][5:0]  trims;
  logic [3:0]       iu, ia;

  assign iu   = 4'(n_use - 5'd8);
  assign ia   = 4'(n_ask - 5'd8);
  assign hit  = (ia < 4'd9) && valid[ia];
  assign band = (iu < 4'd9) ? bands[iu] : 4'd0;
  assign trim = (iu < 4'd9) ? trims[iu] : 6'd0;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      valid <= '0;
      bands <= '0;
      trims <= '0;
    end else if (flush) begin
      valid <= '0;
    end else if (iu < 4'd9) begin
      if (clear) valid[iu] <= 1'b0;
      else if (store) begin
        valid[iu] <= 1'b1;
        bands[iu] <= band_in;
        trims[iu] <= trim_in;
      end
    end

endmodule
