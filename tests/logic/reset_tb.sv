`timescale 1ns/1ps
module reset_tb;
  logic       clk = 1'b0, fb_cnt = 1'b0, clk_run = 1'b1;
  logic       rst_n = 1'bx, pd_pin = 1'bx, amp_ok = 1'bx, vt_lo = 1'bx, vt_hi = 1'bx, wr_en = 1'bx;
  logic [1:0] wr_addr = 'x;
  logic [7:0] wr_data = 'x;
  logic       ldo_en, bias_fast, vco_en, cp_en, vt_pre, out_mode, out_en, locked, lol, cal_fail;
  logic [4:0] trim;
  logic [3:0] band;
  logic [2:0] icp;

  pll_ctrl dut (.*);

  // clk at 127.5 MHz, fb_cnt at 136 MHz, unrelated phases
  always #3.92 if (clk_run) clk = ~clk;
  initial begin
    #1.3;
    forever #3.676 fb_cnt = ~fb_cnt;
  end

  localparam int OUTPUTS = 13;
  logic [OUTPUTS-1:0] unknown = '0;
  string names [OUTPUTS] = '{"ldo_en", "bias_fast", "vco_en", "trim", "band", "icp", "cp_en",
                              "vt_pre", "out_mode", "out_en", "locked", "lol", "cal_fail"};

  task automatic check(input string phase);
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(ldo_en), $isunknown(bias_fast), $isunknown(vco_en), $isunknown(trim),
           $isunknown(band), $isunknown(icp), $isunknown(cp_en), $isunknown(vt_pre),
           $isunknown(out_mode), $isunknown(out_en), $isunknown(locked), $isunknown(lol),
           $isunknown(cal_fail)};
    for (int i = 0; i < OUTPUTS; i++)
      if (now[OUTPUTS-1-i] && !unknown[OUTPUTS-1-i]) $display("unknown: %s %s at %0t", names[i], phase, $time);
    unknown = unknown | now;
  endtask

  // the data inputs toggle between X and values while held in reset
  integer seed = 7;
  logic [31:0] draw;
  always @(negedge clk)
    if (rst_n === 1'b0) begin
      draw    = $random(seed);
      wr_en   = draw[0] ? 1'bx : 1'b1;
      wr_addr = draw[1] ? 2'bxx : draw[9:8];
      wr_data = draw[2] ? 8'hxx : draw[23:16];
      pd_pin  = draw[3] ? 1'bx : 1'b0;
      amp_ok  = draw[4] ? 1'bx : 1'b1;
      vt_lo   = draw[5] ? 1'bx : 1'b1;
      vt_hi   = draw[6] ? 1'bx : 1'b1;
    end

  initial begin
    // reset asserted with the inputs unknown
    #2 rst_n = 1'b0;
    #1 check("with rst_n low before any clk edge");
    repeat (16) @(negedge clk) check("in reset");

    // release between edges; control inputs idle, data inputs stay unknown
    #1.7;
    pd_pin  = 1'b0;
    wr_en   = 1'b0;
    rst_n   = 1'b1;
    amp_ok  = 1'bx;
    vt_lo   = 1'bx;
    vt_hi   = 1'bx;
    wr_addr = 'x;
    wr_data = 'x;
    repeat (64) @(negedge clk) check("after release");

    // asynchronous assertion with clk stopped
    clk_run = 1'b0;
    pd_pin  = 1'bx;
    wr_en   = 1'bx;
    #5 rst_n = 1'b0;
    #1 check("after assertion with clk stopped");
    #20 check("in reset with clk stopped");

    $display("unknown_count %0d", $countones(unknown));
    $finish;
  end
endmodule
