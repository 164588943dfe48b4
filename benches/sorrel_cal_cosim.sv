`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first in the instance's port list
module sorrel_cal_cosim (
  input  logic [3:0] inputs,
  output logic [9:0] outputs
);

  sorrel_cal controller (
    .clk     (inputs[0]),
    .rst_n   (inputs[1]),
    .start   (inputs[2]),
    .cmp_out (inputs[3]),
    .code    (outputs[5:0]),
    .done    (outputs[6]),
    .q_inv   (outputs[7]),
    .det_en  (outputs[8]),
    .cmp_clk (outputs[9])
  );

endmodule
