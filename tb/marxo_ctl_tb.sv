// Self-checking testbench of marxo_ctl around a behavioural CLKRAW from the squaring buffer.
`timescale 1ns / 1ps

module marxo_ctl_tb;

  localparam realtime PERIOD = 73.75;  // 13.56 MHz
  localparam realtime SETTLE = 0.001;  // samples are taken 1 ps after each change
  localparam int SYNC = 2;  // synchroniser edges ahead of the count
  localparam int MESSAGES = 20;

  logic EN;
  logic CLKRAW;
  wire CLK;
  wire CLKOK;

  // EN is the block's own EN pin: the IP's EN, or the macro's ENL in the power-up case.
`ifdef NETLIST_EDGES
  marxo_ctl dut (.EN(EN), .CLKRAW(CLKRAW), .CLK(CLK), .CLKOK(CLKOK));
`elsif SHORT_COUNT
  marxo_ctl #(.EDGES(`SHORT_COUNT)) dut (.EN(EN), .CLKRAW(CLKRAW), .CLK(CLK), .CLKOK(CLKOK));
`else
  marxo_ctl dut (.EN(EN), .CLKRAW(CLKRAW), .CLK(CLK), .CLKOK(CLKOK));
`endif

  int edges;  // the count under test
  int failures = 0;
  int unknown_outputs = 0;
  int printed = 0;
  bit reset_seen = 0;

  int raw_edges = 0;  // CLKRAW rising edges since EN last rose
  int ok_rises = 0;
  int ok_rises_expected = 0;
  realtime t_raw_rise = -1.0;
  realtime t_raw_fall = -1.0;
  realtime t_en_fall = -1.0;
  realtime t_ok_rise = -1.0;
  realtime t_clk_rise = -1.0;

  // Icarus 13 reports $isunknown of a concatenation of nets as true for known values.
  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic fail(input string check, input string message);
    failures++;
    if (printed < MESSAGES) $display("FAIL at %0.3f ns, %s: %s", $realtime, check, message);
    printed++;
  endtask

  // EDGE RECORDS
  always @(posedge EN) raw_edges = 0;
  always @(negedge EN) t_en_fall = $realtime;

  always @(posedge CLKRAW) begin
    t_raw_rise = $realtime;
    if (EN === 1'b1) raw_edges++;
  end

  always @(negedge CLKRAW) t_raw_fall = $realtime;

  always @(posedge CLKOK) begin
    t_ok_rise = $realtime;
    ok_rises++;
  end

  // UNKNOWN OUTPUTS
  always @(CLK or CLKOK)
    if (reset_seen && (unknown(CLK) || unknown(CLKOK))) unknown_outputs++;

  // SETTLED STATE
  // Each change is judged 1 ps later, once the zero-delay logic has settled. CLK must pass a CLKRAW pulse
  // only when CLKOK was already high at its rising edge, and CLKOK must rise on the (EDGES + 2)th edge.
  always @(EN or CLKRAW or CLK or CLKOK) begin
    #(SETTLE);
    if (reset_seen) check_state();
  end

  task automatic check_state();
    logic clk_expected;
    logic ok_expected;

    if (unknown(CLK) || unknown(CLKOK)) begin
      unknown_outputs++;
      return;
    end

    ok_expected = (EN === 1'b1) && (raw_edges >= edges + SYNC);
    if (EN !== 1'b1 && CLKOK !== 1'b0) fail("enable", "CLKOK high while EN is low");
    else if (CLKOK === 1'b1 && !ok_expected)
      fail("count", $sformatf("CLKOK high after %0d edges since EN rose, expected %0d", raw_edges,
                              edges + SYNC));
    else if (CLKOK === 1'b0 && ok_expected)
      fail("count", $sformatf("CLKOK low after %0d edges since EN rose, expected high from %0d", raw_edges,
                              edges + SYNC));

    clk_expected = (EN === 1'b1 && CLKOK === 1'b1 && t_ok_rise < t_raw_rise) ? CLKRAW : 1'b0;
    if (CLK !== clk_expected)
      fail("gate", $sformatf("CLK is %b, expected %b (EN %b, CLKRAW %b, CLKOK %b)", CLK, clk_expected, EN,
                             CLKRAW, CLKOK));
  endtask

  // CLK PULSES
  always @(posedge CLK) begin
    t_clk_rise = $realtime;
    #(SETTLE);
    if (reset_seen && CLK === 1'b1) begin
      if (t_clk_rise != t_raw_rise) fail("pulse", "CLK rose inside a CLKRAW pulse");
      else if (t_ok_rise >= t_clk_rise)
        fail("pulse", "CLK rose on the CLKRAW edge that raised CLKOK; CLKOK follows that edge by the flip-flop's delay, so this pulse is cut short");
    end
  end

  always @(negedge CLK) begin : fall
    realtime t_fall;
    t_fall = $realtime;
    #(SETTLE);
    if (reset_seen && CLK === 1'b0 && t_clk_rise >= 0.0) begin
      if (t_fall == t_en_fall) ;  // EN falling may cut the last pulse
      else if (t_fall != t_raw_fall) fail("pulse", "CLK fell inside a CLKRAW pulse");
      else if (t_fall - t_clk_rise < t_raw_fall - t_raw_rise)
        fail("pulse", $sformatf("CLK pulse of %0.3f ns passes a CLKRAW pulse of %0.3f ns",
                                t_fall - t_clk_rise, t_raw_fall - t_raw_rise));
    end
  end

  // EN FALLING
  always @(negedge EN) begin
    #(SETTLE);
    if (reset_seen && (CLK !== 1'b0 || CLKOK !== 1'b0))
      fail("enable", $sformatf("EN fell but CLK %b, CLKOK %b", CLK, CLKOK));
  end

  // CLKRAW MODEL
  task automatic pulse(input realtime high, input realtime period);
    CLKRAW = 1'b1;
    #(high);
    CLKRAW = 1'b0;
    #(period - high);
  endtask

  task automatic quiet(input realtime time_ns);
    CLKRAW = 1'b0;
    #(time_ns);
  endtask

  // the buffer at its threshold: narrow pulses, some periods missing
  task automatic runts(input int periods);
    for (int i = 0; i < periods; i++)
      if (i % 3 == 1) #(PERIOD);
      else pulse(0.3 + 0.4 * (i % 4), PERIOD);
  endtask

  // XG's swing growing through the trip point: duty from 5% to 50%
  task automatic growing(input int periods);
    for (int i = 0; i < periods; i++) pulse(PERIOD * (0.05 + 0.45 * i / periods), PERIOD);
  endtask

  task automatic running(input int periods, input real duty = 0.5);
    repeat (periods) pulse(PERIOD * duty, PERIOD);
  endtask

  task automatic expect_clkok();
    ok_rises_expected++;
  endtask

  // the summary that logic_bench.py reads
  task automatic finish_run();
    if (ok_rises != ok_rises_expected)
      fail("count", $sformatf("CLKOK rose %0d times, expected %0d", ok_rises, ok_rises_expected));
    $display("edges = %0d", edges);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // SEQUENCES
`ifdef POWERUP
  // POWER-UP WITH THE IP'S EN HIGH FROM TIME 0
  // Every flip-flop starts unknown. The macro's ENL holds the block cleared from time 0 until the clear's
  // delay after VDD, falls at once with the IP's EN and rises the same delay after it. CLKRAW runs from
  // half the delay on, although the crystal is still at rest then in the circuit. Any unknown output, and
  // any CLK edge before the (EDGES + 2)th CLKRAW edge after the IP's EN rose, is a failure.
  localparam realtime CLEAR = `POWERUP;
  int ip_edges = 0;  // CLKRAW rising edges since the IP's EN rose

  always @(posedge CLKRAW) ip_edges++;

  always @(CLK or CLKOK) begin
    #(SETTLE);
    if (unknown(CLK) || unknown(CLKOK))
      fail("powerup", $sformatf("CLK %b, CLKOK %b", CLK, CLKOK));
    else if (CLK !== 1'b0 && ip_edges < edges + SYNC)
      fail("powerup", $sformatf("CLK high after %0d CLKRAW edges since the IP's EN rose", ip_edges));
  end

  initial begin
`ifdef NETLIST_EDGES
    edges = `NETLIST_EDGES;
`else
    edges = dut.EDGES;
`endif
    CLKRAW = 1'b0;
    EN = 1'bx;
    #0 EN = 1'b0;
    reset_seen = 1;
    #(SETTLE);
    if (unknown(CLK) || unknown(CLKOK)) fail("powerup", "unknown output after the clear");
    fork
      #(CLEAR) EN = 1'b1;
      begin
        quiet(CLEAR / 2);
        runts(12);
        running(20);
        quiet(CLEAR);
      end
    join
    runts(12);
    growing(40);
    running(edges);
    expect_clkok();
    running(8);

    // EN low and high again: cleared at once, released after the clear's delay
    EN = 1'b0;
    ip_edges = 0;
    quiet(500);
    fork
      #(CLEAR) EN = 1'b1;
      running(edges + SYNC + 20 + int'(CLEAR / PERIOD));
    join
    expect_clkok();
    EN = 1'b0;
    quiet(300);

    finish_run();
  end
`else
  initial begin
`ifdef NETLIST_EDGES
    edges = `NETLIST_EDGES;
`else
    edges = dut.EDGES;
`endif
    CLKRAW = 1'b0;
    EN = 1'bx;

    // reset from power-up
    #1 EN = 1'b0;
    reset_seen = 1;
    quiet(200);

    // running from EN, then stopping low and high, EN falling in a high phase
    EN = 1'b1;
    quiet(30);
    running(edges + SYNC + 20);
    expect_clkok();
    quiet(500);
    CLKRAW = 1'b1;
    #500;
    running(5);
    CLKRAW = 1'b1;
    #20 EN = 1'b0;
    #30 quiet(300);

    // quiet, runt pulses at the threshold, growing, running, stopping
    EN = 1'b1;
    quiet(2000);
    runts(12);
    growing(40);
    running(edges);
    running(8, 0.45);
    running(8, 0.55);
    expect_clkok();
    quiet(400);
    EN = 1'b0;
    quiet(300);

    // EN falling during start-up, in a high phase, then the count restarts
    EN = 1'b1;
    quiet(40);
    fork
      running(edges / 2 + SYNC + 4);
      #(PERIOD * (edges / 2 + 1) + 10.0) EN = 1'b0;
    join
    quiet(300);
    EN = 1'b1;
    quiet(50);
    running(edges + SYNC + 6);
    expect_clkok();
    EN = 1'b0;
    quiet(200);

    // EN glitches: low in a low phase and in a high phase during the count, high while disabled
    EN = 1'b1;
    quiet(20);
    fork
      running(3 * edges + 4 * SYNC + 10);
      begin
        #(PERIOD * (edges / 2 + SYNC) + 50.0) EN = 1'b0;
        #1 EN = 1'b1;
        #(PERIOD * (edges / 2 + SYNC)) EN = 1'b0;
        #0.5 EN = 1'b1;
      end
    join
    expect_clkok();
    EN = 1'b0;
    quiet(100);
    fork
      running(4);
      #(PERIOD + 20.0) EN = 1'b1;
      #(PERIOD + 120.0) EN = 1'b0;
    join
    quiet(300);

    // EN glitch low during a passed high phase, back while CLKRAW is still high
    EN = 1'b1;
    quiet(50);
    running(edges + SYNC + 4);
    expect_clkok();
    fork
      running(edges + SYNC + 4);
      begin
        #(PERIOD * 2 + 10.0) EN = 1'b0;
        #2 EN = 1'b1;
      end
    join
    expect_clkok();
    EN = 1'b0;
    quiet(300);

    finish_run();
  end
`endif

endmodule
