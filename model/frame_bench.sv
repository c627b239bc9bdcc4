// ----------------------------------------------------------------------------
// frame_bench.sv    Long random frame through the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module frame_bench;

  localparam int  LIMIT  = 65536;
  localparam real PERIOD = 2e6;            // 500 kHz, in ps

  logic       clk = 0, data = 0, test_en = 0, cmp_clk = 0;
  logic [3:0] amp = 4'b1111;
  integer     vth_uv = 0;
  logic       cmp_out;
  integer     v_out_uv;

  logic   bits [LIMIT];
  integer count, samples, handle, pulses;
  string  bit_file, out_file;

  bobsled_tx_model dut (.*);

  // Each pulse window is written as 32-bit nanovolt words, sampled half a
  // step after the model's own step so that the two never race.
  initial begin
    if (!$value$plusargs("bits=%s", bit_file) || !$value$plusargs("count=%d", count)
        || !$value$plusargs("samples=%d", samples) || !$value$plusargs("out=%s", out_file)) begin
      $display("error: +bits, +count, +samples and +out are all needed");
      $fatal(1);
    end
    if (count < 1 || count > LIMIT) begin
      $display("error: +count must lie between 1 and %0d", LIMIT);
      $fatal(1);
    end
    $readmemb(bit_file, bits, 0, count - 1);
    handle = $fopen(out_file, "wb");
    if (handle == 0) begin
      $display("error: %s cannot be opened", out_file);
      $fatal(1);
    end

    pulses = 0;
    for (int slot = 0; slot < count; slot++) begin
      if (bits[slot] !== 1'b0 && bits[slot] !== 1'b1) begin
        $display("error: bit %0d of %s is not 0 or 1", slot, bit_file);
        $fatal(1);
      end
      data = bits[slot];
      #(PERIOD / 2) clk = 1;
      if (data) begin
        pulses++;
        #0.5;
        for (int k = 0; k < samples; k++) begin
          $fwrite(handle, "%u", $rtoi(dut.v_out * 1e9));
          #1;
        end
        #(PERIOD / 4 - samples - 0.5);
      end else
        #(PERIOD / 4);
      clk = 0;
      #(PERIOD / 4);
    end
    $fclose(handle);
    $display("pulses = %0d", pulses);
    $display("slots = %0d", count);
    $finish;
  end

endmodule
