`timescale 1ns / 1ps

module gatlog_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       half,
    output logic       integrate,
    output logic       ramp_reset,
    output logic       trim_en,
    output logic       precharge,
    output logic       done
);

  logic [1:0] sync;
  logic       ready;
  logic       run;
  logic       integrate_q;
  logic       ramp_q;
  logic       hold;
  logic [5:0] code_q;
  logic [2:0] bit_q;
  logic       done_q;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign ready = sync[1];

  // integrate phase, one full clock period per bit
  always_ff @(posedge clk or negedge ready)
    if (!ready)       integrate_q <= 1'b0;
    else if (!done_q) integrate_q <= !integrate_q;

  // sample and step on the falling edge that ends the hold phase
  assign hold = !ramp_q && !integrate_q;

  always_ff @(negedge clk or negedge ready)
    if (!ready) begin
      ramp_q <= 1'b1;
      code_q <= 6'b100000;
      bit_q  <= 3'd5;
      done_q <= 1'b0;
    end else begin
      ramp_q <= !integrate_q;
      if (hold) begin
        if (cmp) code_q[bit_q] <= 1'b0;
        if (bit_q == 3'd0) done_q <= 1'b1;
        else begin
          code_q[bit_q - 3'd1] <= 1'b1;
          bit_q <= bit_q - 3'd1;
        end
      end
    end

  // outputs
  // rst_n also forces the outputs directly, because a simulator that starts with rst_n
  // already low sees no reset edge and would show x until the first clock edge
  assign run        = rst_n && ready;
  assign precharge  = !run;
  assign integrate  = run && integrate_q;
  assign ramp_reset = !run || (ramp_q && !integrate_q);
  assign code       = run ? code_q : 6'b100000;
  assign done       = run && done_q;
  assign half       = done;

  // trim_en is high through reset, because Crep is held at vlo from the target pair
  // and the comparator must have settled before b5 is sampled
  assign trim_en    = !done;

endmodule
