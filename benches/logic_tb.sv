// Logic bench of cistherm_ctrl

`timescale 1ns / 1ps

module control_checker #(
  parameter int CYCLES = 1024
) (
  input  logic go,
  output logic finished,
  output int   failures
);

  localparam real K1 = 0.25;
  localparam real K2 = 0.5;
  localparam real VREF = 0.6;
  localparam int  PERIOD = 1000;
  localparam int  GAP = 60;
  localparam int  DECISION = 16;
  // The host changes start and releases rst_n 200 ns after a falling edge, inside the
  // window that the datasheet gives and the flow times
  localparam int  HOST = 200;
  localparam int  TERMS = CYCLES * (CYCLES + 1) / 2;
  localparam int  REPORTED = 20;

  // The double sum leaves out the loop's residue, so data/M - mu = -(y2 + k2*y1)/(k1*k2*Vref*M)
  // with M = N(N+1)/2 and the states at the end of the last phi2. Sweeps of the ideal loop over
  // mu from 0.2 to 0.8 (steps of 1e-6, and of 5e-12 around the worst points) keep |y2 + k2*y1|
  // at or below 0.296 Vref in every cycle up to 1024, so |data/M - mu| <= 0.3/(k1*k2*M) = 2.4/M.
  localparam real RESIDUE_MAX = 0.3;
  localparam real ERROR_MAX = RESIDUE_MAX / (K1 * K2 * TERMS);

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        bs = 1'bx;
  logic        sel;
  logic        rst_int;
  logic        busy;
  logic        done;
  logic [19:0] data;

  real         vptat = 0.0;
  real         y1 = 0.0;
  real         y2 = 0.0;
  real         comparator_in;
  logic        decision = 1'bx;
  logic        sel_applied = 1'b0;
  int          integrated = 0;
  int          sum1 = 0;
  int          sum2 = 0;

  int          started = 0;
  int          accepted = 0;
  int          conversions = 0;
  int          cycle = -1;
  bit          ended = 1'b0;
  realtime     rose_at = 0;
  logic [19:0] held = '0;

  cistherm_ctrl #(.CYCLES(CYCLES)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      if (failures <= REPORTED) $display("FAIL [%0d cycles] at %0d ns: %s", CYCLES, $time, what);
    end
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic reset_model();
    y1 = 0.0;
    y2 = 0.0;
    sum1 = 0;
    sum2 = 0;
    integrated = 0;
  endtask

  // Check the handshake wherever a gap latch closes
  task automatic check_outputs();
    check($countbits({sel, rst_int, busy, done, data}, 1'bx, 1'bz) == 0, "every output is known");
    check(!(busy === 1'b1 && done === 1'b1), "busy and done are never high together");
    if (busy === 1'b0)
      check(done === ended, "done is high from the end of a conversion to the next accepted start");
    if (done === 1'b1) check(data === held, "data holds while done is high");
  endtask

  // Strobe the comparator as phi2 falls. A zero input leaves its SR latch as it
  // was (unknown from power-up), and bs is unknown until the decision.
  always @(posedge clk) begin
    comparator_in = 2.0 * K2 * y1 + y2;
    if (comparator_in > 0.0) decision = 1'b1;
    else if (comparator_in < 0.0) decision = 1'b0;
    bs = 1'bx;
    #DECISION bs = decision;
  end

  // Latch sel and rst_int as phi1 rises
  always @(posedge clk) begin
    #GAP;
    check_outputs();
    sel_applied = sel;
    if (busy === 1'b1 && cycle < 0) begin
      cycle = 0;
      check(sel === 1'b0, "the first counted cycle selects V0");
      check(rst_int === 1'b1, "the integrators stay in reset through phi1 of the first counted cycle");
    end else if (busy === 1'b1) begin
      cycle++;
      check(rst_int === 1'b0, "the integrators are free in phi1 of every later counted cycle");
    end else begin
      cycle = -1;
    end
    if (rst_int !== 1'b0) reset_model();
  end

  // Latch them again as phi2 rises, and integrate
  always @(negedge clk) begin
    #GAP;
    check_outputs();
    if (cycle >= 0) begin
      check(sel === sel_applied, "sel holds from phi1 to phi2");
      check(rst_int === 1'b0, "the integrators are free in phi2 of every counted cycle");
    end else begin
      check(rst_int === 1'b1, "the integrators are held in reset in phi2 while idle");
    end
    if (rst_int !== 1'b0) begin
      reset_model();
    end else begin
      y2 = y2 + K2 * y1;
      y1 = y1 + K1 * (vptat - (sel_applied === 1'b1 ? VREF : 0.0));
      sum1 += (sel_applied === 1'b1);
      sum2 += sum1;
      integrated++;
    end
  end

  // Time each conversion from its accepted start
  always @(posedge busy) begin
    rose_at = $realtime;
    accepted++;
    check(clk === 1'b1, "busy rises on a rising clock edge");
    #1 check(done === 1'b0, "done falls as busy rises");
    ended = 1'b0;
  end

  always @(negedge rst_n) ended = 1'b0;

  // Check the result as busy falls
  always @(negedge busy) begin
    if (rst_n === 1'b1) begin
      #1 finish_conversion();
    end
  end

  task automatic finish_conversion();
    real mu;
    real reading;
    real residue;
    realtime length;

    length = $realtime - 1 - rose_at;
    conversions++;
    check(length == CYCLES * PERIOD, $sformatf("busy lasts exactly %0d cycles (%.0f ns)", CYCLES, length));
    check(done === 1'b1, "done rises as busy falls");
    check(integrated == CYCLES, $sformatf("the integrators run for the %0d counted cycles (%0d)",
                                          CYCLES, integrated));
    check(data === 20'(sum2), $sformatf("data %0d equals the double sum %0d of the applied sel", data, sum2));

    mu = vptat / VREF;
    if ($countbits(data, 1'bx, 1'bz) == 0) begin
      reading = real'(data) / TERMS;
      residue = (y2 + K2 * y1) / (K1 * K2 * VREF);
      check(magnitude(reading + residue / TERMS - mu) < 1e-9, "data and the loop's residue give back mu");
      check(magnitude(reading - mu) <= ERROR_MAX, "data/M is within the quantisation bound of mu");
      $display("[%0d cycles] conversion %0d: mu %.4f, data %0d, read %.7f, error %.2e (bound %.2e), failures %0d",
               CYCLES, conversions, mu, data, reading, reading - mu, ERROR_MAX, failures);
    end else begin
      $display("[%0d cycles] conversion %0d: mu %.4f, data unknown, failures %0d",
               CYCLES, conversions, mu, failures);
    end

    held = data;
    ended = 1'b1;
  endtask

  // Raise start after a falling edge and expect busy from the next rising edge
  task automatic begin_conversion(input real mu);
    int previous;

    @(negedge clk) #HOST;
    vptat = mu * VREF;
    previous = accepted;
    start = 1'b1;
    started++;
    @(posedge clk) #1;
    check(accepted == previous + 1 && busy === 1'b1 && done === 1'b0,
          "a rising start is accepted at the next rising edge");
  endtask

  // Wait for busy to fall, a few cycles longer than a conversion at most
  task automatic await_end();
    int waited = 0;

    while (busy === 1'b1 && waited < CYCLES + 4) begin
      @(posedge clk) #1;
      waited++;
    end
    check(busy === 1'b0, "the conversion ends");
    #2;
  endtask

  task automatic pulse_conversion(input real mu);
    begin_conversion(mu);
    @(negedge clk) #HOST start = 1'b0;
    await_end();
  endtask

  initial begin
    int previous;
    real sweep[$];

    // Assert reset through a nonblocking assignment, so that the flops are already
    // waiting for its edge at time 0
    failures = 0;
    finished = 1'b0;
    rst_n <= 1'b0;
    wait (go === 1'b1);

    // Reset and release after a falling edge
    $display("[%0d cycles] reset", CYCLES);
    repeat (2) @(posedge clk);
    @(negedge clk) #HOST rst_n = 1'b1;
    #1 check(busy === 1'b0 && done === 1'b0 && rst_int === 1'b1 && data === '0, "idle after reset");

    // Hold start high through a conversion and long after it
    $display("[%0d cycles] start held high", CYCLES);
    begin_conversion(0.2);
    await_end();
    previous = accepted;
    repeat (20) @(posedge clk);
    #1 check(accepted == previous && busy === 1'b0 && done === 1'b1, "no second conversion while start stays high");
    @(negedge clk) #HOST start = 1'b0;
    repeat (3) @(posedge clk);

    // Start the next conversion in the first idle cycle after done
    $display("[%0d cycles] back-to-back conversions", CYCLES);
    pulse_conversion(0.8);
    begin_conversion(0.45);
    @(negedge clk) #HOST start = 1'b0;

    // Pulse start while busy, then raise it while busy and hold it past the end
    $display("[%0d cycles] start while busy", CYCLES);
    previous = accepted;
    repeat (CYCLES / 3) @(negedge clk);
    #HOST start = 1'b1;
    @(negedge clk) #HOST start = 1'b0;
    repeat (CYCLES / 3) @(negedge clk);
    #HOST start = 1'b1;
    await_end();
    repeat (5) @(posedge clk);
    #1 check(accepted == previous && busy === 1'b0 && done === 1'b1, "a start while busy is ignored");
    @(negedge clk) #HOST start = 1'b0;

    // Sweep mu across the range
    $display("[%0d cycles] sweep of mu", CYCLES);
    if (CYCLES >= 1024) sweep = '{0.2, 0.35, 0.5, 0.65, 0.8};
    else sweep = '{0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8};
    foreach (sweep[i]) pulse_conversion(sweep[i]);

    // Release reset with start already high, which starts one conversion
    $display("[%0d cycles] start high as reset is released", CYCLES);
    @(negedge clk) rst_n = 1'b0;
    vptat = 0.6 * VREF;
    start = 1'b1;
    started++;
    repeat (2) @(negedge clk);
    #HOST rst_n = 1'b1;
    @(posedge clk) #1;
    check(busy === 1'b1 && accepted == started, "a start high at the release of reset is accepted");
    await_end();
    repeat (5) @(posedge clk);
    #1 check(accepted == started && busy === 1'b0 && done === 1'b1, "a start held from reset gives one conversion");
    @(negedge clk) #HOST start = 1'b0;

    check(accepted == started && conversions == started, "every start raised while idle gives one checked conversion");
    $display("[%0d cycles] %0d conversions, failures %0d", CYCLES, conversions, failures);
    finished = 1'b1;
  end

endmodule

module logic_tb;

  logic short_go = 1'b0;
  logic product_go = 1'b0;
  logic short_finished;
  logic product_finished;
  int   short_failures;
  int   product_failures;

  // The whole-circuit benches convert over 200 cycles, the product over 1024
  control_checker #(.CYCLES(200)) short_run (
    .go      (short_go),
    .finished(short_finished),
    .failures(short_failures)
  );

  control_checker #(.CYCLES(1024)) product_run (
    .go      (product_go),
    .finished(product_finished),
    .failures(product_failures)
  );

  initial begin
    short_go = 1'b1;
    wait (short_finished === 1'b1);
    product_go = 1'b1;
    wait (product_finished === 1'b1);
    $display("failures = %0d", short_failures + product_failures);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(100 * 1000 * 1000);
    $display("FAIL: time-out");
    $display("failures = %0d", short_failures + product_failures + 1);
    $finish;
  end

endmodule
