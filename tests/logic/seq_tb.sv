`timescale 1ns/1ps

module seq_tb;

  logic       clk = 1'b0;
  logic       en;
  logic       start = 1'b0;
  logic       test = 1'b0;
  logic [2:0] w [9];
  logic       ready, valid, err, hold_b, az, take, xfer, xp_b, xn_b, samp, strobe_b, clr_b;
  logic [8:0] sel;

  seq dut (
    .clk, .en, .start, .test,
    .w0(w[0]), .w1(w[1]), .w2(w[2]), .w3(w[3]), .w4(w[4]),
    .w5(w[5]), .w6(w[6]), .w7(w[7]), .w8(w[8]),
    .ready, .valid, .err, .hold_b, .az, .sel, .take, .xfer, .xp_b, .xn_b,
    .samp, .strobe_b, .clr_b
  );

  always #50 clk = !clk;

  // reference model
  typedef enum {OFF, WAKE, IDLE, KERNEL} mode_t;

  mode_t mode = OFF;
  int    synced = 0;
  int    cycle = 0;
  bit    result = 0;
  bit    error = 0;
  bit    late_take = 0;
  bit    late_neg = 0;

  int test_weights [9] = '{2, -1, 2, 2, 1, 1, 0, 0, 0};

  function automatic int weight_of(int p);
    if (test) return test_weights[p];
    return $signed(w[p]);
  endfunction

  function automatic bit weights_bad();
    int value, total;
    if (test) return 0;
    total = 0;
    for (int p = 0; p < 9; p++) begin
      value = $signed(w[p]);
      if (value > 2 || value < -2) return 1;
      total += value < 0 ? -value : value;
    end
    return total > 9;
  endfunction

  // packet of the current kernel cycle as {take, neg, pixel}
  function automatic logic [5:0] packet();
    int value, size, pixel;
    bit taken;
    if (mode != KERNEL || cycle < 2 || cycle > 19) return 6'b0;
    pixel = (cycle - 2) / 2;
    value = weight_of(pixel);
    size = value < 0 ? -value : value;
    taken = (cycle % 2 == 0) ? size >= 1 : size == 2;
    return {taken, taken && value < 0, pixel[3:0]};
  endfunction

  always @(negedge en) begin
    mode = OFF;
    synced = 0;
    result = 0;
    error = 0;
    late_take = 0;
    late_neg = 0;
  end

  always @(posedge clk)
    if (en)
      case (mode)
        OFF: begin
          synced++;
          if (synced == 2) begin
            mode = WAKE;
            cycle = 0;
          end
        end
        WAKE: begin
          cycle++;
          if (cycle == 12) mode = IDLE;
        end
        IDLE:
          if (start) begin
            result = 0;
            error = weights_bad();
            if (!error) begin
              mode = KERNEL;
              cycle = 0;
            end
          end
        KERNEL: begin
          cycle++;
          if (cycle == 24) begin
            mode = IDLE;
            result = 1;
          end
        end
      endcase

  always @(negedge clk)
    if (en) begin
      late_take = packet() >> 5;
      late_neg = packet() >> 4;
    end

  // checker
  localparam int OUTPUTS = 21;

  function automatic string name_of(int i);
    case (i)
      0:  return "ready";
      1:  return "valid";
      2:  return "err";
      3:  return "hold_b";
      4:  return "az";
      14: return "take";
      15: return "xfer";
      16: return "xp_b";
      17: return "xn_b";
      18: return "samp";
      19: return "strobe_b";
      20: return "clr_b";
      default: return $sformatf("sel%0d", i - 5);
    endcase
  endfunction

  int failures = 0;
  int checks = 0;

  function automatic logic [OUTPUTS-1:0] expected();
    logic [5:0] now;
    logic taken;
    logic [8:0] selects;
    logic e_ready, e_valid, e_err, e_hold, e_az, e_samp, e_strobe, e_clr;
    now = packet();
    taken = now[5];
    selects = taken ? 9'b1 << now[3:0] : 9'b0;
    e_ready = mode == IDLE;
    e_valid = (mode == IDLE && result) || (mode == KERNEL && cycle >= 20);
    e_err = mode == IDLE && error;
    e_hold = mode == OFF || (mode == WAKE && cycle < 8);
    e_az = mode == OFF || mode == WAKE || (mode == IDLE && !result) || (mode == KERNEL && cycle < 2);
    e_samp = !(mode == KERNEL && cycle >= 20);
    e_strobe = mode == KERNEL && cycle == 21;
    e_clr = mode == OFF || mode == WAKE || (mode == IDLE && error) || (mode == KERNEL && cycle == 0);
    return {e_ready, e_valid, e_err, !e_hold, e_az,
            selects[0], selects[1], selects[2], selects[3], selects[4], selects[5],
            selects[6], selects[7], selects[8],
            taken, late_take, !(late_take && !late_neg), !(late_take && late_neg),
            e_samp, !e_strobe, !e_clr};
  endfunction

  task automatic check();
    logic [OUTPUTS-1:0] want, got;
    want = expected();
    got = {ready, valid, err, hold_b, az,
           sel[0], sel[1], sel[2], sel[3], sel[4], sel[5], sel[6], sel[7], sel[8],
           take, xfer, xp_b, xn_b, samp, strobe_b, clr_b};
    checks++;
    for (int i = 0; i < OUTPUTS; i++)
      if (got[OUTPUTS-1-i] !== want[OUTPUTS-1-i]) begin
        failures++;
        if (failures <= 20)
          $display("mismatch at %0t: %s = %b, model %b (mode %s, cycle %0d)",
                   $time, name_of(i), got[OUTPUTS-1-i], want[OUTPUTS-1-i], mode.name(), cycle);
      end
  endtask

  // The checks sit 10 ns after each clock edge and 1 ns before the next one,
  // away from every stimulus time.
  always @(clk) begin
    #10 check();
    #39 check();
  end

  // A stuck wait ends the run as a failure instead of hanging it.
  initial begin
    #5ms;
    $display("watchdog: the stimulus did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

  // stimulus
  int seed = 7;

  task automatic cycles(int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic pulse_start();
    @(posedge clk) #30 start = 1;
    @(posedge clk) #30 start = 0;
  endtask

  function automatic logic [26:0] codes(int a, b, c, d, e, f, g, h, i);
    return {i[2:0], h[2:0], g[2:0], f[2:0], e[2:0], d[2:0], c[2:0], b[2:0], a[2:0]};
  endfunction

  task automatic set_weights(logic [26:0] values);
    for (int p = 0; p < 9; p++) w[p] = values[3*p +: 3];
  endtask

  task automatic random_weights(bit legal);
    int value, total;
    do begin
      total = 0;
      for (int p = 0; p < 9; p++) begin
        value = legal ? $random(seed) % 3 : $random(seed) % 5;
        w[p] = value[2:0];
        total += value < 0 ? -value : value;
      end
    end while (legal && total > 9);
  endtask

  task automatic power_up(real offset);
    @(posedge clk) #30 en = 0;
    cycles(3);
    #(offset) en = 1;
    wait (ready === 1'b1);
    @(posedge clk) #30;
  endtask

  task automatic run_kernel();
    pulse_start();
    cycles(25);
  endtask

  real        offsets [9] = '{1.0, 7.0, 20.0, 37.0, 48.5, 51.0, 63.0, 80.0, 99.5};
  logic [26:0] sobel = codes(-1, -2, -1, 0, 0, 0, 1, 2, 1);
  logic [26:0] full = codes(2, 2, 2, 2, 1, 0, 0, 0, 0);
  logic [26:0] over = codes(2, 2, 2, 2, 0, 0, 0, 0, 2);
  logic [26:0] flipped = codes(-2, -2, -2, -2, -1, 0, 0, 0, 0);
  logic [2:0] illegal_codes [3] = '{3'b011, 3'b101, 3'b100};
  int         choice;

  initial begin
    $timeformat(-9, 1, " ns", 12);
    #1 en = 1'b0;
    for (int p = 0; p < 9; p++) w[p] = 3'b000;
    cycles(3);

    // wake-up from every clock phase, starts ignored until ready
    foreach (offsets[i]) begin
      @(posedge clk) #30 en = 0;
      cycles(3);
      #(offsets[i]) en = 1;
      cycles(4);
      #30 start = 1;
      @(posedge clk) #30 start = 0;
      cycles(10);
      #30 start = 1;
      @(posedge clk) #30 start = 0;
      wait (ready === 1'b1);
      random_weights(1);
      run_kernel();
    end

    // sobel, full scale both signs, starts during the kernel
    set_weights(sobel);
    run_kernel();
    set_weights(full);
    pulse_start();
    cycles(4);
    pulse_start();
    cycles(16);
    pulse_start();
    cycles(4);
    set_weights(flipped);
    run_kernel();

    // start held over the kernel end
    #0 start = 1;
    cycles(60);
    #30 start = 0;
    cycles(3);

    // illegal codes and magnitude sums
    for (int p = 0; p < 9; p += 4)
      foreach (illegal_codes[k]) begin
        random_weights(1);
        w[p] = illegal_codes[k];
        run_kernel();
        cycles(3);
      end
    set_weights(over);
    run_kernel();
    set_weights(full);
    run_kernel();

    // test mode over illegal and legal pins
    test = 1;
    set_weights(over);
    w[3] = 3'b100;
    run_kernel();
    random_weights(1);
    run_kernel();
    test = 0;
    run_kernel();

    // power-down at every clock phase during a kernel
    foreach (offsets[i]) begin
      random_weights(1);
      pulse_start();
      cycles(3 + 2 * i);
      #(offsets[i]) en = 0;
      #(offsets[8 - i]) en = 1;
      wait (ready === 1'b1);
      run_kernel();
    end

    // short enable glitch while idle
    @(posedge clk) #70 en = 0;
    #15 en = 1;
    wait (ready === 1'b1);
    run_kernel();

    // random kernels
    repeat (300) begin
      choice = $unsigned($random(seed)) % 16;
      random_weights(choice != 0);
      test = choice == 1;
      if (choice == 2) begin
        #($unsigned($random(seed)) % 100) en = 0;
        #($unsigned($random(seed)) % 300 + 1) en = 1;
        wait (ready === 1'b1);
      end
      @(posedge clk) #30 start = 1;
      @(posedge clk) #30 start = $random(seed) % 4 == 0;
      cycles($unsigned($random(seed)) % 30);
      #30 start = 0;
      wait (ready === 1'b1);
      cycles(2);
    end
    test = 0;

    cycles(5);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
