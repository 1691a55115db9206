`timescale 1ns/1ps
// rtl/gear.sv inside ngspice's d_cosim on Icarus, for the loop bench's settling run. d_cosim
// takes one input vector and one output vector; the deck's first node in brackets is the MSB.
module gear_cosim (
  input  logic [5:0] in,   // {REF, RST_N, LARGE, SMALL, LOCK, RUN}
  output logic [4:0] out   // {GEAR2, GEAR1, GEAR0, lock, lol}
);
  gear u_gear (
    .clk_ref(in[5]), .rst_n(in[4]), .large_v(in[3]), .small_v(in[2]), .lock_v(in[1]), .run(in[0]),
    .ref_back(1'b0),
    .gear_oh(out[4:2]), .lock(out[1]), .lol(out[0]), .slipped()
  );
endmodule
