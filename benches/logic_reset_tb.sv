// Reset test of cistherm_ctrl

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int  CYCLES = 1024;
  localparam real K1 = 0.25;
  localparam real K2 = 0.5;
  localparam real VREF = 0.6;
  localparam real MU = 0.45;
  localparam int  PERIOD = 1000;
  localparam int  GAP = 60;
  localparam int  DECISION = 16;
  // The host changes start and releases rst_n 200 ns after a falling edge, inside the
  // window that the datasheet gives and the flow times
  localparam int  HOST = 200;
  localparam int  CLOCK_FROM = 2000;
  localparam int  REPORTED = 20;

  logic        clk = 1'bx;
  logic        rst_n;
  logic        start = 1'bx;
  logic        bs = 1'bx;
  logic        sel;
  logic        rst_int;
  logic        busy;
  logic        done;
  logic [19:0] data;

  real         y1 = 0.0;
  real         y2 = 0.0;
  real         comparator_in;
  bit          state_known = 1'b0;
  logic        decision = 1'bx;
  logic        sel_applied = 1'b0;
  int          unknowns = 0;
  int          samples = 0;
  int          flagged = 0;

  cistherm_ctrl #(.CYCLES(CYCLES)) dut (.*);

  // Leave the clock unknown at power-up, then run it
  initial begin
    #CLOCK_FROM clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  task automatic sample();
    int bits;

    bits = $countbits({sel, rst_int, busy, done, data}, 1'bx, 1'bz);
    samples++;
    unknowns += bits;
    if (bits > 0 && flagged < REPORTED) begin
      flagged++;
      $display("UNKNOWN at %0d ns: sel %b rst_int %b busy %b done %b data %b",
               $time, sel, rst_int, busy, done, data);
    end
  endtask

  // Model the integrators, unknown until an asserted rst_int clears them
  task automatic latch_reset();
    if (rst_int === 1'b1) begin
      y1 = 0.0;
      y2 = 0.0;
      state_known = 1'b1;
    end else if (rst_int !== 1'b0) begin
      state_known = 1'b0;
    end
  endtask

  // Strobe the comparator as phi2 falls. A zero input leaves its SR latch as it
  // was, which is unknown from power-up until the first decision.
  always @(posedge clk) begin
    comparator_in = 2.0 * K2 * y1 + y2;
    if (!state_known) decision = 1'bx;
    else if (comparator_in > 0.0) decision = 1'b1;
    else if (comparator_in < 0.0) decision = 1'b0;
    bs = 1'bx;
    #DECISION bs = decision;
  end

  // Latch sel and rst_int as each phase rises, and integrate in phi2
  always @(posedge clk) begin
    #GAP;
    sel_applied = sel;
    latch_reset();
  end

  always @(negedge clk) begin
    #GAP;
    latch_reset();
    if (rst_int === 1'b0) begin
      y2 = y2 + K2 * y1;
      y1 = y1 + K1 * (MU * VREF - (sel_applied === 1'b1 ? VREF : 0.0));
    end
  end

  // Sample the outputs 1 ns after reset is asserted, then every half period
  // where the gap latches close
  initial begin
    #1 sample();
    #(GAP - 1);
    forever begin
      sample();
      #(PERIOD / 2);
    end
  end

  // Stop if a conversion does not start or end, because the count would then be void
  task automatic await_end();
    int waited = 0;

    while (busy !== 1'b0 && waited < CYCLES + 4) begin
      @(posedge clk) #1;
      waited++;
    end
    if (busy !== 1'b0) $fatal(1, "the conversion did not end, %0d unknown output bits so far", unknowns);
    $display("conversion ended at %0d ns: done %b, data %0d, %0d unknown output bits so far",
             $time, done, data, unknowns);
  endtask

  task automatic await_start();
    @(posedge clk) #1;
    if (busy !== 1'b1) $fatal(1, "the conversion did not start, %0d unknown output bits so far", unknowns);
    $display("conversion started at %0d ns, %0d unknown output bits so far", $time, unknowns);
  endtask

  initial begin
    // Assert reset at time 0 with clk, start and bs unknown. The nonblocking
    // assignment lets the flops wait for the edge first.
    rst_n <= 1'b0;
    $display("reset asserted at 0 ns with clk, start and bs unknown");
    wait (clk === 1'b0);
    $display("clock running from %0d ns", $time);

    // Drive start low, then release reset after a falling edge
    repeat (2) @(negedge clk);
    #HOST start = 1'b0;
    repeat (2) @(negedge clk);
    #HOST rst_n = 1'b1;
    $display("reset released at %0d ns, %0d unknown output bits so far", $time, unknowns);

    // Run a conversion with a start pulse
    repeat (2) @(negedge clk);
    #HOST start = 1'b1;
    await_start();
    @(negedge clk) #HOST start = 1'b0;
    await_end();

    // Assert reset again in the middle of phi1 of a conversion, with start held high
    repeat (3) @(negedge clk);
    #HOST start = 1'b1;
    await_start();
    repeat (CYCLES / 4) @(posedge clk);
    #250 rst_n = 1'b0;
    $display("reset asserted at %0d ns while busy, with start held high", $time);
    #1 sample();

    // Release it with start still high, which starts one conversion
    repeat (3) @(negedge clk);
    #HOST rst_n = 1'b1;
    $display("reset released at %0d ns, %0d unknown output bits so far", $time, unknowns);
    await_start();
    await_end();
    repeat (5) @(posedge clk);

    $display("%0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
