// Decimator for ngspice d_cosim

// vlnggen reorders ports, so the model gets one input and one output vector.
module decimator_cosim (
  input  logic [5:0]  in,
  output logic [11:0] out
);

  decimator core (
    .clk        (in[0]),
    .rst_n      (in[1]),
    .decision   (in[2]),
    .en         (in[3]),
    .resolution (in[5:4]),
    .code       (out[9:0]),
    .done       (out[10]),
    .int_reset  (out[11])
  );

endmodule
