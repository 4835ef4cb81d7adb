`timescale 1ps/1fs

// holds its state while its clock is stopped
module div2 (
  input  logic ck,
  output logic q
);
  initial q = 1'b0;

  always @(posedge ck) q = ~q;
endmodule
