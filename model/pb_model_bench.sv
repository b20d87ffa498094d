// Icarus passes no string parameter down from a parameter of the level above, so the file name
// reaches the model as a macro (iverilog -DPARAMETER_FILE=\"build/model/tt.params\")
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "model/typical.params"
`endif

module pb_model_bench;
  timeunit 1ns;
  timeprecision 1ps;

  logic raw_clock = 0;
  logic gate = 0;
  logic enable = 0;
  logic range_select = 0;
  real load_a = 0.0;
  real vpump_v, vpf_v, vout_v;
  wire clk = raw_clock & gate;

  pb_model #(.PARAMETER_FILE(`PARAMETER_FILE)) dut (
      .clk(clk), .enable(enable), .range_select(range_select), .load_a(load_a),
      .vpump_v(vpump_v), .vpf_v(vpf_v), .vout_v(vout_v));

  // 10 MHz bench clock, gated on its falling edge as the control logic does
  always #50 raw_clock = ~raw_clock;
  always @(negedge raw_clock) gate <= enable;

  string schedule, samples;
  real sample_ns, stop_s;
  real sums[3];
  int output_file, count;

  // schedule lines: time_s load_a range enable, each held until the next
  task automatic play(input string path);
    int file, fields, next_range, next_enable;
    real at_s, next_load;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pb_model_bench: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      fields = $sscanf(line, "%f %f %d %d", at_s, next_load, next_range, next_enable);
      if (fields != 4) $fatal(1, "pb_model_bench: %s: cannot read the line %s", path, line);
      if (at_s * 1e9 < $realtime) $fatal(1, "pb_model_bench: %s: times must not fall", path);
      #(at_s * 1e9 - $realtime);
      load_a = next_load;
      range_select = next_range[0];
      enable = next_enable[0];
    end
    $fclose(file);
  endtask

  initial begin
    if (!$value$plusargs("schedule=%s", schedule)) $fatal(1, "pb_model_bench: no +schedule=FILE");
    if (!$value$plusargs("samples=%s", samples)) $fatal(1, "pb_model_bench: no +samples=FILE");
    if (!$value$plusargs("sample_ns=%f", sample_ns) || sample_ns <= 0)
      $fatal(1, "pb_model_bench: no +sample_ns=STEP above zero");
    if (!$value$plusargs("stop_s=%f", stop_s) || stop_s <= 0)
      $fatal(1, "pb_model_bench: no +stop_s=TIME above zero");
    output_file = $fopen(samples, "w");
    if (output_file == 0) $fatal(1, "pb_model_bench: cannot write %s", samples);
    $fdisplay(output_file, "time_s,load_a,range,enable,vpump_v,vpf_v,vout_v");
    fork
      play(schedule);
    join_none
    // each row is the mean of 1 ns samples over its interval; the samples lie midway between the
    // model's steps, never on a clock edge, and bring the model up to date first
    count = int'(sample_ns);
    if (count < 1 || count != sample_ns) $fatal(1, "pb_model_bench: +sample_ns must be a whole number");
    #0.5;
    while ($realtime < stop_s * 1e9) begin
      sums = '{0.0, 0.0, 0.0};
      for (int i = 0; i < count; i++) begin
        dut.advance();
        sums[0] += vpump_v;
        sums[1] += vpf_v;
        sums[2] += vout_v;
        #1;
      end
      $fdisplay(output_file, "%.9e,%.6e,%0d,%0d,%.9f,%.9f,%.9f", ($realtime - 0.5 - count / 2.0) * 1e-9,
                load_a, range_select, enable, sums[0] / count, sums[1] / count, sums[2] / count);
    end
    $fclose(output_file);
    $finish;
  end
endmodule
