`timescale 1ns/1ps

// Self-checking testbench of vref_tac against a model of the tester protocol
module vref_tac_tb;

  localparam int PERIOD = 50;
  localparam logic [15:0] KEY = 16'hA5C3;
  localparam int RANDOM_FRAMES = 4000;
  localparam int REPORTED = 20;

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

  // model of the protocol
  bit        model_locked;
  bit        model_override;
  bit [4:0]  model_trim;
  bit [1:0]  model_chan;
  int        frame_bits;
  bit [63:0] frame_word;

  int failures;
  int seed;

  // sequence coverage
  int unlocks;
  int refused_locked;
  int refused_unlocked;
  int resets_in_frame;
  int chan_updates[4];

  initial begin
    test_clk = 1'b0;
    forever #(PERIOD / 2) test_clk = ~test_clk;
  end

  task automatic model_reset();
    model_locked   = 1'b1;
    model_override = 1'b0;
    model_trim     = '0;
    model_chan     = '0;
    frame_bits     = 0;
  endtask

  task automatic model_judge();
    if (model_locked) begin
      if (frame_bits == 16 && frame_word[15:0] == KEY) begin
        model_locked = 1'b0;
        unlocks++;
      end else begin
        refused_locked++;
      end
    end else if (frame_bits == 8) begin
      model_chan     = frame_word[7:6];
      model_override = frame_word[5];
      model_trim     = frame_word[4:0];
      chan_updates[model_chan]++;
    end else begin
      refused_unlocked++;
    end
  endtask

  always @(negedge rst_n) model_reset();

  always @(posedge test_clk) begin
    if (rst_n === 1'b1) begin
      if (test_frame) begin
        frame_word = {frame_word[62:0], test_data};
        frame_bits++;
      end else if (frame_bits > 0) begin
        model_judge();
        frame_bits = 0;
      end
    end
  end

  // comparison
  task automatic check(input string where);
    logic [8:0] expected;
    logic [8:0] actual;
    expected = {model_override ? model_trim : trim_pin,
                model_chan == 2'd1, model_chan == 2'd2, model_chan == 2'd3, model_chan != 2'd0};
    actual = {trim, sel_vref, sel_vbe1, sel_ptat, buf_en};
    if (actual !== expected || 2'(sel_vref) + 2'(sel_vbe1) + 2'(sel_ptat) > 2'd1) begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch at %0t (%s): trim %b sel %b%b%b buf_en %b, expected trim %b sel %b buf_en %b",
                 $time, where, trim, sel_vref, sel_vbe1, sel_ptat, buf_en,
                 expected[8:4], expected[3:1], expected[0]);
    end
  endtask

  always @(posedge test_clk) begin
    #10;
    check("clock");
  end

  // tester side
  function automatic int pick(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic move_pin(input logic [4:0] value);
    trim_pin = value;
    #1;
    check("trim_pin");
  endtask

  // Drive every input from just after the falling edge, so that the rising
  // edge samples stable levels.
  task automatic drive(input logic frame, input logic data);
    @(negedge test_clk);
    #1;
    test_frame = frame;
    test_data  = data;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) drive(1'b0, pick(2));
  endtask

  // A frame of length bits, MSB first, whose last 64 bits are tail and whose
  // earlier bits are random; gap low cycles follow it.
  task automatic send(input int length, input bit [63:0] tail, input int gap);
    for (int i = length - 1; i >= 0; i--)
      drive(1'b1, i < 64 ? tail[i] : pick(2));
    idle(gap);
  endtask

  function automatic logic [15:0] reversed(input logic [15:0] word);
    for (int i = 0; i < 16; i++) reversed[i] = word[15 - i];
  endfunction

  task automatic send_key(input int gap);
    send(16, KEY, gap);
  endtask

  task automatic send_word(input logic [1:0] chan, input logic override, input logic [4:0] code,
                           input int gap);
    send(8, {chan, override, code}, gap);
  endtask

  // Reset asserted after bits of a frame, held across two rising edges while
  // the frame goes on, then released between edges.
  task automatic reset_in_frame(input int bits, input int rest);
    for (int i = 0; i < bits; i++) drive(1'b1, pick(2));
    #5 rst_n = 1'b0;
    #1 check("reset asserted");
    resets_in_frame++;
    for (int i = 0; i < rest; i++) begin
      drive(1'b1, pick(2));
      if (i == 1) #10 rst_n = 1'b1;
    end
    if (rest < 2) #10 rst_n = 1'b1;
    idle(1);
  endtask

  task automatic random_frame();
    int kind;
    int gap;
    kind = pick(100);
    gap = 1 + pick(3);
    if (pick(6) == 0) move_pin(pick(32));
    if (kind < 15) send_key(gap);
    else if (kind < 25) send(16, pick(65536), gap);
    else if (kind < 30) send(16, KEY ^ (16'h1 << pick(16)), gap);
    else if (kind < 60) send(8, pick(256), gap);
    else if (kind < 68) send(1 + pick(3), pick(8), gap);
    else if (kind < 76) send(pick(2) ? 7 + 2 * pick(2) : 15 + 2 * pick(2), {$random(seed), $random(seed)}, gap);
    else if (kind < 82) send(18 + pick(300), pick(2) ? 64'(KEY) : 64'(pick(256)), gap);
    else if (kind < 88) send(pick(41), {$random(seed), $random(seed)}, gap);
    else if (kind < 92) reset_in_frame(pick(20), pick(20));
    else begin
      idle(pick(4));
      move_pin(pick(32));
      idle(1);
    end
  endtask

  task automatic directed();
    // locked: pass-through without a clock edge
    move_pin(5'd16);
    move_pin(5'd3);
    idle(2);

    // a word before the key, wrong keys, keys of the wrong length or order
    send_word(2'd1, 1'b1, 5'd7, 1);
    send(16, KEY ^ 16'h0100, 1);
    send(16, reversed(KEY), 2);
    send(15, KEY >> 1, 1);
    send(17, {KEY, 1'b0}, 1);
    send(17, {1'b1, KEY}, 1);
    send(48, KEY, 1);
    send(272, KEY, 1);
    send_word(2'd2, 1'b1, 5'd30, 1);
    move_pin(5'd21);

    // a glitch frame, then the key
    send(1, 1, 1);
    send_key(1);
    move_pin(5'd12);

    // override and the three channels, frames back to back
    send_word(2'd1, 1'b1, 5'd5, 1);
    move_pin(5'd9);
    send_word(2'd2, 1'b1, 5'd31, 1);
    send_word(2'd3, 1'b0, 5'd0, 1);
    move_pin(5'd17);
    send_word(2'd0, 1'b1, 5'd18, 3);

    // wrong lengths while unlocked, the key again, very long frames
    send(7, 8'b01_1_00001, 1);
    send(9, 9'b0_01_1_00010, 1);
    send(16, {8'h00, 8'b10_1_00011}, 1);
    send_key(1);
    send(40, 8'b11_1_00100, 1);
    send(264, 8'b01_1_00101, 1);
    send(300, 8'b10_0_00110, 2);

    // a word driven bit by bit, trim_pin moving before its update
    send_word(2'd3, 1'b1, 5'd10, 1);
    drive(1'b1, 1'b1);
    drive(1'b1, 1'b0);
    drive(1'b1, 1'b1);
    drive(1'b1, 1'b0);
    drive(1'b1, 1'b1);
    drive(1'b1, 1'b0);
    drive(1'b1, 1'b1);
    drive(1'b1, 1'b1);
    move_pin(5'd1);
    idle(4);

    // reset in a frame locks it again
    reset_in_frame(5, 6);
    send_word(2'd1, 1'b1, 5'd2, 1);
    move_pin(5'd27);
    send_key(1);
    send_word(2'd2, 1'b0, 5'd8, 1);
    move_pin(5'd6);
    reset_in_frame(3, 13);
    send_word(2'd3, 1'b1, 5'd14, 2);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    failures = 0;
    seed = 1711;
    unlocks = 0;
    refused_locked = 0;
    refused_unlocked = 0;
    resets_in_frame = 0;
    foreach (chan_updates[i]) chan_updates[i] = 0;
    frame_word = '0;
    model_reset();

    test_frame = 1'b0;
    test_data = 1'b0;
    trim_pin = 5'd16;
    rst_n = 1'b1;
    #7 rst_n = 1'b0;
    #60 rst_n = 1'b1;

    directed();
    for (int i = 0; i < RANDOM_FRAMES; i++) random_frame();
    idle(2);

    // The sequence must have reached every case, or a pass would mean little.
    if (unlocks < 2 || refused_locked < 2 || refused_unlocked < 2 || resets_in_frame < 2) begin
      failures++;
      $display("sequence coverage short: %0d unlocks, %0d refused locked, %0d refused unlocked, %0d resets",
               unlocks, refused_locked, refused_unlocked, resets_in_frame);
    end
    foreach (chan_updates[i]) begin
      if (chan_updates[i] < 2) begin
        failures++;
        $display("sequence coverage short: channel %0d taken %0d times", i, chan_updates[i]);
      end
    end

    $display("coverage: %0d unlocks, %0d refused locked, %0d refused unlocked, %0d resets in a frame, updates by channel %0d %0d %0d %0d",
             unlocks, refused_locked, refused_unlocked, resets_in_frame,
             chan_updates[0], chan_updates[1], chan_updates[2], chan_updates[3]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
