// cistherm conversion control and sinc2 decimator

module cistherm_ctrl #(
  parameter int CYCLES = 1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        bs,
  output logic        sel,
  output logic        rst_int,
  output logic        busy,
  output logic        done,
  output logic [19:0] data
);

  localparam int COUNT_BITS = $clog2(CYCLES);

  logic                  start_seen;
  logic                  first;
  logic                  released;
  logic [COUNT_BITS-1:0] count;
  logic [19:0]           sum1;
  logic [19:0]           sum2;
  logic                  accept;
  logic                  last;

  // An unresolved comparator reads as 0, so no unknown reaches sel or the sums.
  assign sel     = busy & ~first & (bs === 1'b1);
  assign rst_int = ~released;

  assign accept = ~busy & start & ~start_seen;
  assign last   = busy & (count == COUNT_BITS'(CYCLES - 1));

  // conversion sequence on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_seen <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      first      <= 1'b0;
      count      <= '0;
      data       <= '0;
    end else begin
      start_seen <= start;
      first      <= accept;
      if (accept) begin
        busy  <= 1'b1;
        done  <= 1'b0;
        count <= '0;
      end else if (last) begin
        busy <= 1'b0;
        done <= 1'b1;
        data <= sum2;
      end else if (busy) begin
        count <= count + 1'b1;
      end
    end
  end

  // Hold the integrators in reset while idle, so they never saturate, and release
  // them at the falling edge of the first counted cycle, after its phi1.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) released <= 1'b0;
    else        released <= busy & (released | first);
  end

  // double sum of the applied sel, taken on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum1 <= '0;
      sum2 <= '0;
    end else if (first) begin
      sum1 <= 20'(sel);
      sum2 <= 20'(sel);
    end else if (busy) begin
      sum1 <= sum1 + 20'(sel);
      sum2 <= sum2 + sum1 + 20'(sel);
    end
  end

endmodule
