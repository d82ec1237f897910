`timescale 1ns/1ps

module seq_reset_tb;

  logic        clk = 1'b0;
  logic        en;
  logic        start;
  logic        test;
  logic [26:0] weights;
  logic        ready, valid, err, hold_b, az, take, xfer, xp_b, xn_b, samp, strobe_b, clr_b;
  logic [8:0]  sel;

  seq dut (
    .clk, .en, .start, .test,
    .w0(weights[2:0]), .w1(weights[5:3]), .w2(weights[8:6]), .w3(weights[11:9]),
    .w4(weights[14:12]), .w5(weights[17:15]), .w6(weights[20:18]), .w7(weights[23:21]),
    .w8(weights[26:24]),
    .ready, .valid, .err, .hold_b, .az, .sel, .take, .xfer, .xp_b, .xn_b,
    .samp, .strobe_b, .clr_b
  );

  always #50 clk = !clk;

  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample();
    logic [20:0] outputs;
    outputs = {ready, valid, err, hold_b, az, sel, take, xfer, xp_b, xn_b, samp, strobe_b, clr_b};
    samples++;
    for (int i = 0; i < 21; i++)
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output bit %0d at %0t", i, $time);
      end
  endtask

  // Inputs other than en stay unknown while en is low, as a floating tester
  // would leave them.
  initial begin
    $timeformat(-9, 1, " ns", 12);

    // reset from an unknown start, before any clock edge
    #1 en = 1'b0;
    #1 sample();
    repeat (20) begin
      #13 sample();
    end

    // wake-up and one kernel
    @(posedge clk) #30;
    start = 1'b0;
    test = 1'b0;
    weights = {9'b000_000_000, 9'b001_111_001, 9'b110_010_110};
    en = 1'b1;
    repeat (20) @(posedge clk) #10 sample();
    start = 1'b1;
    @(posedge clk) #30 start = 1'b0;
    repeat (30) @(negedge clk) #10 sample();

    // reset in the middle of a kernel, inputs unknown again
    start = 1'b1;
    @(posedge clk) #30 start = 1'b0;
    repeat (7) @(posedge clk);
    #20 en = 1'b0;
    start = 1'bx;
    test = 1'bx;
    weights = 'x;
    repeat (40) #7 sample();

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
