`timescale 1ns / 1ps

// The model's parameters come from model_parameters.svh on the include path, a list of overrides
// that the model bench writes; an empty file leaves the tt defaults.
module model_bench;

  localparam real period = 1.0 / 1.511e3;
  localparam real release_time = 1e-3;
  localparam real trim_timeout = 20e-3;
  localparam real settle_time = 5e-3;
  localparam real input_step = 0.1e-6;
  localparam int samples_per_line = 20;

  // impulse: a raised-cosine pulse, small against the class-A bias
  localparam real pulse_width = 20e-6;
  localparam real pulse_peak = 0.1e-6;

  real vdd = 1.2;
  real ibias = 1e-6;
  real iptat = 1e-6;
  real in = 0.0;
  real bp, lp;
  real record_time = 50e-3;
  real amplitude = 0.0;
  real frequency = 200.0;
  real temperature_after = 0.0;
  string record_file = "model_record.txt";
  int fixed_code = -1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] code, trim_code;
  logic half, trim_half, integrate, ramp_reset, trim_en, precharge, done, cmp;

  gatlog #(
`include "model_parameters.svh"
  ) model (
      .vdd, .ibias, .iptat, .in, .bp, .lp, .code, .half, .integrate, .ramp_reset, .trim_en, .precharge, .cmp
  );

  gatlog_trim trim (
      .clk, .rst_n, .cmp, .code(trim_code), .half(trim_half), .integrate, .ramp_reset, .trim_en, .precharge, .done
  );

  // with +code the model runs at that code and half high, whatever the logic finds
  assign code = fixed_code < 0 ? trim_code : 6'(fixed_code);
  assign half = fixed_code < 0 ? trim_half : 1'b1;

  always #(period / 2 * 1e9) clk = !clk;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  function automatic real stimulus(input real time_in_record);
    if (amplitude != 0.0) return amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_in_record);
    if (time_in_record >= pulse_width) return 0.0;
    return pulse_peak / 2 * (1.0 - $cos(2.0 * 3.14159265358979 * time_in_record / pulse_width));
  endfunction

  initial begin
    int file;
    real moved;

    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("ibias=%f", ibias));
    void'($value$plusargs("iptat=%f", iptat));
    void'($value$plusargs("code=%d", fixed_code));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("record_time=%f", record_time));
    void'($value$plusargs("record=%s", record_file));

    // trim
    #(release_time * 1e9) rst_n = 1'b1;
    fork
      wait (done);
      #(trim_timeout * 1e9);
    join_any
    if (!done) begin
      $display("error: the trim did not finish within %g s of reset release", trim_timeout);
      $finish(1);
    end
    #1;
    $display("code = %0d", code);
    $display("half = %0d", half);
    $display("freeze_cycles = %.4f", (now() - release_time) / period);

    // an optional move of the die temperature after the freeze; iptat follows it
    if ($value$plusargs("temperature=%f", temperature_after)) begin
      moved = (temperature_after + 273.15) / (model.die_temperature + 273.15);
      iptat = iptat * moved;
      model.die_temperature = temperature_after;
      $display("iptat_after = %g", iptat);
    end
    #(settle_time * 1e9);

    // record the response to the stimulus
    file = $fopen(record_file, "w");
    if (file == 0) begin
      $display("error: cannot write %s", record_file);
      $finish(1);
    end
    $fdisplay(file, "time in bp lp");
    for (int step = 0; step * input_step < record_time; step++) begin
      in = stimulus(step * input_step);
      if (step % samples_per_line == 0) $fdisplay(file, "%.9e %.9e %.9e %.9e", step * input_step, in, bp, lp);
      #(input_step * 1e9);
    end
    $fclose(file);
    $display("record = %s", record_file);
    $finish;
  end

endmodule
