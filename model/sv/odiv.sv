`timescale 1ps/1fs

// Two toggle stages with their clock-to-output delays. The select and the stop are retimed on a VCO edge where
// both stages are low, so neither can cut a pulse short. start sets the stages' power-up phase, because in lock
// every clk edge meets the stages in one state and a bench needs the others.
module odiv (
  input  logic ck,
  input  logic on,
  input  logic mode,
  input  logic en,
  output logic o,
  output logic stopped
);
  localparam real HALF_PS = 20.0;
  localparam real QUARTER_PS = 30.0;

  logic half, quarter, select;
  int   start;

  initial begin
    if (!$value$plusargs("odiv.start=%d", start)) start = 0;
    half = start[0];
    quarter = start[1];
    select = 1'b0;
    stopped = 1'b1;
  end

  always @(posedge ck or negedge on)
    if (!on) half = 1'b0;
    else begin
      #(HALF_PS);
      half = ~half;
    end

  always @(posedge half or negedge on)
    if (!on) quarter = 1'b0;
    else begin
      #(QUARTER_PS);
      quarter = ~quarter;
    end

  always @(posedge ck or negedge on)
    if (!on) begin
      select = 1'b0;
      stopped = 1'b1;
    end else if (!half && !quarter) begin
      select = mode;
      stopped = !en;
    end

  always @(half or quarter or select or stopped) o = !stopped && (select ? quarter : half);
endmodule
