// Single-vector wrapper of pienar_sar for d_cosim.

module pienar_sar_cosim (
  input  logic [2:0] inputs,   // clk, ready, cmp
  output logic [7:0] outputs   // code[4:0], done, integ, fire
);

  pienar_sar sar (
    .clk   (inputs[2]),
    .ready (inputs[1]),
    .cmp   (inputs[0]),
    .code  (outputs[7:3]),
    .done  (outputs[2]),
    .integ (outputs[1]),
    .fire  (outputs[0])
  );

endmodule
