// ----------------------------------------------------------------------------
// procedure_bench.sv    One tester pass on the sequencer and model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module procedure_bench;

  // --------------------------------------------------------------------------
  // Tester timing and threshold source
  // --------------------------------------------------------------------------

  localparam int  WAIT         = 5;
  localparam time PERIOD       = 20000;     // 50 MHz CLK
  localparam real SOURCE_TAU   = 1e-3;      // threshold source, first order, s
  localparam real SOURCE_TICK  = 20e-6;     // update of the source level, s
  localparam real SETTLED      = 0.5e-6;    // VTH within 0.5 uV of its set value
  localparam int  ENTRY        = 32;        // pulses-off periods before the pass
  localparam int  HOLD_SKIP    = 20;        // hold strobes left out while VDET settles on a pulsed code
  localparam int  HOLD_COUNT   = 15;        // hold strobes counted
  localparam int  TIMEOUT      = 40;        // CLK periods

  // --------------------------------------------------------------------------
  // Sequencer and model
  // --------------------------------------------------------------------------

  logic       clk = 0, rst_n = 0, start = 0, hold = 0, test_en = 0, dead_group = 0;
  logic [1:0] hold_step = 2'd0;
  logic [3:0] top_amp = 4'b1111;
  logic       data, cmp_clk, cmp_out, pass_out, pass_valid;
  logic [3:0] amp, die_amp;
  integer     vth_uv = 0, v_out_uv;

  // dead group of four: AMP[3] held low between sequencer and model
  assign die_amp = dead_group ? {1'b0, amp[2:0]} : amp;

  test_sequencer #(.WAIT(WAIT)) sequencer (
    .clk, .rst_n, .start, .hold, .hold_step, .top_amp, .cmp_out,
    .data, .amp, .cmp_clk, .pass_out, .pass_valid);

  bobsled_tx_model model (
    .clk, .data, .amp(die_amp), .test_en, .cmp_clk, .vth_uv, .cmp_out, .v_out_uv);

  bit clock_on = 0;

  always begin
    wait (clock_on);
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
    #(PERIOD / 2);
  end

  task automatic fail(string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  // --------------------------------------------------------------------------
  // Slow threshold source
  // --------------------------------------------------------------------------

  // VTH moves from the last pass's level to the set one as a first-order
  // step. The clock is stopped meanwhile: on a tester it runs, but the
  // model's hold node only moves at its windows, and the ENTRY periods
  // after the settling leave it where the running clock would.
  task automatic settle_source(input integer from_uv, input integer to_uv, output real settle);
    real level, elapsed;
    elapsed = 0.0;
    level   = from_uv * 1e-6;
    while (level - to_uv * 1e-6 >= SETTLED || to_uv * 1e-6 - level >= SETTLED) begin
      #(SOURCE_TICK * 1e12);
      elapsed += SOURCE_TICK;
      level  = to_uv * 1e-6 + (from_uv - to_uv) * 1e-6 * $exp(-elapsed / SOURCE_TAU);
      vth_uv = $rtoi(level * 1e6 + (level >= 0 ? 0.5 : -0.5));
    end
    vth_uv = to_uv;
    settle = elapsed;
  endtask

  // --------------------------------------------------------------------------
  // Pass bits
  // --------------------------------------------------------------------------

  // the pass bit as the tester reads it, 1 ns after the CLK rise
  task automatic next_bit(output logic value);
    int waited = 0;
    do begin
      @(posedge clk);
      #1000;
      waited++;
    end while (pass_valid !== 1'b1 && waited < TIMEOUT);
    if (pass_valid !== 1'b1) fail("no pass bit from the sequencer");
    if (pass_out !== 1'b0 && pass_out !== 1'b1) fail("pass bit unknown");
    value = pass_out;
  endtask

  // --------------------------------------------------------------------------
  // One pass
  // --------------------------------------------------------------------------

  initial begin
    integer     set_uv, from_uv, step, seed;
    real        settle;
    logic       value;
    logic [2:0] bits;
    int         ones;

    if (!$value$plusargs("vth_uv=%d", set_uv)) fail("no +vth_uv=N given");
    if (!$value$plusargs("from_uv=%d", from_uv)) fail("no +from_uv=N given");
    if (!$value$plusargs("seed=%d", seed)) fail("no +seed=N given");
    if (!$value$plusargs("hold_step=%d", step)) step = -1;
    if (step > 2) fail("hold step above 2");
    dead_group = $test$plusargs("dead_group");

    // a seed for each pass, so passes do not repeat one noise draw
    model.noise_seed = seed;

    vth_uv = from_uv;
    settle_source(from_uv, set_uv, settle);
    $display("source_settle_us = %.1f", settle * 1e6);

    // reset, one mission-mode period, test entry with pulses off
    clock_on = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    test_en = 1'b1;
    repeat (ENTRY) @(negedge clk);
    if (vth_uv != set_uv) fail("VTH moved after the source settled");

    if (step < 0) begin
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      for (int i = 0; i < 3; i++) begin
        next_bit(value);
        bits[i] = value;
      end
      $display("pass_off = %0d", bits[0]);
      $display("pass_m6 = %0d", bits[1]);
      $display("pass_0db = %0d", bits[2]);
    end else begin
      hold_step = step[1:0];
      hold = 1'b1;
      if (step != 0)
        repeat (HOLD_SKIP) next_bit(value);
      ones = 0;
      repeat (HOLD_COUNT) begin
        next_bit(value);
        ones += value;
      end
      $display("hold_strobes = %0d", HOLD_COUNT);
      $display("hold_ones = %0d", ones);
    end

    $display("vth_uv = %0d", vth_uv);
    $finish;
  end

endmodule
