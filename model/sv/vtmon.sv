`timescale 1ps/1fs

module vtmon (
  input  logic on,
  input  logic sample,
  input  real  vtune,
  output logic vt_lo,
  output logic vt_hi
);
  localparam real HYSTERESIS = 0.010;
  real vlo, vhi;

  initial begin
    vt_lo = 1'b0;
    vt_hi = 1'b0;
    if (!$value$plusargs("vtmon.vlo=%f", vlo)) $fatal(1, "missing parameter vtmon.vlo");
    if (!$value$plusargs("vtmon.vhi=%f", vhi)) $fatal(1, "missing parameter vtmon.vhi");
  end

  always @(posedge sample) begin
    if (!on) begin
      vt_lo = 1'b0;
      vt_hi = 1'b0;
    end else begin
      if (vtune < vlo) vt_lo = 1'b1;
      else if (vtune > vlo + HYSTERESIS) vt_lo = 1'b0;
      if (vtune > vhi) vt_hi = 1'b1;
      else if (vtune < vhi - HYSTERESIS) vt_hi = 1'b0;
    end
  end
endmodule
