// Decimator for ngspice d_cosim

// vlnggen reorders ports, so the model gets one input and one output vector.
module decimator_cosim (
  input  logic [2:0] in,
  output logic [9:0] out
);

  decimator core (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .decision  (in[2]),
    .code      (out[7:0]),
    .done      (out[8]),
    .int_reset (out[9])
  );

endmodule
