// ---------------------------------------------------------------------------
// gain_reg_tb.sv    self-checking testbench of the gain register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module gain_reg_tb;

  localparam int Period      = 20;
  localparam int Seed        = 32'h0e6b_0a11;
  localparam int RandomCount = 4000;
  localparam int MinChecks   = 5000;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b1;
  logic        strobe = 1'b0;
  logic [3:0]  code   = 4'd0;
  logic [10:0] sel;

  gain_reg dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .strobe (strobe),
    .code   (code),
    .sel    (sel)
  );

  always #(Period / 2) clk = ~clk;

  // ===========================================================================
  // Reference model
  // ===========================================================================

  int  model_code     = 0;
  int  model_previous = 0;
  bit  model_overlap  = 1'b0;
  bit  reset_seen     = 1'b0;
  bit  sel_known      = 1'b0;
  int  failures       = 0;
  int  checks         = 0;
  int  seed           = Seed;
  real last_edge      = 0.0;
  real last_reset     = 0.0;

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      model_code     = 0;
      model_previous = 0;
      model_overlap  = 1'b0;
    end else if (strobe === 1'b1) begin
      model_previous = model_code;
      model_code     = (code > 10) ? 10 : int'(code);
      model_overlap  = 1'b1;
    end else begin
      model_overlap  = 1'b0;
    end
  end

  function automatic logic [10:0] model_sel();
    logic [10:0] expected = '0;
    for (int bit_index = 0; bit_index < 11; bit_index++) begin
      if (bit_index == model_code) expected[bit_index] = 1'b1;
      if (model_overlap && bit_index == model_previous) expected[bit_index] = 1'b1;
    end
    return expected;
  endfunction

  // ===========================================================================
  // Checks
  // ===========================================================================

  task automatic check_outputs(input string where);
    int high_count;
    int expected_count;
    checks++;
    if ($isunknown(sel)) begin
      failures++;
      $display("%0t %s: sel = %b has unknown bits", $time, where, sel);
      return;
    end
    if (sel !== model_sel()) begin
      failures++;
      $display("%0t %s: sel = %b, model %b", $time, where, sel, model_sel());
    end
    high_count     = $countones(sel);
    expected_count = (model_overlap && model_previous != model_code) ? 2 : 1;
    if (high_count != expected_count) begin
      failures++;
      $display("%0t %s: %0d selects high, expected %0d", $time, where, high_count, expected_count);
    end
  endtask

  // Every cycle, a quarter period after the edge
  always @(posedge clk) begin
    last_edge = $realtime;
    #(Period / 4);
    if (reset_seen) check_outputs("cycle");
  end

  // Selects move only just after a clock edge or a reset
  always @(sel) begin
    if (reset_seen && $realtime - last_edge >= Period / 4 && $realtime - last_reset >= Period / 4) begin
      failures++;
      $display("%0t sel changed away from an edge to %b", $time, sel);
    end
  end

  // Unknown selects at any time after the first reset
  // On the gate netlist each flop drives its own bit, so the power-up change
  // from x arrives bit by bit. The watch starts after the power-up check,
  // which fails on any unknown bit itself.
  always @(sel) begin
    if (sel_known && $isunknown(sel)) begin
      failures++;
      $display("%0t sel = %b has unknown bits", $time, sel);
    end
  end

  // ===========================================================================
  // Stimulus
  // ===========================================================================

  task automatic drive(input bit strobe_value, input int code_value);
    @(negedge clk);
    strobe = strobe_value;
    code   = code_value[3:0];
  endtask

  task automatic idle(input int count);
    for (int index = 0; index < count; index++) drive(1'b0, int'(code));
  endtask

  task automatic load(input int code_value);
    drive(1'b1, code_value);
    drive(1'b0, code_value);
  endtask

  // Asserted and released between edges, checked at once
  task automatic pulse_reset(input int assert_delay, input int cycles, input int release_delay);
    @(negedge clk);
    #(assert_delay);
    last_reset = $realtime;
    rst_n      = 1'b0;
    reset_seen = 1'b1;
    #2;
    check_outputs("reset asserted");
    for (int index = 0; index < cycles; index++) @(posedge clk);
    @(negedge clk);
    #(release_delay);
    rst_n = 1'b1;
    #2;
    check_outputs("reset released");
  endtask

  // Watchdog
  initial begin
    #(Period * (RandomCount + 2000) * 4);
    $display("gain_reg_tb: timed out");
    $fatal(1);
  end

  initial begin
    int random_value;
    int random_code;

    // Reset from power-up
    #3;
    last_reset = $realtime;
    rst_n      = 1'b0;
    reset_seen = 1'b1;
    #2;
    check_outputs("power-up reset");
    sel_known = 1'b1;
    repeat (2) @(negedge clk);
    #4;
    rst_n = 1'b1;
    #2;
    check_outputs("power-up reset released");
    idle(3);

    // Every code from every code
    for (int from_code = 0; from_code < 16; from_code++) begin
      for (int to_code = 0; to_code < 16; to_code++) begin
        load(from_code);
        idle(1);
        load(to_code);
        idle(1);
      end
    end

    // Strobe held while the code changes
    drive(1'b1, 3);
    drive(1'b1, 12);
    drive(1'b1, 12);
    drive(1'b1, 0);
    drive(1'b1, 15);
    drive(1'b1, 7);
    idle(3);
    drive(1'b1, 10);
    drive(1'b1, 10);
    drive(1'b1, 10);
    idle(2);

    // Reset during an overlap and during a held strobe
    load(10);
    drive(1'b1, 0);
    pulse_reset(3, 0, 4);
    idle(2);
    drive(1'b1, 9);
    drive(1'b1, 13);
    pulse_reset(2, 2, 7);
    drive(1'b1, 5);
    idle(3);

    // Random sequence
    for (int index = 0; index < RandomCount; index++) begin
      random_value = $random(seed);
      random_code  = $random(seed) & 15;
      if ((random_value & 255) < 3) pulse_reset(2 + (random_value >>> 8 & 3), random_value >>> 10 & 3, 2 + (random_value >>> 12 & 3));
      else drive((random_value & 255) < 90, random_code);
    end
    idle(3);

    if (checks < MinChecks) begin
      $display("gain_reg_tb: only %0d checks ran", checks);
      $fatal(1);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
