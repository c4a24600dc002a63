`timescale 1ns / 1ps

// Every input starts unknown. Copy a sees rst_n go from x to 0 with the clock and cmp still
// unknown; copy b has rst_n low from time zero, so it sees no reset edge at all. An output bit
// counts once if it is x or z at any time from the reset on.
module logic_reset;

  localparam real period_ns = 1e9 / 1.511e3;
  localparam real reset_ns = 5e3;
  localparam real clock_start_ns = 50e3;
  localparam real release_ns = 1.6 * period_ns;
  localparam real run_ns = 20 * period_ns;
  localparam int  width = 12;

  logic clk = 1'bx;
  logic cmp = 1'bx;
  logic rst_n_a = 1'bx;
  logic rst_n_b = 1'b0;
  logic armed_a = 1'b0;
  logic armed_b = 1'b0;
  logic [width-1:0] outputs_a, outputs_b;

  gatlog_trim copy_a (
      .clk, .rst_n(rst_n_a), .cmp, .code(outputs_a[11:6]), .half(outputs_a[5]), .integrate(outputs_a[4]),
      .ramp_reset(outputs_a[3]), .trim_en(outputs_a[2]), .precharge(outputs_a[1]), .done(outputs_a[0])
  );

  gatlog_trim copy_b (
      .clk, .rst_n(rst_n_b), .cmp, .code(outputs_b[11:6]), .half(outputs_b[5]), .integrate(outputs_b[4]),
      .ramp_reset(outputs_b[3]), .trim_en(outputs_b[2]), .precharge(outputs_b[1]), .done(outputs_b[0])
  );

  logic [width-1:0] unknown_a = '0;
  logic [width-1:0] unknown_b = '0;

  function automatic string name(input int bit_index);
    case (bit_index)
      0: return "done";
      1: return "precharge";
      2: return "trim_en";
      3: return "ramp_reset";
      4: return "integrate";
      5: return "half";
      default: return $sformatf("code[%0d]", bit_index - 6);
    endcase
  endfunction

  task automatic look(input string copy, input logic [width-1:0] outputs, inout logic [width-1:0] unknown);
    for (int bit_index = 0; bit_index < width; bit_index++)
      if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("copy %s: %s unknown at %0.3f us", copy, name(bit_index), $realtime / 1e3);
      end
  endtask

  // at every change, one step later, and at every clock edge
  always @(outputs_a or armed_a) #0.001 if (armed_a) look("a", outputs_a, unknown_a);
  always @(outputs_b or armed_b) #0.001 if (armed_b) look("b", outputs_b, unknown_b);

  always @(clk) begin
    #0.001;
    if (armed_a) look("a", outputs_a, unknown_a);
    if (armed_b) look("b", outputs_b, unknown_b);
  end

  // cmp moves at rising edges only, as the comparator does after an integration
  logic [7:0] pattern = 8'b1011_0010;

  always @(posedge clk)
    if (rst_n_a === 1'b1) begin
      cmp <= pattern[0];
      pattern <= {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[4], pattern[7:1]};
    end

  initial begin
    armed_b = 1'b1;

    #(reset_ns);
    rst_n_a = 1'b0;
    armed_a = 1'b1;

    #(clock_start_ns - reset_ns);
    clk = 1'b0;
    fork
      forever #(period_ns / 2) clk = !clk;
      begin
        #(release_ns - clock_start_ns);
        rst_n_a = 1'b1;
        rst_n_b = 1'b1;
      end
    join_none

    #(run_ns - clock_start_ns);
    $display("unknown_outputs = %0d", $countones(unknown_a) + $countones(unknown_b));
    if (outputs_a[0] !== 1'b1 || outputs_b[0] !== 1'b1) $fatal(1, "a copy did not freeze its code, so the run is too short");
    $finish;
  end

endmodule
