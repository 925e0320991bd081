// marxo_ctl with one input and one output vector, as ngspice's d_cosim takes it.
`timescale 1ns / 1ps

module marxo_ctl_cosim #(
    parameter int EDGES = 0  // 0 keeps marxo_ctl's own count; osc compiles a short one
) (
    input  logic [1:0] in,  // EN, CLKRAW
    output logic [1:0] out  // CLK, CLKOK
);

  if (EDGES > 0) begin : short_count
    marxo_ctl #(.EDGES(EDGES)) ctl (
        .EN    (in[0]),
        .CLKRAW(in[1]),
        .CLK   (out[0]),
        .CLKOK (out[1])
    );
  end else begin : own_count
    marxo_ctl ctl (
        .EN    (in[0]),
        .CLKRAW(in[1]),
        .CLK   (out[0]),
        .CLKOK (out[1])
    );
  end

endmodule
