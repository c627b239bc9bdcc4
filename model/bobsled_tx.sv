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

  localparam int COUNT = 23;

  string names [COUNT] = '{
    "unit_current", "unit_current_half", "pulse_delay", "pulse_width", "pulse_rise", "pulse_fall",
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

  // --------------------------------------------------------------------------
  // Derived constants
  // --------------------------------------------------------------------------

  localparam real PI   = 3.14159265358979;
  localparam real STEP = 1e-12;            // fixed step of the tank, 1 ps
  localparam real EDGE_SPAN = 0.4097;      // 20-80 % of a raised-cosine edge over its full span

  real i_unit, i_half, delay, width, rise_span, fall_tau, fall_start, split_span, split_at;
  real ring_span, window;
  real b0, a1, a2;                         // differential tank
  real held_b0, held_a1, held_a2;          // OUTP half with OUTN held

  // raised-cosine step from 0 to 1, centred on 0, over span
  function real ramp(real t, real span);
    if (t <= -span / 2) return 0.0;
    if (t >= span / 2) return 1.0;
    return 0.5 - 0.5 * $cos(PI * (t + span / 2) / span);
  endfunction

  // Pair current of one unit over its peak, t from the half-maximum rise.
  // The fall is an exponential of the measured 20-80 % fall time, timed so
  // that the half maximum lands at the pulse width. A pulse whose fall
  // starts before its rise ends takes the product of the two.
  function real shape(real t);
    if (t < fall_start) return ramp(t, rise_span);
    return ramp(t, rise_span) * $exp(-(t - fall_start) / fall_tau);
  endfunction

  // share of the current steered into OUTP
  function real steer(real t);
    return 1.0 - ramp(t - split_at, split_span);
  endfunction

  // Band-pass R (w0/Q) s / (s^2 + (w0/Q) s + w0^2), bilinear with the
  // frequency prewarped at w0, so the discrete resonance stays at f0.
  task automatic band_pass(input real f0, input real r, input real q,
                           output real gain, output real c1, output real c2);
    real w0, k, b, a0;
    w0   = 2.0 * PI * f0;
    k    = w0 / $tan(w0 * STEP / 2.0);
    b    = w0 / q;
    a0   = k * k + b * k + w0 * w0;
    gain = r * b * k / a0;
    c1   = 2.0 * (w0 * w0 - k * k) / a0;
    c2   = (k * k - b * k + w0 * w0) / a0;
  endtask

  // tank loss in parallel with the antenna
  task automatic loaded(input real rp, input real qu, output real r, output real q);
    r = rp * param("load_ohm") / (rp + param("load_ohm"));
    q = qu * r / rp;
  endtask

  // split point that leaves p_share of the pulse charge in OUTP
  localparam int  GRID      = 65536;       // split search points
  localparam real GRID_STEP = 0.1e-12;

  real    shape_at [GRID];
  real    charge_to [GRID];                // running sum of shape_at
  integer split_points;

  // The pulse is sampled once. Each bisection sums only across the split's
  // ramp, since steer is exactly 1 before it and 0 after it.
  function automatic real find_split();
    real low, high, middle, outp;
    integer first, last;
    for (int k = 0; k < split_points; k++) begin
      shape_at[k]  = shape(-rise_span + k * GRID_STEP);
      charge_to[k] = (k > 0 ? charge_to[k - 1] : 0.0) + shape_at[k];
    end
    low  = -rise_span;
    high = width + 10.0 * fall_tau;
    repeat (40) begin
      middle   = (low + high) / 2.0;
      split_at = middle;
      first = $rtoi($floor((middle - split_span / 2.0 + rise_span) / GRID_STEP));
      last  = $rtoi($ceil((middle + split_span / 2.0 + rise_span) / GRID_STEP));
      if (first < 0) first = 0;
      if (last > split_points - 1) last = split_points - 1;
      outp = first > 0 ? charge_to[first - 1] : 0.0;
      for (int k = first; k <= last; k++)
        outp += shape_at[k] * steer(-rise_span + k * GRID_STEP);
      if (outp / charge_to[split_points - 1] < param("p_share")) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  real r_tank, q_tank, r_held, q_held;
  bit  outn_held;

  initial begin
    read_params();

    i_unit     = param("unit_current");
    i_half     = param("unit_current_half");
    delay      = param("pulse_delay");
    width      = param("pulse_width");
    rise_span  = param("pulse_rise") / EDGE_SPAN;
    fall_tau   = param("pulse_fall") / $ln(4.0);
    split_span = param("split_edge") / EDGE_SPAN;
    window     = param("det_window");
    outn_held  = param("outn_held") != 0.0;
    if (i_unit <= 0 || i_half <= 0) fail("unit currents must be positive");
    if (width <= 0 || rise_span <= 0 || fall_tau <= 0 || split_span <= 0)
      fail("pulse width, edges and split edge must be positive");
    fall_start = width - fall_tau * $ln(2.0);
    if (param("p_share") <= 0 || param("p_share") >= 1) fail("p_share must lie between 0 and 1");
    split_points = $rtoi((width + 10.0 * fall_tau + rise_span) / GRID_STEP) + 1;
    if (split_points > GRID) fail("pulse too long for the split search");
    split_at = find_split();

    loaded(param("tank_rp"), param("tank_qu"), r_tank, q_tank);
    loaded(param("held_rp"), param("held_qu"), r_held, q_held);
    band_pass(param("tank_f0"), r_tank, q_tank, b0, a1, a2);
    band_pass(param("held_f0"), r_held, q_held, held_b0, held_a1, held_a2);

    // ring followed for ten envelope time constants (-87 dB)
    if (outn_held) ring_span = 10.0 * 2.0 * q_held / (2.0 * PI * param("held_f0"));
    else ring_span = 10.0 * 2.0 * q_tank / (2.0 * PI * param("tank_f0"));
    ready = 1;
  end

  // --------------------------------------------------------------------------
  // Tail groups and pulse start
  // --------------------------------------------------------------------------

  localparam int SPAN = 4096;              // longest pulse table, steps

  real    origin = -1.0;                   // half-maximum rise of the last pulse, s
  real    table_start = 0.0;
  real    table_p [SPAN];                  // currents drawn from OUTP and OUTN, A
  real    table_n [SPAN];
  integer table_length = 0;
  real    busy_until = 0.0;
  event   wake;

  function automatic integer units_on(logic [3:0] code);
    return (code[0] === 1'b1 ? 1 : 0) + (code[1] === 1'b1 ? 1 : 0)
         + (code[2] === 1'b1 ? 2 : 0) + (code[3] === 1'b1 ? 4 : 0);
  endfunction

  // The chain's -6 dB ring, 20 ns after a 0 dB pulse, lies only 3 to
  // 3.6 dB below it. A unit's current is therefore taken at eight units
  // and, from the -6 dB ring, at four, and is linear in between; fewer
  // than four units draw the four-unit current each.
  function automatic real unit_current(integer units);
    if (units <= 4) return i_half;
    return i_half + (i_unit - i_half) * (units - 4) / 4.0;
  endfunction

  // The pulse is tabulated once at its clock edge, on the steps that follow
  // it, so the stepping loop does no more than the tank's recursion.
  task fill_table(input real now, input integer units);
    real t, i, pair_peak;
    table_start  = now;
    table_length = $rtoi((delay + width + 10.0 * fall_tau) / STEP) + 2;
    if (table_length > SPAN) fail("pulse longer than its table");
    pair_peak = units * unit_current(units);
    for (int k = 0; k < table_length; k++) begin
      t = now + (k + 1) * STEP - origin;
      i = pair_peak * shape(t);
      table_p[k] = i * steer(t);
      table_n[k] = i - table_p[k];
    end
  endtask

  // detector window state
  real window_end = -1.0;
  bit  window_open = 0;
  real peak_p, peak_n;

  always @(posedge clk) begin
    real now, finish;
    now = $realtime * STEP;
    if (data === 1'b1) begin
      origin = now + delay;
      fill_table(now, units_on(amp));
    end
    if (test_en === 1'b1) begin
      window_end  = now + window;
      window_open = 1;
      peak_p = 0.0;
      peak_n = 0.0;
    end
    finish = (data === 1'b1) ? origin + width + 10.0 * fall_tau + ring_span : now;
    if (test_en === 1'b1 && window_end > finish) finish = window_end;
    if (finish > busy_until) busy_until = finish;
    -> wake;
  end

  // --------------------------------------------------------------------------
  // Source current, split and tank, one step a picosecond
  // --------------------------------------------------------------------------

  real i_p, i_n;                           // currents drawn from OUTP and OUTN, A
  real x1, x2, y1, y2, y0;                 // differential tank state
  real hx1, hx2, hy1, hy2, hy0;            // held OUTP half state
  real v_p, v_n, v_out;

  initial begin
    x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
    hx1 = 0.0; hx2 = 0.0; hy1 = 0.0; hy2 = 0.0;
    v_p = 0.0; v_n = 0.0; v_out = 0.0;
    v_out_uv = 0;
  end

  task step();
    real now, x, hx;
    integer k;
    now = $realtime * STEP;
    k   = $rtoi((now - table_start) / STEP + 0.5) - 1;
    if (k >= 0 && k < table_length) begin
      i_p = table_p[k];
      i_n = table_n[k];
    end else begin
      i_p = 0.0;
      i_n = 0.0;
    end

    if (!outn_held) begin
      x  = (i_n - i_p) / 2.0;
      y0 = b0 * (x - x2) - a1 * y1 - a2 * y2;
      x2 = x1; x1 = x; y2 = y1; y1 = y0;
      v_p   = y0 / 2.0;
      v_n   = -y0 / 2.0;
      v_out = y0;
    end else begin
      hx  = -i_p;
      hy0 = held_b0 * (hx - hx2) - held_a1 * hy1 - held_a2 * hy2;
      hx2 = hx1; hx1 = hx; hy2 = hy1; hy1 = hy0;
      v_p   = hy0;
      v_n   = 0.0;
      v_out = hy0;
    end
    v_out_uv = $rtoi(v_out * 1e6 + (v_out >= 0 ? 0.5 : -0.5));

    if (window_open) begin
      if (v_p > peak_p) peak_p = v_p;
      if (v_n > peak_n) peak_n = v_n;
      if (now >= window_end) begin
        window_open = 0;
        hold_update();
      end
    end
  endtask

  initial begin
    wait (ready);
    forever begin
      @(wake);
      while ($realtime * STEP < busy_until) begin
        #1;
        step();
      end

      // the ring left below -87 dB is dropped, so a quiet model reads 0
      x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
      hx1 = 0.0; hx2 = 0.0; hy1 = 0.0; hy2 = 0.0;
      v_p = 0.0; v_n = 0.0; v_out = 0.0;
      v_out_uv = 0;
    end
  end

  // --------------------------------------------------------------------------
  // Test path: detector hold node and comparator
  // --------------------------------------------------------------------------

  real vdet = 0.0;
  integer noise_seed = 1;

  // modified Bessel function of the first kind, order 0
  function automatic real bessel_i0(real x);
    real term, sum;
    term = 1.0;
    sum  = 1.0;
    for (int k = 1; k < 60; k++) begin
      term *= (x / 2.0) * (x / 2.0) / (k * k);
      sum  += term;
      if (term < 1e-12 * sum) break;
    end
    return sum;
  endfunction

  // Follower pair in subthreshold, averaged over the window: the held rise
  // is nUT ln(1 + d ((I0(Ap/nUT) + I0(An/nUT))/2 - 1)), fitted to block runs.
  function automatic real held_rise(real a_p, real a_n);
    real nut, mean;
    nut  = param("det_nut");
    mean = (bessel_i0(a_p / nut) + bessel_i0(a_n / nut)) / 2.0;
    return nut * $ln(1.0 + param("det_duty") * (mean - 1.0));
  endfunction

  task automatic hold_update();
    real target;
    target = param("det_vdet0") + held_rise(peak_p, peak_n);
    vdet  += param("det_settle") * (target - vdet);
  endtask

  // the hold capacitor is held at VSS out of test mode
  always @(negedge test_en) vdet = 0.0;

  initial cmp_out = 1'b0;

  always @(posedge cmp_clk) begin
    real noise;
    if (test_en === 1'b1) begin
      noise   = param("cmp_noise") * $dist_normal(noise_seed, 0, 1000000) / 1e6;
      cmp_out = (vdet - vth_uv * 1e-6 + noise > param("cmp_offset"));
    end else
      cmp_out = 1'b0;
  end

endmodule
