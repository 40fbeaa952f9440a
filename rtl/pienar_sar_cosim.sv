// Single-vector wrapper of pienar_sar for d_cosim.

module pienar_sar_cosim (
  input  logic [5:0] inputs,   // clk, ready, one, zero, por_n, recal
  output logic [7:0] outputs   // code[4:0], done, integ, fire
);

  pienar_sar sar (
    .clk   (inputs[5]),
    .ready (inputs[4]),
    .one   (inputs[3]),
    .zero  (inputs[2]),
    .por_n (inputs[1]),
    .recal (inputs[0]),
    .code  (outputs[7:3]),
    .done  (outputs[2]),
    .integ (outputs[1]),
    .fire  (outputs[0])
  );

endmodule
