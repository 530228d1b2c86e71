// Switching activity of cistherm_ctrl

`timescale 1ns / 1ps

module logic_activity_tb;

  localparam int  CYCLES = 1024;
  localparam real K1 = 0.25;
  localparam real K2 = 0.5;
  localparam real VREF = 0.6;
  localparam real MU = 0.45;
  localparam int  PERIOD = 1000;
  localparam int  GAP = 60;
  localparam int  DECISION = 16;
  // The host changes start and releases rst_n 200 ns after a falling edge
  localparam int  HOST = 200;
  localparam int  IDLE = 3;
  localparam int  REPORT_EVERY = 256;
  localparam int  TERMS = CYCLES * (CYCLES + 1) / 2;
  // quantisation bound of data/M, as in logic_tb
  localparam real ERROR_MAX = 0.3 / (K1 * K2 * TERMS);

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        bs = 1'b0;
  logic        sel;
  logic        rst_int;
  logic        busy;
  logic        done;
  logic [19:0] data;

  real         y1 = 0.0;
  real         y2 = 0.0;
  logic        decision;
  logic        sel_applied = 1'b0;
  int          sum1 = 0;
  int          sum2 = 0;
  int          integrated = 0;
  int          errors = 0;
  string       vcd_file;

  cistherm_ctrl #(.CYCLES(CYCLES)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  task automatic reset_model();
    y1 = 0.0;
    y2 = 0.0;
    sum1 = 0;
    sum2 = 0;
    integrated = 0;
  endtask

  // Strobe the comparator as phi2 falls. Its SR latch holds bs until the
  // decision, and the preamplifier's offset resolves a balanced input to 1.
  always @(posedge clk) begin
    decision = (2.0 * K2 * y1 + y2 >= 0.0);
    #DECISION bs = decision;
  end

  // Latch sel as phi1 rises
  always @(posedge clk) begin
    #GAP sel_applied = sel;
    if (rst_int !== 1'b0) reset_model();
  end

  // Integrate in phi2
  always @(negedge clk) begin
    #GAP;
    if (rst_int !== 1'b0) begin
      reset_model();
    end else begin
      y2 = y2 + K2 * y1;
      y1 = y1 + K1 * (MU * VREF - (sel_applied === 1'b1 ? VREF : 0.0));
      sum1 += (sel_applied === 1'b1);
      sum2 += sum1;
      integrated++;
    end
  end

  initial begin
    int cycle;
    real reading;

    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "logic_activity.vcd";
    $dumpfile(vcd_file);
    rst_n <= 1'b0;

    // Reset and release after a falling edge
    $display("activity: reset");
    repeat (2) @(posedge clk);
    @(negedge clk) #HOST rst_n = 1'b1;

    // Idle a few cycles
    $display("activity: %0d idle cycles", IDLE);
    repeat (IDLE) @(posedge clk);
    #1 check(busy === 1'b0 && done === 1'b0 && rst_int === 1'b1, "idle after reset");

    // Dump the DUT from the falling edge before the start
    @(negedge clk);
    $dumpvars(1, dut);
    $display("activity: conversion at mu %.2f, dumping %s", MU, vcd_file);
    #HOST start = 1'b1;
    @(posedge clk) #1;
    check(busy === 1'b1, "the start is accepted at the next rising edge");
    @(negedge clk) #HOST start = 1'b0;

    // Count the busy cycles up to done
    cycle = 0;
    while (done !== 1'b1 && cycle < CYCLES + 4) begin
      @(posedge clk) #1;
      cycle++;
      if (busy === 1'b1 && cycle % REPORT_EVERY == 0) $display("activity: cycle %0d of %0d", cycle, CYCLES);
    end
    if (done !== 1'b1) $fatal(1, "done did not rise within %0d cycles of the start", CYCLES + 4);
    check(cycle == CYCLES, $sformatf("done rises after %0d cycles (%0d)", CYCLES, cycle));
    check(busy === 1'b0, "busy falls as done rises");
    check(integrated == CYCLES, $sformatf("the integrators run for %0d cycles (%0d)", CYCLES, integrated));
    check(data === 20'(sum2), $sformatf("data %0d equals the double sum %0d", data, sum2));
    reading = real'(data) / TERMS;
    check(reading - MU <= ERROR_MAX && MU - reading <= ERROR_MAX,
          $sformatf("data/M %.7f is within %.2e of mu", reading, ERROR_MAX));
    $display("activity: done after %0d cycles, data %0d, read %.7f", cycle, data, reading);

    // Close the dump at the next falling edge
    @(negedge clk);
    $dumpflush;
    $display("activity: errors = %0d", errors);
    if (errors > 0) $fatal(1, "%0d checks failed", errors);
    $finish;
  end

  // Stop a hung run
  initial begin
    #((CYCLES + 100) * PERIOD);
    $fatal(1, "time-out");
  end

endmodule
