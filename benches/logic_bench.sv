`timescale 1ns / 1ps

// One trim of the logic around the model, with its own clock and reset. The model's ramp path is
// given here in full, so that the ideal code follows from these numbers alone: the replica
// capacitance puts the target halfway between the ramps of codes ideal and ideal + 1.
module logic_case #(
    parameter int    ideal = 23,
    parameter string scenario = "plain"
);

  localparam real period = 1.0 / 1.511e3;
  localparam real half_period_ns = period / 2 * 1e9;
  localparam real release_time = 1e-3;
  localparam real freeze_limit = 16.0;
  localparam int  frozen_cycles_checked = 4;

  // ramp path of the model at its tt values
  localparam real temperature = 27.0;
  localparam real replica_ratio = 0.0625;
  localparam real dac_fixed = 20.56e-9;
  localparam real dac_unit = 0.514e-9;
  localparam real target_slope_factor = 1.3;
  localparam real target_ratio = 64.0;
  localparam real target = target_slope_factor * 8.617333e-5 * (temperature + 273.15) * $ln(target_ratio);
  localparam real replica_capacitance = replica_ratio * (dac_fixed + (ideal + 0.5) * dac_unit) * period / target;

  // The ramp is exact at any step, so a coarse step only delays cmp by up to 5 us of the 331 us
  // hold; the core, which the trim does not use, stays stable at it.
  localparam real time_step = 5e-6;

  real vdd = 1.2;
  real ibias = 1e-6;
  real iptat = 1e-6;
  real in = 0.0;
  real bp, lp;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic running = 1'b1;
  logic [5:0] code;
  logic half, integrate, ramp_reset, trim_en, precharge, done, cmp;
  wire [11:0] outputs = {code, half, integrate, ramp_reset, trim_en, precharge, done};

  gatlog #(
      .temperature(temperature),
      .replica_ratio(replica_ratio),
      .replica_capacitance(replica_capacitance),
      .dac_fixed_current(dac_fixed),
      .dac_bit0_current(dac_unit),
      .dac_bit1_current(2 * dac_unit),
      .dac_bit2_current(4 * dac_unit),
      .dac_bit3_current(8 * dac_unit),
      .dac_bit4_current(16 * dac_unit),
      .dac_bit5_current(32 * dac_unit),
      .dac_half_current(dac_unit / 2),
      .ramp_offset(0.0),
      .target_slope_factor(target_slope_factor),
      .target_ratio(target_ratio),
      .comparator_offset(0.0),
      .time_step(time_step)
  ) model (
      .vdd, .ibias, .iptat, .in, .bp, .lp, .code, .half, .integrate, .ramp_reset, .trim_en, .precharge, .cmp
  );

  gatlog_trim trim (.clk, .rst_n, .cmp, .code, .half, .integrate, .ramp_reset, .trim_en, .precharge, .done);

  // clock that can be held at its level
  int skipped = 0;

  always begin
    #(half_period_ns);
    if (running) clk = !clk;
    else skipped++;
  end

  int      failures = 0;
  bit      finished = 0;
  realtime release_ns = 0;
  int      skipped_at_release = 0;
  realtime done_ns = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL ideal %0d, %s, at %0.3f ms: %s", ideal, scenario, $realtime / 1e6, message);
  endtask

  // outputs in reset, at every change and every clock edge
  task automatic check_reset(input string when);
    if (outputs !== 12'b100000_001110)
      fail($sformatf("%s: code %b half %b integrate %b ramp_reset %b trim_en %b precharge %b done %b", when,
                     code, half, integrate, ramp_reset, trim_en, precharge, done));
  endtask

  // a check waits one step for the outputs to settle, and counts only if rst_n was low before it
  always @(outputs or negedge rst_n)
    if (!rst_n) #0.001 if (!rst_n) check_reset("in reset");

  always @(clk)
    if (!rst_n) #0.001 if (!rst_n) check_reset("in reset at a clock edge");

  // half only once the code is frozen
  always @(half or done) #0.001 if (half !== done) fail($sformatf("half %b with done %b", half, done));

  always @(posedge rst_n) begin
    release_ns = $realtime;
    skipped_at_release = skipped;
  end

  // freeze, counted in clock periods delivered since the last release
  function automatic real freeze_cycles();
    return ((done_ns - release_ns) / 1e9 - (skipped - skipped_at_release) * period / 2) / period;
  endfunction

  task automatic wait_integrate(input int pulses, input bit end_of_pulse);
    repeat (pulses) @(posedge integrate);
    if (end_of_pulse) @(negedge integrate);
  endtask

  task automatic hold_clock(input int half_periods);
    running = 1'b0;
    #(half_periods * half_period_ns);
    running = 1'b1;
  endtask

  task automatic expect_frozen();
    real cycles;

    if (done !== 1'b0) fail("done high before the trim");
    fork
      wait (done === 1'b1);
      #((freeze_limit + 2) * period * 1e9);
    join_any
    disable fork;
    if (done !== 1'b1) begin
      fail("no freeze");
      return;
    end
    done_ns = $realtime;
    cycles = freeze_cycles();
    if (cycles > freeze_limit) fail($sformatf("frozen %0.3f cycles after release", cycles));
    $display("ideal %2d, %s: code %2d, frozen %0.4f cycles after release", ideal, scenario, code, cycles);

    repeat (frozen_cycles_checked) begin
      @(posedge clk);
      #(half_period_ns / 2);
      if (code !== 6'(ideal)) fail($sformatf("frozen code %0d", code));
      if ({half, integrate, trim_en, precharge, done} !== 5'b10001)
        fail($sformatf("after the freeze: half %b integrate %b trim_en %b precharge %b done %b", half,
                       integrate, trim_en, precharge, done));
    end
  endtask

  initial begin
    #(release_time * 1e9) rst_n = 1'b1;

    case (scenario)
      "plain": ;

      // the ramp is held while the clock stays high after b3's integration
      "clock_stop_hold": begin
        wait_integrate(3, 1);
        #(half_period_ns / 2);
        hold_clock(10);
      end

      // Crep stays at vlo while the clock stays low in b1's ramp reset
      "clock_stop_ramp_reset": begin
        wait_integrate(5, 1);
        @(negedge clk);
        #(half_period_ns / 2);
        hold_clock(10);
      end

      // a clock lost during b4's integration spoils that bit, so reset restarts the trim
      "clock_stop_integrate": begin
        wait_integrate(2, 0);
        #(half_period_ns / 2);
        running = 1'b0;
        #(3 * period * 1e9);
        rst_n = 1'b0;
        #(period * 1e9);
        running = 1'b1;
        #(2.3 * period * 1e9);
        rst_n = 1'b1;
      end

      "reset_integrate": begin
        wait_integrate(4, 0);
        #100e3;
        rst_n = 1'b0;
        #(1.3 * period * 1e9);
        rst_n = 1'b1;
      end

      "reset_pulse_hold": begin
        wait_integrate(6, 1);
        #50e3;
        rst_n = 1'b0;
        #2e3;
        rst_n = 1'b1;
      end

      "reset_after_freeze": begin
        wait (done === 1'b1);
        #(period * 1e9);
        rst_n = 1'b0;
        #(1.3 * period * 1e9);
        rst_n = 1'b1;
      end

      default: fail("unknown scenario");
    endcase

    expect_frozen();
    finished = 1;
  end

endmodule

module logic_bench;

  localparam real run_time = 30e-3;

  int failures = 0;
  int cases = 0;

  // each case is tallied just before the end
  task automatic count(input int case_failures, input bit case_finished, input string name);
    cases++;
    failures += case_failures;
    if (!case_finished) begin
      failures++;
      $display("FAIL %s did not finish within %g s", name, run_time);
    end
  endtask

  // every ideal code
  for (genvar ideal = 0; ideal < 64; ideal++) begin : sweep
    logic_case #(.ideal(ideal)) run ();
    initial #(run_time * 1e9 - 1) count(run.failures, run.finished, $sformatf("ideal %0d", ideal));
  end

  // clock stops and resets in the middle of a trim
  logic_case #(.ideal(23), .scenario("clock_stop_hold")) clock_stop_hold ();
  logic_case #(.ideal(42), .scenario("clock_stop_ramp_reset")) clock_stop_ramp_reset ();
  logic_case #(.ideal(63), .scenario("clock_stop_integrate")) clock_stop_integrate ();
  logic_case #(.ideal(0), .scenario("reset_integrate")) reset_integrate ();
  logic_case #(.ideal(31), .scenario("reset_pulse_hold")) reset_pulse_hold ();
  logic_case #(.ideal(32), .scenario("reset_after_freeze")) reset_after_freeze ();

  initial begin
    #(run_time * 1e9 - 1);
    count(clock_stop_hold.failures, clock_stop_hold.finished, "clock_stop_hold");
    count(clock_stop_ramp_reset.failures, clock_stop_ramp_reset.finished, "clock_stop_ramp_reset");
    count(clock_stop_integrate.failures, clock_stop_integrate.finished, "clock_stop_integrate");
    count(reset_integrate.failures, reset_integrate.finished, "reset_integrate");
    count(reset_pulse_hold.failures, reset_pulse_hold.finished, "reset_pulse_hold");
    count(reset_after_freeze.failures, reset_after_freeze.finished, "reset_after_freeze");
  end

  initial begin
    #(run_time * 1e9);
    $display("%0d cases run", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
