// ----------------------------------------------------------------------------
// bobsled_tx.sv    Real-number model of the transmitter
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module bobsled_tx_model (
  input  logic        clk,
  input  logic        data,
  input  logic [3:0]  amp,
  input  logic        test_en,
  input  logic        cmp_clk,
  input  integer      vth_uv,
  output logic        cmp_out,
  output integer      v_out_uv
);

  // --------------------------------------------------------------------------
  // Parameters, read from +params=FILE at time 0
  // --------------------------------------------------------------------------

  localparam int COUNT = 22;

  string names [COUNT] = '{
    "unit_current", "pulse_delay", "pulse_width", "pulse_rise", "pulse_fall",
    "p_share", "split_edge",
    "tank_f0", "tank_rp", "tank_qu", "held_f0", "held_rp", "held_qu",
    "load_ohm", "outn_held",
    "det_vdet0", "det_nut", "det_duty", "det_settle", "det_window",
    "cmp_offset", "cmp_noise"};

  real value [COUNT];
  bit  seen  [COUNT];
  bit  ready = 0;

  function automatic int index_of(string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real param(string name);
    return value[index_of(name)];
  endfunction

  task automatic fail(string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  task automatic read_params();
    string file, name, line;
    int    handle, got, i, number;
    real   number_value;

    if (!$value$plusargs("params=%s", file)) fail("no +params=FILE given");
    handle = $fopen(file, "r");
    if (handle == 0) fail($sformatf("%s cannot be opened", file));

    number = 0;
    while (!$feof(handle)) begin
      line = "";
      got = $fgets(line, handle);
      number++;
      if (got == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      got = $sscanf(line, "%s %f", name, number_value);
      if (got != 2) fail($sformatf("%s line %0d is not 'name value'", file, number));
      i = index_of(name);
      if (i < 0) fail($sformatf("%s line %0d: unknown parameter %s", file, number, name));
      if (seen[i]) fail($sformatf("%s line %0d: %s given twice", file, number, name));
      value[i] = number_value;
      seen[i] = 1;
    end
    $fclose(handle);

    for (i = 0; i < COUNT; i++)
      if (!seen[i]) fail($sformatf("%s: parameter %s is missing", file, names[i]));
  endtask

  initial begin
    read_params();
    ready = 1;
  end

endmodule
