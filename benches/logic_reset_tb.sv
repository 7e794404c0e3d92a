`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real Period = 62.5;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b1, test_dac = 1'b0, pd = 1'b0, fast = 1'b0, dcmp = 1'b0;
  logic [9:0] test_code = 10'd0;
  logic trk, bst, rtop, rlsb, oos, clk_cmp, bias_pd, cmp_en, cmp_fast, eoc, ready;
  logic [5:0] pg, ng, lb, tg;
  logic [9:0] dout;
  logic [4:0] trim;

  albedo_ctrl dut (.*);

  // dcmp and test_code from a seeded xorshift, moved after each falling edge as the latch would
  logic [31:0] pattern = 32'h6a09e667;
  always @(negedge clk) begin
    #5;
    pattern = pattern ^ (pattern << 13);
    pattern = pattern ^ (pattern >> 17);
    pattern = pattern ^ (pattern << 5);
    dcmp = pattern[0];
    test_code = pattern[19:10];
  end

  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(Period / 2.0);
      clk = 1'b0;
      #(Period / 2.0);
    end
  end

  // Every port is checked once a half clock while checking is on. A sample is
  // one port at one time, counted when any of its bits is x or z.
  int unknown_outputs = 0, samples = 0;
  logic checking = 1'b0;

  task automatic check_port(input string name, input logic [9:0] value, input int width);
    samples += 1;
    if ((^(value & ((10'd1 << width) - 10'd1))) === 1'bx) begin
      unknown_outputs += 1;
      if (unknown_outputs <= 20) $display("unknown: %s %b at %0.2f ns", name, value, $realtime);
    end
  endtask

  task automatic check_outputs();
    check_port("trk", {9'd0, trk}, 1);
    check_port("bst", {9'd0, bst}, 1);
    check_port("rtop", {9'd0, rtop}, 1);
    check_port("rlsb", {9'd0, rlsb}, 1);
    check_port("oos", {9'd0, oos}, 1);
    check_port("clk_cmp", {9'd0, clk_cmp}, 1);
    check_port("pg", {4'd0, pg}, 6);
    check_port("ng", {4'd0, ng}, 6);
    check_port("lb", {4'd0, lb}, 6);
    check_port("tg", {4'd0, tg}, 6);
    check_port("bias_pd", {9'd0, bias_pd}, 1);
    check_port("cmp_en", {9'd0, cmp_en}, 1);
    check_port("cmp_fast", {9'd0, cmp_fast}, 1);
    check_port("dout", dout, 10);
    check_port("eoc", {9'd0, eoc}, 1);
    check_port("ready", {9'd0, ready}, 1);
    check_port("trim", {5'd0, trim}, 5);
  endtask

  always @(posedge clk or negedge clk) if (checking) begin
    #1;
    check_outputs();
  end

  task automatic release_reset();
    @(posedge clk);
    #(0.3 * Period);
    rst_n = 1'b1;
    #1;
    check_outputs();
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    check_outputs();
  endtask

  initial begin
    // the flops start unknown; the check begins with the first reset
    #(4.3 * Period);
    checking = 1'b1;
    assert_reset();
    repeat (8) @(posedge clk);
    release_reset();

    // calibration and three conversions
    repeat (56 + 3 * 16 + 8) @(posedge clk);

    // test mode, then conversions again
    @(negedge clk);
    #10 test_dac = 1'b1;
    repeat (24) @(posedge clk);
    @(negedge clk);
    #10 test_dac = 1'b0;
    repeat (40) @(posedge clk);

    // start low, then a reset in the bit cycles of a conversion
    @(negedge clk);
    #10 start = 1'b0;
    repeat (24) @(posedge clk);
    @(negedge clk);
    #10 start = 1'b1;
    repeat (8) @(posedge clk);
    #20;
    assert_reset();
    repeat (4) @(posedge clk);
    release_reset();
    repeat (56 + 2 * 16) @(posedge clk);

    // a reset in a trim slot
    assert_reset();
    repeat (3) @(posedge clk);
    release_reset();
    repeat (41) @(posedge clk);
    #40;
    assert_reset();
    repeat (4) @(posedge clk);
    release_reset();
    repeat (56 + 2 * 16) @(posedge clk);

    // power-down in a conversion, in idle and in test mode, with fast moved both ways
    @(negedge clk);
    #10 pd = 1'b1;
    repeat (20) @(posedge clk);
    @(negedge clk);
    #10 begin
      pd = 1'b0;
      fast = 1'b1;
    end
    repeat (48) @(posedge clk);
    @(negedge clk);
    #10 start = 1'b0;
    repeat (12) @(posedge clk);
    #10 pd = 1'b1;
    repeat (12) @(posedge clk);
    #10 pd = 1'b0;
    repeat (16) @(posedge clk);
    #10 begin
      start = 1'b1;
      fast = 1'b0;
    end
    repeat (40) @(posedge clk);
    @(negedge clk);
    #10 test_dac = 1'b1;
    repeat (16) @(posedge clk);
    #10 pd = 1'b1;
    repeat (12) @(posedge clk);
    #10 pd = 1'b0;
    repeat (24) @(posedge clk);
    @(negedge clk);
    #10 test_dac = 1'b0;
    repeat (40) @(posedge clk);

    // a reset asserted and released with pd high, then pd in the calibration
    #10 pd = 1'b1;
    repeat (8) @(posedge clk);
    assert_reset();
    repeat (4) @(posedge clk);
    release_reset();
    repeat (24) @(posedge clk);
    #10 pd = 1'b0;
    repeat (20) @(posedge clk);
    #10 pd = 1'b1;
    repeat (10) @(posedge clk);
    #10 pd = 1'b0;
    repeat (8 + 31 + 2 * 16) @(posedge clk);

    checking = 1'b0;
    $display("%0d port samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
