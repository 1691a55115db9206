`timescale 1ns/1ps
// The register port, on REF.
module regs (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  // to the sequencer
  output logic        enable,
  output logic        manual,
  output logic        restart,      // pulse: CTRL.restart, or an accepted write of N or D
  output logic        flush,        // pulse: CTRL.restart, which clears the table of N's codes
  output logic        oe_hold,      // CTRL.oe_hold
  output logic [4:0]  n_set,
  output logic [1:0]  d_set,        // log2 D, the outdiv code
  output logic [11:0] bw_k,
  output logic [3:0]  band_man,
  output logic [5:0]  trim_man,
  output logic [2:0]  gear_man,
  // status in
  input  logic        lock,
  input  logic        lol_event,    // pulse: LOCK lost
  input  logic        ref_event,    // pulse: REF_LOST seen once REF returned
  input  logic        band_fail,
  input  logic        oe,
  input  logic [3:0]  band,
  input  logic [5:0]  trim,
  input  logic [2:0]  gear,
  input  logic [3:0]  seq_state,
  input  logic [11:0] count,
  input  logic [11:0] dc
);

  // A write takes effect at the REF edge that samples WE; RDATA is the addressed register one
  // cycle later. A read of STATUS (ADDR = STATUS, WE = 0) clears the sticky bits it returns; an
  // event in that same cycle sets them again.
  localparam logic [3:0]
    A_CTRL   = 4'd0,  // [0] enable (reset 1), [1] restart (write 1, reads 0; clears the table
                      // of N's codes: a fresh search), [2] manual, [3] oe_hold (reset 0: OE
                      // falls with LOCK; 1: OE stays high through a loss of lock while the loop
                      // relocks in its band, and STATUS tells the ADC)
    A_N      = 4'd1,  // [4:0] 8..16, reset 16; other values refused and flagged
    A_D      = 4'd2,  // [3:0] 1, 2, 4 or 8, reset 1; other values refused and flagged
    A_BW_K   = 4'd3,  // [11:0] the trim's K: code = K N / (2 S2)
    A_BAND   = 4'd4,  // [3:0] band in use; a write sets the manual band
    A_TRIM   = 4'd5,  // [5:0] pump code in use; a write sets the manual code
    A_GEAR   = 4'd6,  // [2:0] gear in use, one-hot, 0 while the loop is open; a write sets the manual gear (1, 2 or 4)
    A_STATUS = 4'd7,  // [0] LOCK [1] LOL, sticky [2] BAND_FAIL [3] OE [6:4] GEAR [7] REFUSED,
                      // sticky [11:8] sequencer state [12] REF_LOST, sticky (set when REF
                      // returns after a stop; the pin REF_LOST is live)
    A_COUNT  = 4'd8,  // [11:0] the last count window (FB edges in the search, ring cycles in the trim)
    A_DC     = 4'd9;  // [11:0] the trim's S2, twice the local slope in ring cycles a tap step

  logic lol_sticky, refused, ref_sticky;
  logic n_ok, d_ok, gear_ok;
  logic status_read;

  assign n_ok        = (wdata >= 16'd8) && (wdata <= 16'd16);
  assign d_ok        = (wdata == 16'd1) || (wdata == 16'd2) || (wdata == 16'd4) || (wdata == 16'd8);
  assign gear_ok     = (wdata == 16'd1) || (wdata == 16'd2) || (wdata == 16'd4);
  assign status_read = !we && (addr == A_STATUS);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      enable     <= 1'b1;
      manual     <= 1'b0;
      oe_hold    <= 1'b0;
      restart    <= 1'b0;
      flush      <= 1'b0;
      n_set      <= 5'd16;
      d_set      <= 2'd0;
      // K = code x dC at the plan's design point: 1.29 MHz with I1x = 44 uA (code 35) and
      // Kvco/N = 12.5 MHz/V, where dC = 2 x 12.5 MHz/V x 0.8 V x 2.56 us = 51.2; 35 x 51.2 = 1792
      bw_k       <= 12'd765;
      band_man   <= 4'd8;
      trim_man   <= 6'd35;
      gear_man   <= 3'b001;
      lol_sticky <= 1'b0;
      refused    <= 1'b0;
      ref_sticky <= 1'b0;
    end else begin
      restart    <= 1'b0;
      flush      <= 1'b0;
      lol_sticky <= lol_event | (lol_sticky & ~status_read);
      ref_sticky <= ref_event | (ref_sticky & ~status_read);
      refused    <= refused & ~status_read;
      if (we) begin
        case (addr)
          A_CTRL: begin
            enable  <= wdata[0];
            restart <= wdata[1];
            flush   <= wdata[1];
            manual  <= wdata[2];
            oe_hold <= wdata[3];
          end
          A_N:
            if (n_ok) begin
              n_set   <= wdata[4:0];
              restart <= 1'b1;
            end else refused <= 1'b1;
          A_D:
            if (d_ok) begin
              d_set   <= wdata[3] ? 2'd3 : wdata[2] ? 2'd2 : wdata[1] ? 2'd1 : 2'd0;
              restart <= 1'b1;
            end else refused <= 1'b1;
          A_BW_K:   bw_k     <= wdata[11:0];
          A_BAND:   band_man <= wdata[3:0];
          A_TRIM:   trim_man <= wdata[5:0];
          A_GEAR:
            if (gear_ok) gear_man <= wdata[2:0];
            else         refused  <= 1'b1;
          default: ;
        endcase
      end
    end

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else begin
      case (addr)
        A_CTRL:   rdata <= {12'd0, oe_hold, manual, 1'b0, enable};
        A_N:      rdata <= {11'd0, n_set};
        A_D:      rdata <= {12'd0, 4'(4'd1 << d_set)};
        A_BW_K:   rdata <= {4'd0, bw_k};
        A_BAND:   rdata <= {12'd0, band};
        A_TRIM:   rdata <= {10'd0, trim};
        A_GEAR:   rdata <= {13'd0, gear};
        A_STATUS: rdata <= {3'd0, ref_sticky, seq_state, refused, gear, oe, band_fail, lol_sticky, lock};
        A_COUNT:  rdata <= {4'd0, count};
        A_DC:     rdata <= {4'd0, dc};
        default:  rdata <= '0;
      endcase
    end

endmodule
