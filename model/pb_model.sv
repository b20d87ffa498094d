module pb_model #(parameter string PARAMETER_FILE = "model/typical.params") (
    input  logic clk,           // CLKG, the gated pump clock
    input  logic enable,        // ENG
    input  logic range_select,  // RSEL: 0 for 3.3 V, 1 for 3.8 V
    input  real  load_a,        // load current at VOUT
    output real  vpump_v,
    output real  vpf_v,
    output real  vout_v
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 1.0;

  // parameters of the corner, from the file that make fit writes
  real vin_v, clock_hz, vo_v, rs_ohm;
  real reservoir_f, filter_ohm, filter_f, output_f;
  real divider_ohm, ratio_low, ratio_high, reference_v;
  real crossover_hz, crossover_ratio, pass_conductance_s, slew_v_per_s;
  real quiescent_a, bleed_a, bleed_off_a, dropout_ohm, feedthrough_f;
  real pass_rise_a_per_s, pass_fall_a_per_s;

  // state
  real vpump, vpf, vout, drive;
  real pass_a, bleed_now_a;
  real last_ns, edge_ns, vpump_area;

  localparam int COUNT = 23;
  string names[COUNT] = '{"vin_v", "clock_hz", "vo_v", "rs_ohm", "reservoir_f", "filter_ohm",
                          "filter_f", "output_f", "divider_ohm", "ratio_low", "ratio_high",
                          "reference_v", "crossover_hz", "crossover_ratio", "pass_conductance_s",
                          "slew_v_per_s", "quiescent_a", "bleed_a", "bleed_off_a", "dropout_ohm",
                          "feedthrough_f", "pass_rise_a_per_s", "pass_fall_a_per_s"};
  bit found[COUNT];
  bit ready;

  function automatic void assign_parameter(input int index, input real value);
    case (index)
      0: vin_v = value;
      1: clock_hz = value;
      2: vo_v = value;
      3: rs_ohm = value;
      4: reservoir_f = value;
      5: filter_ohm = value;
      6: filter_f = value;
      7: output_f = value;
      8: divider_ohm = value;
      9: ratio_low = value;
      10: ratio_high = value;
      11: reference_v = value;
      12: crossover_hz = value;
      13: crossover_ratio = value;
      14: pass_conductance_s = value;
      15: slew_v_per_s = value;
      16: quiescent_a = value;
      17: bleed_a = value;
      18: bleed_off_a = value;
      19: dropout_ohm = value;
      20: feedthrough_f = value;
      21: pass_rise_a_per_s = value;
      22: pass_fall_a_per_s = value;
    endcase
  endfunction

  task automatic read_parameters;
    int file, index, fields;
    string line, name;
    real value;
    file = $fopen(PARAMETER_FILE, "r");
    if (file == 0) $fatal(1, "pb_model: cannot open %s", PARAMETER_FILE);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "pb_model: %s: cannot read the line %s", PARAMETER_FILE, line);
      index = -1;
      for (int i = 0; i < COUNT; i++) if (names[i] == name) index = i;
      // the file also records the fit and the corner, which the model does not use
      if (index < 0) continue;
      assign_parameter(index, value);
      found[index] = 1;
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!found[i]) $fatal(1, "pb_model: %s has no %s", PARAMETER_FILE, names[i]);
    if (rs_ohm <= 0 || reservoir_f <= 0 || filter_ohm <= 0 || filter_f <= 0 || output_f <= 0
        || divider_ohm <= 0 || crossover_hz <= 0 || pass_conductance_s <= 0 || slew_v_per_s <= 0
        || dropout_ohm <= 0 || bleed_off_a <= 0 || clock_hz <= 0
        || pass_rise_a_per_s <= 0 || pass_fall_a_per_s <= 0)
      $fatal(1, "pb_model: %s holds a value that must be positive and is not", PARAMETER_FILE);
  endtask

  function automatic real positive(input real value);
    return value > 0.0 ? value : 0.0;
  endfunction

  function automatic real limit(input real value, input real bound);
    return value > bound ? bound : (value < -bound ? -bound : value);
  endfunction

  function automatic real between(input real value, input real low, input real high);
    return value > high ? high : (value < low ? low : value);
  endfunction

  // one explicit step of the filter, the loop and the output
  task automatic integrate(input real seconds);
    real ratio, integrator, gm, filter_a, idle_a, load_now_a, vpf_before, headroom_a, quiescent_now_a;
    real demand_a;
    ratio = (range_select === 1'b1) ? ratio_high : ratio_low;
    // the crossover scales with the divider ratio, beta gm1 / (2 pi Cc), and the pole that gm
    // places at VOUT lowers the loop gain at the crossover by the root below
    gm = pass_conductance_s;
    integrator = 2.0 * PI * crossover_hz
                 * $sqrt(1.0 + (2.0 * PI * crossover_hz * output_f / gm) ** 2) / crossover_ratio;

    filter_a = (vpump - vpf) / filter_ohm;
    // with the clock stopped VPUMP falls towards VIN through the stage switches
    idle_a = positive(vin_v - vpump) / rs_ohm;
    // the load fades out near 0 V as in the benches, so VOUT never goes negative
    load_now_a = load_a * $tanh(positive(vout) / 0.1);

    if (enable === 1'b1) begin
      drive = drive + seconds * limit(integrator * (reference_v - ratio * vout), slew_v_per_s);
      if (drive < vout) drive = vout;
      headroom_a = positive(vpf - vout) / dropout_ohm;
      demand_a = gm * (drive - vout);
      // in dropout the drive is held where the pass device saturates, so the loop does not wind up
      if (demand_a > headroom_a) begin
        demand_a = headroom_a;
        drive = vout + headroom_a / gm;
      end
      // the second stage moves the pass gate with a bounded current, so the pass current slews,
      // and at its own rate in each direction
      pass_a = pass_a + between(demand_a - pass_a, -pass_fall_a_per_s * seconds, pass_rise_a_per_s * seconds);
      bleed_now_a = bleed_a * positive(1.0 - pass_a / bleed_off_a);
      quiescent_now_a = quiescent_a;
    end else begin
      drive = vout;
      pass_a = 0.0;
      bleed_now_a = 0.0;
      quiescent_now_a = 0.0;
    end

    vpf_before = vpf;
    vpump = vpump + seconds * (idle_a - filter_a) / reservoir_f;
    vpf = vpf + seconds * (filter_a - pass_a - quiescent_now_a) / filter_f;
    vout = vout + (seconds * (pass_a - load_now_a - vout / divider_ohm - bleed_now_a)
                   + feedthrough_f * (vpf - vpf_before)) / (output_f + feedthrough_f);
    if (vout < 0.0) vout = 0.0;
  endtask

  task automatic advance;
    real elapsed, step, previous;
    if (!ready) return;
    elapsed = ($realtime - last_ns) * 1e-9;
    while (elapsed > 0.0) begin
      step = elapsed < STEP_NS * 1e-9 ? elapsed : STEP_NS * 1e-9;
      previous = vpump;
      integrate(step);
      vpump_area = vpump_area + 0.5 * (previous + vpump) * step;
      elapsed = elapsed - step;
    end
    last_ns = $realtime;
    vpump_v = vpump;
    vpf_v = vpf;
    vout_v = vout;
  endtask

  // one charge packet a clock edge: the half period's mean current of Vo behind Rs
  task automatic deliver;
    real half, charge, longest;
    half = ($realtime - edge_ns) * 1e-9;
    longest = 1.0 / (2.0 * clock_hz);
    if (half > 0.0) begin
      charge = positive(vo_v - vpump_area / half) / rs_ohm * (half < longest ? half : longest);
      vpump = vpump + charge / reservoir_f;
      vpump_v = vpump;
    end
    edge_ns = $realtime;
    vpump_area = 0.0;
  endtask

  initial begin
    read_parameters();
    vpump = vin_v;
    vpf = vin_v;
    vout = 0.0;
    drive = 0.0;
    pass_a = 0.0;
    bleed_now_a = 0.0;
    last_ns = 0.0;
    edge_ns = 0.0;
    vpump_area = 0.0;
    ready = 1;
    vpump_v = vpump;
    vpf_v = vpf;
    vout_v = vout;
    forever begin
      #(STEP_NS);
      advance();
    end
  end

  always @(posedge enable) begin
    advance();
    edge_ns = $realtime;
    vpump_area = 0.0;
  end

  always @(clk) begin
    advance();
    if (ready && enable === 1'b1 && !$isunknown(clk)) deliver();
  end
endmodule
