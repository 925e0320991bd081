// marxo_ctl with one input and one output vector, as ngspice's d_cosim takes it.
`timescale 1ns / 1ps

module marxo_ctl_cosim (
    input  logic [1:0] in,  // EN, CLKRAW
    output logic [1:0] out  // CLK, CLKOK
);

  marxo_ctl ctl (
      .EN    (in[0]),
      .CLKRAW(in[1]),
      .CLK   (out[0]),
      .CLKOK (out[1])
  );

endmodule
