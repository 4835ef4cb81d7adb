`timescale 1ps/1fs

// amp_ok follows the comparison once it has held for settle_s
module pkdet (
  input  logic on,
  input  logic sample,
  input  real  amp,
  output logic amp_ok
);
  real threshold_v, settle_s, since;
  logic pending;

  initial begin
    amp_ok = 1'b0;
    pending = 1'b0;
    since = 0.0;
    if (!$value$plusargs("pkdet.threshold_v=%f", threshold_v)) $fatal(1, "missing parameter pkdet.threshold_v");
    if (!$value$plusargs("pkdet.settle_s=%f", settle_s)) $fatal(1, "missing parameter pkdet.settle_s");
  end

  always @(posedge sample) begin
    logic above;
    above = on && amp > threshold_v;
    if (above != pending) begin
      pending = above;
      since = $realtime;
    end
    if (!on) amp_ok = 1'b0;
    else if (($realtime - since) * 1e-12 >= settle_s) amp_ok = pending;
  end
endmodule
