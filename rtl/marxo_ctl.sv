// Edge counter, clock-ok and glitch-free clock gate behind the MARXO squaring buffer.
`timescale 1ns / 1ps

module marxo_ctl #(
    // set on the amplifier model: XG at 0.69 of its running amplitude by CLKOK at ss_hot, the least (run J)
    parameter int EDGES = 8192
) (
    input  logic EN,
    input  logic CLKRAW,
    output logic CLK,
    output logic CLKOK
);

  localparam int WIDTH = $clog2(EDGES);
  localparam logic [WIDTH-1:0] LAST = EDGES - 1;

  logic [1:0] enable_sync;
  logic [WIDTH-1:0] count;
  logic gated;

  // ENABLE SYNCHRONISER
  // Both stages clear with EN, so its asynchronous rise reaches the counter only through two flip-flops.
  always_ff @(posedge CLKRAW or negedge EN)
    if (!EN) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};

  // EDGE COUNTER AND CLOCK-OK
  always_ff @(posedge CLKRAW or negedge EN)
    if (!EN) begin
      count <= '0;
      CLKOK <= 1'b0;
    end else if (enable_sync[1] && !CLKOK) begin
      if (count == LAST) CLKOK <= 1'b1;
      else count <= count + 1'b1;
    end

  // CLOCK GATE
  // The latch opens CLK from the low phase after CLKOK rises. CLKOK also gates the latch's output, so that
  // EN falling stops CLK at once even while the latch still holds a high phase open.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated),
      .CLK (CLKRAW),
      .GATE(CLKOK)
  );

  assign CLK = gated & CLKOK;

endmodule
