`timescale 1ns / 1ps

module tb_gatlog_trim;

  localparam realtime Period = 661800.0;
  localparam int FreezeEdges = 14;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       half;
  logic       integrate;
  logic       ramp_reset;
  logic       trim_en;
  logic       precharge;
  logic       done;
  wire [11:0] outputs = {code, half, integrate, ramp_reset, trim_en, precharge, done};

  gatlog_trim dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmp       (cmp),
      .code      (code),
      .half      (half),
      .integrate (integrate),
      .ramp_reset(ramp_reset),
      .trim_en   (trim_en),
      .precharge (precharge),
      .done      (done)
  );

  always #(Period / 2) clk = !clk;

  int      passed = 0;
  int      failed = 0;
  int      errors = 0;
  int      target = 0;
  int      rising_edges = 0;
  realtime integrate_start = 0;
  realtime last_fall = 0;
  realtime release_time = 0;
  realtime ready_time = 0;
  realtime done_time = 0;
  real     ramp = 0.0;

  task automatic fail(input string message);
    errors++;
    $display("  error at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // replica and comparator model
  // the ramp grows with the code and the integrate time, so a wrong integrate width
  // or a ramp reset before the sample moves the result
  always @(posedge integrate) integrate_start = $realtime;

  always @(negedge integrate)
    if (!ramp_reset) ramp = code * ($realtime - integrate_start) / Period;

  always @(posedge ramp_reset) ramp = 0.0;

  always @(ramp or ramp_reset) cmp <= #10 !ramp_reset && ramp > target + 0.5;

  // sequence checks
  always @(negedge integrate)
    if (rst_n && $realtime - integrate_start != Period)
      fail($sformatf("integrate lasted %0.1f ns", $realtime - integrate_start));

  always @(code)
    if (integrate && rst_n) fail("code moved while integrating");

  always @(posedge integrate or posedge ramp_reset)
    #1 if (integrate && ramp_reset) fail("integrate and ramp_reset both high");

  always @(negedge trim_en)
    if (!done) fail("trim_en fell before done");

  always @(half or done)
    #1 if (half !== done) fail("half differs from done");

  // outputs settle within time zero, so the first check there waits one step
  always @(outputs)
    if ($realtime > 0 && $isunknown(outputs))
      fail("unknown output");

  always @(posedge clk) begin
    rising_edges++;
    if ($isunknown(outputs))
      fail("unknown output at a rising edge");
  end

  always @(negedge clk) last_fall = $realtime;
  always @(negedge precharge) ready_time = $realtime;
  always @(posedge done) done_time = $realtime;

  task automatic expect_reset_state(input string when);
    if (outputs !== 12'b100000_001110)
      fail($sformatf("%s: outputs %b %b%b%b%b%b%b", when, code, half, integrate, ramp_reset,
                     trim_en, precharge, done));
  endtask

  task automatic expect_frozen();
    if (outputs !== {target[5:0], 6'b101001})
      fail($sformatf("after done: outputs %b %b%b%b%b%b%b, target %0d", code, half, integrate,
                     ramp_reset, trim_en, precharge, done, target));
  endtask

  // one trim from reset, released at the given delay after a rising edge
  task automatic trim(input int new_target, input realtime offset, input bit abort);
    real cycles;
    int  edges;

    errors = 0;
    target = new_target;
    rst_n = 1'b0;
    #1;
    expect_reset_state("in reset");
    repeat (2) @(posedge clk);
    #1;
    expect_reset_state("in reset, clock running");

    #(offset - 1);
    rst_n = 1'b1;
    release_time = $realtime;
    rising_edges = 0;
    done_time = 0;

    if (abort) begin
      repeat (7) @(posedge clk);
      #(Period / 4);
      rst_n = 1'b0;
      #1;
      expect_reset_state("reset again mid-trim");
      repeat (2) @(posedge clk);
      #(offset);
      rst_n = 1'b1;
      release_time = $realtime;
      rising_edges = 0;
    end

    fork
      @(posedge done);
      #(16 * Period);
    join_any
    disable fork;
    edges = rising_edges;

    if (!done) begin
      fail("done did not rise within 16 cycles");
    end else begin
      cycles = (done_time - release_time) / Period;
      if (edges != FreezeEdges) fail($sformatf("done after %0d rising edges", edges));
      if (done_time != last_fall) fail("done did not rise on a falling edge");
      if (cycles > 14.5) fail($sformatf("done %0.4f cycles after release", cycles));
      if (ready_time < release_time || ready_time - release_time > 2 * Period)
        fail("precharge did not fall at the second rising edge");
      repeat (3) @(posedge clk);
      #(Period / 4);
      expect_frozen();
      #(Period / 2);
      expect_frozen();
      $display("  target %2d, code %2d, done %0.4f cycles after release", target, code, cycles);
    end

    if (errors == 0) passed++;
    else begin
      failed++;
      $display("FAIL target %0d, release %0.1f ns after a rising edge", target, offset);
    end
  endtask

  initial begin
    static int targets[] = '{0, 1, 2, 21, 23, 31, 32, 33, 42, 61, 62, 63};

    // defined outputs from time zero, before any clock edge
    #0.001;
    expect_reset_state("at time zero");
    if (errors == 0) passed++;
    else failed++;

    foreach (targets[i]) begin
      trim(targets[i], 1.0, 1'b0);
      trim(targets[i], Period / 2 + 5000.0, 1'b0);
      trim(targets[i], Period - 1.0, 1'b0);
    end
    trim(23, 1.0, 1'b1);
    trim(42, 1000.0, 1'b1);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(0, "trim logic self-check failed");
    $finish(0);
  end

endmodule
