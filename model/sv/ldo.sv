`timescale 1ps/1fs

// bias and both regulators, as one start-up delay
module ldo (
  input  logic en,
  output logic ok
);
  real start_s;

  initial begin
    ok = 1'b0;
    if (!$value$plusargs("ldo.start_s=%f", start_s)) $fatal(1, "missing parameter ldo.start_s");
  end

  always @(en) begin
    if (!en) ok = 1'b0;
    else begin
      #(start_s * 1e12);
      if (en) ok = 1'b1;
    end
  end
endmodule
