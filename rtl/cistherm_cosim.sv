// cistherm control for d_cosim

`timescale 1ns / 1ps

// Ports are one input and one output vector, in ascending order so that the deck's
// vector positions equal the bit numbers.
module cistherm_cosim #(
  parameter int CYCLES = 200
) (
  input  logic [0:3]  din,
  output logic [0:23] dout
);

  logic        sel;
  logic        rst_int;
  logic        busy;
  logic        done;
  logic [19:0] data;

  cistherm_ctrl #(.CYCLES(CYCLES)) ctrl (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .start  (din[2]),
    .bs     (din[3]),
    .sel    (sel),
    .rst_int(rst_int),
    .busy   (busy),
    .done   (done),
    .data   (data)
  );

  assign dout[0] = sel;
  assign dout[1] = rst_int;
  assign dout[2] = busy;
  assign dout[3] = done;

  for (genvar i = 0; i < 20; i++) begin : data_bits
    assign dout[4+i] = data[i];
  end

endmodule
