`timescale 1ps/1fs

// tri-state pfd, edges during the reset pulse are lost
module pfd (
  input  logic ref_ck,
  input  logic fb,
  output logic up,
  output logic dn
);
  localparam real CLEAR_PS = 1.0;
  real reset_s;
  logic clear;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    clear = 1'b0;
    if (!$value$plusargs("pfd.reset_s=%f", reset_s)) $fatal(1, "missing parameter pfd.reset_s");
  end

  always @(posedge ref_ck or posedge clear) up = !clear;
  always @(posedge fb or posedge clear) dn = !clear;

  // both flops stay in reset for a short clear pulse after the delay
  always begin
    wait (up && dn);
    #(reset_s * 1e12);
    clear = 1'b1;
    #(CLEAR_PS);
    clear = 1'b0;
  end
endmodule
