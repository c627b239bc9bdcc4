// ----------------------------------------------------------------------------
// tb_test_sequencer.sv    Self-checking bench of the sequencer on the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_test_sequencer;

  // --------------------------------------------------------------------------
  // Test timing and thresholds
  // --------------------------------------------------------------------------

  localparam int  WAIT       = 5;
  localparam time PERIOD     = 20000;       // 50 MHz CLK
  localparam int  RESOLUTION = 100;         // uV
  localparam int  OFF_LOWEST = 100000;      // uV
  localparam int  OFF_BITS   = 11;
  localparam int  M6_BELOW   = 3200;        // uV under the pulses-off trip
  localparam int  M6_BITS    = 10;
  localparam int  MARGIN     = 2500;        // uV over each trip
  localparam int  TIMEOUT    = 100;         // CLK periods

  // --------------------------------------------------------------------------
  // Sequencer and model
  // --------------------------------------------------------------------------

  logic       clk = 0, rst_n = 0, start = 0, hold = 0, test_en = 0, dead_group = 0;
  logic [1:0] hold_step = 2'd0;
  logic [3:0] top_amp = 4'b1111;
  logic       data, cmp_clk, cmp_out, pass_out, pass_valid;
  logic [3:0] amp, die_amp;
  integer     vth_uv = OFF_LOWEST, v_out_uv;

  // dead group of four: AMP[3] held low between sequencer and model
  assign die_amp = dead_group ? {1'b0, amp[2:0]} : amp;

  test_sequencer #(.WAIT(WAIT)) sequencer (
    .clk, .rst_n, .start, .hold, .hold_step, .top_amp, .cmp_out,
    .data, .amp, .cmp_clk, .pass_out, .pass_valid);

  bobsled_tx_model model (
    .clk, .data, .amp(die_amp), .test_en, .cmp_clk, .vth_uv, .cmp_out, .v_out_uv);

  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // --------------------------------------------------------------------------
  // Failures
  // --------------------------------------------------------------------------

  int failures = 0;
  int misses   = 0;

  function automatic void fail(string what);
    failures++;
    $display("fail: %s (%0t)", what, $time);
  endfunction

  // --------------------------------------------------------------------------
  // Monitors of codes, strobes and pass bits
  // --------------------------------------------------------------------------

  int         edges        = 0;   // CLK rises since the last code change
  int         since_strobe = 0;   // CLK rises since the last strobe
  bit         changed      = 0;   // code changed since the last strobe
  bit         holding      = 0;   // hold mode asked, with its last periods
  logic       strobe_data [$];
  logic [3:0] strobe_amp  [$];
  logic       decisions   [$];
  logic       bits        [$];
  int         bit_edges   [$];    // CLK rise of each pass bit
  int         rises        = 0;

  always @(posedge clk) begin
    edges++;
    since_strobe++;
  end

  always @(data or amp) begin
    if (clk !== 1'b0)
      fail("DATA or AMP changed while CLK is high");
    edges   = 0;
    changed = 1;
  end

  // A changed code must settle exactly WAIT pulses; an unchanged one keeps
  // its period (every period in hold mode, WAIT + 1 between pass steps).
  always @(posedge cmp_clk) begin
    if (clk !== 1'b0)
      fail("CMP_CLK rose while CLK is high");
    if (changed && edges != WAIT)
      fail($sformatf("strobe %0d pulses after the code change, not %0d", edges, WAIT));
    if (!changed && since_strobe != (holding ? 1 : WAIT + 1))
      fail($sformatf("strobe %0d periods after the last one with the code unchanged", since_strobe));
    changed      = 0;
    since_strobe = 0;
    strobe_data.push_back(data);
    strobe_amp.push_back(amp);

    // the decision as the sequencer will sample it, 1 ns before its CLK rise
    #(PERIOD / 2 - 1000);
    if (cmp_out !== 1'b0 && cmp_out !== 1'b1)
      fail("CMP_OUT unknown after a strobe");
    decisions.push_back(cmp_out);
  end

  always @(posedge clk) begin
    rises++;
    #1000;
    if (pass_valid === 1'b1) begin
      bits.push_back(pass_out);
      bit_edges.push_back(rises);
    end
    else if (pass_valid !== 1'b0)
      fail("PASS_VALID unknown");
  end

  task automatic clear();
    strobe_data.delete();
    strobe_amp.delete();
    decisions.delete();
    bits.delete();
    bit_edges.delete();
  endtask

  // Every pass bit must be the comparator's decision at its strobe.
  task automatic compare_bits(string what);
    if (bits.size() != decisions.size())
      fail($sformatf("%s: %0d pass bits for %0d strobes", what, bits.size(), decisions.size()));
    for (int i = 0; i < bits.size() && i < decisions.size(); i++)
      if (bits[i] !== decisions[i])
        fail($sformatf("%s: pass bit %0d is %b, the comparator decided %b", what, i, bits[i], decisions[i]));
  endtask

  // --------------------------------------------------------------------------
  // Reset and test-mode entry
  // --------------------------------------------------------------------------

  task automatic enter_test();
    @(negedge clk);
    rst_n   = 1'b0;
    test_en = 1'b0;
    hold    = 1'b0;
    start   = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    test_en = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Trip search in hold mode
  // --------------------------------------------------------------------------

  // Successive approximation of the lowest threshold that reads 0, one
  // decision a period, VTH moved 2 ns after each CLK rise.
  task automatic search(input logic [1:0] code, input int lowest, input int width,
                        output int trip, output bit found);
    int low = 0, high = 1 << width, middle, waited;

    found = 0;
    trip  = 0;
    clear();
    vth_uv    = lowest + (low + high) / 2 * RESOLUTION;
    hold_step = code;
    @(negedge clk);
    hold    = 1'b1;
    holding = 1;

    while (high - low > 1) begin
      waited = 0;
      do begin
        @(posedge clk);
        #2000;
        waited++;
      end while (pass_valid !== 1'b1 && waited < TIMEOUT);
      if (pass_valid !== 1'b1) begin
        fail("no decision in hold mode");
        hold    = 1'b0;
        holding = 0;
        return;
      end
      middle = (low + high) / 2;
      if (pass_out)
        low = middle;
      else
        high = middle;
      vth_uv = lowest + (low + high) / 2 * RESOLUTION;
    end

    @(negedge clk);
    hold = 1'b0;
    repeat (3) @(negedge clk);
    holding = 0;
    compare_bits("hold");
    foreach (strobe_amp[i])
      if (strobe_data[i] !== (code != 2'd0) || strobe_amp[i] !== (code == 2'd0 || code == 2'd1 ? 4'b0111 : top_amp))
        fail($sformatf("hold strobe %0d with DATA %b AMP %b for step %0d", i, strobe_data[i], strobe_amp[i], code));

    // a trip outside the search range rejects the die
    if (high == 1 << width || high == 1) begin
      $display("search of step %0d ends at the edge of its range, from %0d uV", code, lowest);
      return;
    end
    trip  = lowest + high * RESOLUTION;
    found = 1;
  endtask

  // --------------------------------------------------------------------------
  // Change of the held code
  // --------------------------------------------------------------------------

  // Pulses-off held for two decisions, then the third step for two; the
  // strobe monitor checks the wait after the change.
  task automatic hold_change();
    int decided = 0;
    bit third, seen_third = 0;

    clear();
    hold_step = 2'd0;
    @(negedge clk);
    hold    = 1'b1;
    holding = 1;
    repeat (WAIT + 2 + TIMEOUT) begin
      @(posedge clk);
      #2000;
      if (pass_valid === 1'b1) decided++;
      if (decided == 2 && hold_step == 2'd0) hold_step = 2'd2;
      if (decided == 4) break;
    end
    @(negedge clk);
    hold = 1'b0;
    repeat (3) @(negedge clk);
    holding = 0;

    compare_bits("hold change");
    if (strobe_amp.size() < 4) begin
      fail($sformatf("%0d strobes over a change of the held code", strobe_amp.size()));
      return;
    end
    foreach (strobe_amp[i]) begin
      third = strobe_data[i] === 1'b1 && strobe_amp[i] === top_amp;
      if (!third && (strobe_data[i] !== 1'b0 || strobe_amp[i] !== 4'b0111 || seen_third))
        fail($sformatf("strobe %0d of a change of the held code has DATA %b AMP %b",
                       i, strobe_data[i], strobe_amp[i]));
      seen_third |= third;
    end
    if (!seen_third)
      fail("no strobe of the third step after a change of the held code");
  endtask

  // --------------------------------------------------------------------------
  // One pass of the three steps
  // --------------------------------------------------------------------------

  task automatic run_pass(input int threshold, output logic [2:0] result);
    int waited = 0;

    result = 3'bxxx;
    clear();
    vth_uv = threshold;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    do begin
      @(posedge clk);
      #2000;
      waited++;
    end while (!(bits.size() > 0 && pass_valid === 1'b0) && waited < 3 * (WAIT + 1) + TIMEOUT);

    compare_bits("pass");
    if (bits.size() != 3 || strobe_data.size() != 3) begin
      fail($sformatf("a pass gave %0d strobes and %0d bits", strobe_data.size(), bits.size()));
      return;
    end
    if (bit_edges[2] - bit_edges[0] != 2)
      fail("the three pass bits are not on consecutive CLK periods");
    if (strobe_data[0] !== 1'b0 || strobe_amp[0] !== 4'b0111)
      fail($sformatf("pulses-off strobe with DATA %b AMP %b", strobe_data[0], strobe_amp[0]));
    if (strobe_data[1] !== 1'b1 || strobe_amp[1] !== 4'b0111)
      fail($sformatf("-6 dB strobe with DATA %b AMP %b", strobe_data[1], strobe_amp[1]));
    if (strobe_data[2] !== 1'b1 || strobe_amp[2] !== top_amp)
      fail($sformatf("third strobe with DATA %b AMP %b, AMP %b asked", strobe_data[2], strobe_amp[2], top_amp));
    result = {bits[2], bits[1], bits[0]};
  endtask

  // --------------------------------------------------------------------------
  // Test procedure on one die
  // --------------------------------------------------------------------------

  // A die passes when pulses-off reads 0 and -6 dB reads 1 at the pulses-off
  // trip plus 2.5 mV, and the third step reads 1 at the -6 dB trip plus 2.5 mV.
  task automatic test_die(input string name, input bit dead, input bit good, input bit may_miss);
    int         trip_off, trip_m6;
    bit         found_off, found_m6, passed;
    logic [2:0] low, high, code_pass;
    string      verdict;

    dead_group = dead;
    top_amp    = 4'b1111;
    enter_test();

    search(2'd0, OFF_LOWEST, OFF_BITS, trip_off, found_off);
    found_m6 = 0;
    if (found_off)
      search(2'd1, trip_off - M6_BELOW, M6_BITS, trip_m6, found_m6);

    if (found_off && found_m6) begin
      run_pass(trip_off + MARGIN, low);
      run_pass(trip_m6 + MARGIN, high);
      if ((^{low, high}) === 1'bx) return;
      passed = low[0] == 1'b0 && low[1] == 1'b1 && high[2] == 1'b1;
    end else begin
      passed = 0;
    end

    verdict = "fails";
    if (passed)
      verdict = "passes";
    if (found_off && found_m6)
      $display("die %s: trip off %0d uV, trip -6 dB %0d uV, bits %b and %b (third, -6 dB, off) at the low and the high threshold, %s",
               name, trip_off, trip_m6, low, high, verdict);
    else
      $display("die %s: a trip search ends at the edge of its range, %s", name, verdict);

    if (passed != good) begin
      if (may_miss && passed) begin
        misses++;
        $display("known miss: die %s passes the test", name);
      end else begin
        fail($sformatf("die %s %s the test", name, verdict));
      end
    end

    if (good)
      hold_change();

    // third step with AMP[3] low, the tester's dead-group code, must read 0
    if (good && passed) begin
      top_amp = 4'b0111;
      run_pass(trip_m6 + MARGIN, code_pass);
      top_amp = 4'b1111;
      $display("die %s: bits %b with AMP 0111 at the third step", name, code_pass);
      if (code_pass[2] !== 1'b0)
        fail($sformatf("die %s reads %b at the third step with AMP 0111", name, code_pass[2]));
    end
  endtask

  // --------------------------------------------------------------------------
  // Dies
  // --------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #(PERIOD / 4);
    if ($test$plusargs("outn_held")) begin
      test_die("outn_held", 1'b0, 1'b0, 1'b1);
    end else begin
      test_die("good", 1'b0, 1'b1, 1'b0);
      test_die("dead_group", 1'b1, 1'b0, 1'b0);
    end
    $display("bench_failures = %0d", failures);
    $display("known misses: %0d", misses);
    $finish;
  end

endmodule
