// Handshake and sequence test of cistherm_ctrl

`timescale 1ns / 1ps

module ctrl_handshake_tb;

  localparam int CYCLES = 16;
  localparam int TERMS = CYCLES * (CYCLES + 1) / 2;
  // The host changes start and releases rst_n 200 ns after a falling edge, inside the
  // window that the datasheet gives and the flow times
  localparam int HOST = 200;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        bs = 1'b0;
  logic        sel;
  logic        rst_int;
  logic        busy;
  logic        done;
  logic [19:0] data;
  int          failures = 0;
  int          releases = 0;
  realtime     accepted_at = 0;
  realtime     released_at = 0;
  realtime     reset_again_at = 0;

  cistherm_ctrl #(.CYCLES(CYCLES)) dut (.*);

  always #500 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // record where the integrators are released and reset again
  always @(posedge busy) accepted_at = $realtime;
  always @(negedge rst_int) begin
    releases++;
    released_at = $realtime;
  end
  always @(posedge rst_int) if ($realtime > 0) reset_again_at = $realtime;

  // hold bs at 1 throughout, so every counted cycle but the first selects V1
  task automatic convert_with_start_held(input int hold_cycles);
    @(negedge clk) #HOST start = 1'b1;
    repeat (hold_cycles) @(posedge clk);
  endtask

  initial begin
    // outputs known from reset, driven as the pin is at power-up
    rst_n = 1'b0;
    #1 check($countbits({sel, rst_int, busy, done, data}, 1'bx, 1'bz) == 0, "unknown output in reset");
    check(rst_int === 1'b1, "integrators held in reset while idle");
    repeat (2) @(posedge clk);
    @(negedge clk) #HOST rst_n = 1'b1;
    bs = 1'bx;
    @(negedge clk) check(sel === 1'b0, "unknown bs must read as 0");
    bs = 1'b1;

    // start held high through the whole conversion and beyond
    convert_with_start_held(CYCLES + 8);
    check(done === 1'b1 && busy === 1'b0, "one conversion with start held high");
    check(data == TERMS - CYCLES, "data is the double sum with the first cycle forced to 0");
    check(releases == 1, "the integrators are released once per conversion");
    check(released_at - accepted_at == 500, "release at the falling edge of the first cycle");
    check(reset_again_at - released_at == CYCLES * 1000, "reset again after exactly CYCLES cycles");
    check(rst_int === 1'b1, "integrators held in reset after the conversion");

    // done and data hold while start stays high
    repeat (20) @(posedge clk);
    check(done === 1'b1 && busy === 1'b0, "no second conversion while start stays high");
    check(data == TERMS - CYCLES, "data holds until the next accepted start");

    // a new rising start begins the next conversion and clears done
    @(negedge clk) #HOST start = 1'b0;
    @(negedge clk) #HOST start = 1'b1;
    @(posedge clk) #1 check(busy === 1'b1 && done === 1'b0, "rising start is accepted");
    @(negedge clk) #HOST start = 1'b0;

    // a rising start while busy is ignored
    repeat (3) @(negedge clk);
    #HOST start = 1'b1;
    @(negedge clk) #HOST start = 1'b0;
    bs = 1'b0;
    wait (done === 1'b1);
    repeat (CYCLES + 4) @(posedge clk);
    check(done === 1'b1 && busy === 1'b0, "start while busy does not restart");
    check(releases == 2, "two conversions in all");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(1000 * 1000);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
