`timescale 1ns / 1ps

// d_cosim maps the first node of each instance list to the top bit
module gatlog_trim_cosim (
    input  logic [2:0]  inputs,   // clk rst_n cmp
    output logic [11:0] outputs   // code5..code0 half integrate ramp_reset trim_en precharge done
);

  gatlog_trim trim (
      .clk       (inputs[2]),
      .rst_n     (inputs[1]),
      .cmp       (inputs[0]),
      .code      (outputs[11:6]),
      .half      (outputs[5]),
      .integrate (outputs[4]),
      .ramp_reset(outputs[3]),
      .trim_en   (outputs[2]),
      .precharge (outputs[1]),
      .done      (outputs[0])
  );

endmodule
