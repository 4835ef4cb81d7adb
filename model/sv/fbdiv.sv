`timescale 1ps/1fs

// feedback divider, fb high for the first half of each count
module fbdiv #(parameter int RATIO = 24) (
  input  logic ck,
  output logic fb
);
  int count;

  initial begin
    count = 0;
    fb = 1'b0;
  end

  always @(posedge ck) begin
    count = (count + 1) % RATIO;
    fb = count < RATIO / 2;
  end
endmodule
