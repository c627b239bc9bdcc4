// ----------------------------------------------------------------------------
// tb_reset.sv    Reset test of the sequencer's outputs
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_reset;

  localparam time PERIOD = 20000;

  logic       clk = 1'b0, rst_n = 1'bx, start = 1'bx, hold = 1'bx, cmp_out = 1'bx;
  logic [1:0] hold_step = 2'bxx;
  logic [3:0] top_amp = 4'bxxxx;
  logic       data, cmp_clk, pass_out, pass_valid;
  logic [3:0] amp;

  test_sequencer sequencer (
    .clk, .rst_n, .start, .hold, .hold_step, .top_amp, .cmp_out,
    .data, .amp, .cmp_clk, .pass_out, .pass_valid);

  int unknowns = 0;
  int checks   = 0;

  // Each output bit that is X or Z counts once at each check.
  task automatic check(string when);
    logic [7:0] outputs;
    outputs = {data, amp, cmp_clk, pass_out, pass_valid};
    checks++;
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        $display("unknown: output bit %0d is %b %s", i, outputs[i], when);
      end
  endtask

  initial begin
    // reset with the clock stopped and every input unknown
    #(PERIOD);
    rst_n = 1'b0;
    #(PERIOD);
    check("in reset, clock stopped");

    // clock running under reset
    fork
      forever begin
        #(PERIOD / 2) clk = ~clk;
      end
    join_none
    repeat (4) begin
      @(negedge clk);
      #1000 check("in reset, after a CLK fall");
      @(posedge clk);
      #1000 check("in reset, after a CLK rise");
    end

    // release with start and hold low, the comparator still unknown
    start = 1'b0;
    hold  = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #1000 check("after reset, after a CLK rise");
      @(negedge clk);
      #1000 check("after reset, after a CLK fall");
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
