`timescale 1ps/1fs

// steering pump, up and down currents split by the mismatch
module cp (
  input  logic       on,
  input  logic       en,
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] code,
  output real        i_out,
  output logic       changed
);
  real icp_unit_a, mismatch;

  initial begin
    i_out = 0.0;
    changed = 1'b0;
    if (!$value$plusargs("cp.icp_unit_a=%f", icp_unit_a)) $fatal(1, "missing parameter cp.icp_unit_a");
    if (!$value$plusargs("cp.mismatch=%f", mismatch)) $fatal(1, "missing parameter cp.mismatch");
  end

  // the filter reads i_out when changed toggles, so i_out is written first
  always @(on or en or up or dn or code) begin
    real icp;
    icp = icp_unit_a * (code + 1);
    i_out = (on && en) ? (up ? icp * (1.0 + mismatch / 2.0) : 0.0) - (dn ? icp * (1.0 - mismatch / 2.0) : 0.0) : 0.0;
    changed = ~changed;
  end
endmodule
