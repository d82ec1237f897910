`timescale 1ns/1ps

module seq (
  input  logic       clk,
  input  logic       en,
  input  logic       start,
  input  logic       test,
  input  logic [2:0] w0,
  input  logic [2:0] w1,
  input  logic [2:0] w2,
  input  logic [2:0] w3,
  input  logic [2:0] w4,
  input  logic [2:0] w5,
  input  logic [2:0] w6,
  input  logic [2:0] w7,
  input  logic [2:0] w8,
  output logic       ready,
  output logic       valid,
  output logic       err,
  output logic       hold_b,
  output logic       az,
  output logic [8:0] sel,
  output logic       take,
  output logic       xfer,
  output logic       xp_b,
  output logic       xn_b,
  output logic       samp,
  output logic       strobe_b,
  output logic       clr_b
);

  localparam int READY = 12;

  logic [1:0] sync;
  logic       reset_n;
  logic       gate;
  logic       gclk;
  logic [4:0] count;
  logic       run;
  logic       awake;

  // clock held high in power-down
  // Only the OR gate sees the clock while en is low, and its rising edges
  // are always edges of clk itself.
  logic clk_on;

`ifdef SYNTHESIS
  logic en_b;

  sg13g2_inv_1 clock_hold_inv (.Y(en_b), .A(en));
  sg13g2_or2_1 clock_hold_or  (.X(clk_on), .A(clk), .B(en_b));
`else
  assign clk_on = clk | !en;
`endif

  // enable synchroniser
  always_ff @(posedge clk_on or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // The wake-up count stops at READY and a kernel count at 23, so a count
  // of READY or more marks the end of wake-up whenever no kernel runs.
  assign awake = count >= READY || run;

  // clock gate
  // The latch is cleared with the reset, so the gated clock stays low in
  // power-down and first rises one full cycle after the reset is released.
  // Synthesis gets the kit cells by name because the kit's own gating cell
  // is dont_use and the latch and AND must stay one clean pair.
  wire wanted = !awake || run || start;

`ifdef SYNTHESIS
  sg13g2_dllrq_1 gate_latch (.Q(gate), .D(wanted), .GATE_N(clk_on), .RESET_B(reset_n));
  sg13g2_and2_1  gate_and   (.X(gclk), .A(clk_on), .B(gate));
`else
  always_latch
    if (!reset_n)     gate <= 1'b0;
    else if (!clk_on) gate <= wanted;

  assign gclk = clk_on & gate;
`endif

  // weight checks
  logic [26:0] weights;
  logic [8:0]  one, two, illegal;
  logic [4:0]  packets;

  assign weights = {w8, w7, w6, w5, w4, w3, w2, w1, w0};

  for (genvar p = 0; p < 9; p++) begin : check
    wire [2:0] code = weights[3*p +: 3];

    assign one[p]     = code[0];
    assign two[p]     = code[1] & !code[0];
    assign illegal[p] = code[2] ? !code[1] : code[1] & code[0];
  end

  always_comb begin
    packets = '0;
    for (int p = 0; p < 9; p++)
      packets = packets + one[p] + 2 * two[p];
  end

  wire bad = !test && ((|illegal) || packets > 9);

  // state and switch outputs
  // Every output that reaches a switch without a phase in front of it is a
  // flip-flop loaded with its value for the next cycle, so none of them can
  // glitch when several count bits change at once.
  wire accept = awake && !run && start;
  wire launch = accept && !bad;

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      run   <= 1'b0;
      valid <= 1'b0;
      err   <= 1'b0;
      az     <= 1'b1;
      clr_b  <= 1'b0;
      hold_b <= 1'b0;
      samp   <= 1'b1;
    end else if (!awake) begin
      count  <= count + 1'b1;
      clr_b  <= count == READY - 1;
      hold_b <= count >= 7;
    end else if (run) begin
      if (count == 23) run <= 1'b0;
      else             count <= count + 1'b1;
      valid <= valid || count == 19;
      az    <= count == 0;
      clr_b <= 1'b1;
      samp  <= count < 19 || count == 23;
    end else if (accept) begin
      if (launch) count <= '0;
      run   <= launch;
      valid <= 1'b0;
      err   <= bad;
      az    <= 1'b1;
      clr_b <= 1'b0;
    end

  // packet decode
  // sel and take settle within the dead time after the rising edge and are
  // gated by phase 1 in drive.
  localparam logic [26:0] TEST_WEIGHTS = {9'b000_000_000, 9'b001_001_010, 9'b010_111_010};

  logic [8:0] sign;
  wire  [3:0] slot = count[4:1];

  for (genvar p = 0; p < 9; p++) begin : select
    wire [2:0] code = test ? TEST_WEIGHTS[3*p +: 3] : weights[3*p +: 3];

    assign sign[p] = code[2];
    assign sel[p]  = run && slot == p + 1 && (count[0] ? code[1] & !code[0] : code[1] | code[0]);
  end

  wire neg = |(sel & sign);

  assign take     = |sel;
  assign ready    = awake & !run;
  assign strobe_b = !(run & count == 21);

  // falling-edge outputs
  // The sign goes out as two registered selects, bt and bx in drive, so
  // neither can glitch while phase 2 closes.
  always_ff @(negedge gclk or negedge reset_n)
    if (!reset_n) begin
      xfer <= 1'b0;
      xp_b <= 1'b1;
      xn_b <= 1'b1;
    end else begin
      xfer <= take;
      xp_b <= !(take && !neg);
      xn_b <= !(take && neg);
    end

endmodule
