`timescale 1ns/1ps

// Test-access controller of the reference. The tester shifts frames in MSB
// first on test_clk while test_frame is high, and each frame is judged on the
// first edge that samples test_frame low. After reset the controller is locked,
// passes trim_pin through and only listens for the 16-bit key. Once it is
// unlocked, each 8-bit frame {chan, override, trim} moves from the shadow
// register to the outputs.
module vref_tac (
    input  logic       rst_n,
    input  logic       test_clk,
    input  logic       test_data,
    input  logic       test_frame,
    input  logic [4:0] trim_pin,
    output logic [4:0] trim,
    output logic       sel_vref,
    output logic       sel_vbe1,
    output logic       sel_ptat,
    output logic       buf_en
);

  localparam logic [15:0] KEY = 16'hA5C3;

  // The count stops at LONG, so a frame of any length above 16 bits stays
  // distinguishable from the 8- and 16-bit frames.
  localparam logic [4:0] LONG = 5'd17;

  logic [15:0] shadow;
  logic [4:0]  count;
  logic        unlocked;
  logic        override;
  logic [4:0]  trim_reg;

  logic frame_end;
  logic key_frame;
  logic word_frame;

  assign frame_end  = !test_frame && count != 5'd0;
  assign key_frame  = frame_end && !unlocked && count == 5'd16 && shadow == KEY;
  assign word_frame = frame_end && unlocked && count == 5'd8;

  // frame capture
  always_ff @(posedge test_clk or negedge rst_n) begin
    if (!rst_n) begin
      shadow <= '0;
      count  <= '0;
    end else if (test_frame) begin
      shadow <= {shadow[14:0], test_data};
      if (count != LONG) count <= count + 5'd1;
    end else begin
      count <= '0;
    end
  end

  // key
  always_ff @(posedge test_clk or negedge rst_n) begin
    if (!rst_n) unlocked <= 1'b0;
    else if (key_frame) unlocked <= 1'b1;
  end

  // update: each select is a register of its own, so no decode can glitch
  always_ff @(posedge test_clk or negedge rst_n) begin
    if (!rst_n) begin
      override <= 1'b0;
      trim_reg <= '0;
      sel_vref <= 1'b0;
      sel_vbe1 <= 1'b0;
      sel_ptat <= 1'b0;
      buf_en   <= 1'b0;
    end else if (word_frame) begin
      override <= shadow[5];
      trim_reg <= shadow[4:0];
      sel_vref <= shadow[7:6] == 2'd1;
      sel_vbe1 <= shadow[7:6] == 2'd2;
      sel_ptat <= shadow[7:6] == 2'd3;
      buf_en   <= shadow[7:6] != 2'd0;
    end
  end

  // trim_pin reaches trim with no clock edge
  assign trim = override ? trim_reg : trim_pin;

endmodule
