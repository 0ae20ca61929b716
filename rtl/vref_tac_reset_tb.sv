`timescale 1ns/1ps

// Power-up of vref_tac: an asynchronous reset with test_clk still
module vref_tac_reset_tb;

  logic       rst_n;
  logic       test_clk;
  logic       test_data;
  logic       test_frame;
  logic [4:0] trim_pin;
  logic [4:0] trim;
  logic       sel_vref;
  logic       sel_vbe1;
  logic       sel_ptat;
  logic       buf_en;

  vref_tac dut (.*);

  int unknown;
  int wrong;

  // Every output bit is counted once per look: unknown when X or Z, wrong when
  // it is known but not the locked, pass-through state.
  task automatic look(input string where);
    logic [8:0] actual;
    logic [8:0] expected;
    actual = {trim, sel_vref, sel_vbe1, sel_ptat, buf_en};
    expected = {trim_pin, 4'b0000};
    for (int i = 0; i < 9; i++) begin
      if (actual[i] === 1'bx || actual[i] === 1'bz) unknown++;
      else if (actual[i] !== expected[i]) wrong++;
    end
    if (actual !== expected)
      $display("at %0t (%s): trim %b sel %b%b%b buf_en %b with trim_pin %b",
               $time, where, trim, sel_vref, sel_vbe1, sel_ptat, buf_en, trim_pin);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    unknown = 0;
    wrong = 0;

    // The reset needs a real falling edge after time zero: a level that is
    // low from the start fires no negedge, and the flops would stay X.
    test_clk = 1'b0;
    test_data = 1'b0;
    test_frame = 1'b0;
    trim_pin = 5'd16;
    rst_n = 1'bx;
    #2 rst_n = 1'b1;
    #3 rst_n = 1'b0;

    #5 look("reset held");
    trim_pin = 5'd9;
    #1 look("reset held, trim_pin moved");
    trim_pin = 5'd16;
    #20 rst_n = 1'b1;

    #5 look("released");
    trim_pin = 5'd22;
    #1 look("released, trim_pin moved");
    trim_pin = 5'd16;
    #1 look("released, trim_pin back");

    // a few clocks with no frame change nothing
    repeat (4) begin
      #25 test_clk = 1'b1;
      #25 test_clk = 1'b0;
    end
    look("after four clocks");

    $display("unknown_outputs = %0d", unknown);
    $display("wrong_outputs = %0d", wrong);
    $finish;
  end

endmodule
