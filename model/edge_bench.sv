// ----------------------------------------------------------------------------
// edge_bench.sv    One 0 dB and one -6 dB pulse through the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module edge_bench;

  logic       clk = 0, data = 1, test_en = 0, cmp_clk = 0;
  logic [3:0] amp = 4'b1111;
  integer     vth_uv = 0;
  logic       cmp_out;
  integer     v_out_uv;

  integer highest = 0, lowest = 0;

  bobsled_tx_model dut (.*);

  always @(v_out_uv) begin
    if (v_out_uv > highest) highest = v_out_uv;
    if (v_out_uv < lowest) lowest = v_out_uv;
  end

  // a 0 dB edge, then a -6 dB edge 20 ns later, each ring followed for
  // 6 ns as in the transistor run
  initial begin
    #1000 clk = 1;
    #6000;
    $display("peak_uv = %0d", highest > -lowest ? highest : -lowest);
    $display("vpp_uv = %0d", highest - lowest);

    #4000 clk = 0;
    #2000 amp = 4'b0111;
    highest = 0;
    lowest  = 0;
    #8000 clk = 1;
    #6000;
    $display("peak_m6_uv = %0d", highest > -lowest ? highest : -lowest);
    $finish;
  end

endmodule
