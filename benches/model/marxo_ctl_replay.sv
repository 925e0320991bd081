// marxo_ctl driven by the EN and CLKRAW of a start-up run, replayed from its events, and CLKOK's rise.
`timescale 1ns / 1ps

module marxo_ctl_replay;

  logic en = 1'b0;
  logic clkraw = 1'b0;
  logic clk, clkok;
  real at_ns;
  int en_level, clkraw_level, fields, events, file;

  marxo_ctl ctl (
      .EN    (en),
      .CLKRAW(clkraw),
      .CLK   (clk),
      .CLKOK (clkok)
  );

  // REPLAY
  // Each line of start_events.txt holds a time in ns and EN and CLKRAW from then on, in time order. A pulse on EN
  // before the run's own gives the logic the reset of the power-down before it.
  initial begin
    file = $fopen("start_events.txt", "r");
    if (file == 0) $fatal(1, "no start_events.txt");
    #10 en = 1'b1;
    #11 en = 1'b0;
    events = 0;
    forever begin
      fields = $fscanf(file, "%f %d %d\n", at_ns, en_level, clkraw_level);
      if (fields != 3) break;
      if (at_ns < $realtime) $fatal(1, "event at %f ns lies before %f ns", at_ns, $realtime);
      #(at_ns - $realtime);
      en = en_level[0];
      clkraw = clkraw_level[0];
      events = events + 1;
    end
    if (!$feof(file)) $fatal(1, "garbled line after %0d events", events);
    #1;
    $display("replay_events = %0d", events);
    $display("clkok_end = %0d", clkok);
    $finish;
  end

  always @(posedge clkok) $display("t_clkok_ns = %.3f", $realtime);

endmodule
