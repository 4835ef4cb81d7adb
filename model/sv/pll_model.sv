`timescale 1ps/1fs

// pll_ctrl closed around the block models, driven by a command script
module pll_model;
  parameter logic [47:0] ICP_TABLE = {16{3'd3}};
  localparam int RATIO = 24;

  // stimulus
  logic ref_ck, rst_n, pd_pin, wr_en, tick;
  logic [1:0] wr_addr;
  logic [7:0] wr_data;
  real ref_hz, ref_next, ref_shift, last_ref_edge, amp_scale;
  bit  ref_on;

  // loop
  logic clk, fb, fb_cnt, vco_ck, amp_ok, vt_lo, vt_hi, up, dn, cp_changed, ldo_ok, out, stopped;
  real vtune, vcp, i_cp, f_vco, amp;
  logic ldo_en, bias_fast, vco_en, cp_en, vt_pre, out_mode, out_en, locked, lol, cal_fail;
  logic [4:0] trim;
  logic [3:0] band;
  logic [2:0] icp;

  pll_ctrl #(.ICP_TABLE(ICP_TABLE)) ctrl (
    .clk, .rst_n, .pd_pin, .fb_cnt, .amp_ok, .vt_lo, .vt_hi, .wr_en, .wr_addr, .wr_data,
    .ldo_en, .bias_fast, .vco_en, .trim, .band, .icp, .cp_en, .vt_pre, .out_mode, .out_en,
    .locked, .lol, .cal_fail
  );

  ldo supply (.en(ldo_en), .ok(ldo_ok));
  vco tank (.en(vco_en && ldo_ok), .band, .trim, .vtune, .amp_scale, .ck(vco_ck), .f_hz(f_vco), .amp);
  pkdet peak (.on(ldo_ok), .sample(tick), .amp, .amp_ok);
  vtmon monitor (.on(ldo_ok), .sample(tick), .vtune, .vt_lo, .vt_hi);
  fbdiv #(.RATIO(RATIO)) feedback (.ck(vco_ck), .fb);
  div2 count_divider (.ck(fb), .q(fb_cnt));
  div2 reference_divider (.ck(ref_ck), .q(clk));
  pfd detector (.ref_ck, .fb, .up, .dn);
  cp pump (.on(ldo_ok), .en(cp_en), .up, .dn, .code(icp), .i_out(i_cp), .changed(cp_changed));
  lf filter (.pre(vt_pre && ldo_ok), .sample(vco_ck ^ tick), .changed(cp_changed), .i_cp, .vcp, .vtune);
  odiv output_divider (.ck(vco_ck), .on(ldo_ok), .mode(out_mode), .en(out_en), .o(out), .stopped);

  // reference, a phase step moves every later edge
  initial begin
    ref_ck = 1'b0;
    tick = 1'b0;
    ref_shift = 0.0;
    last_ref_edge = 0.0;
  end

  always begin
    if (!ref_on) begin
      ref_ck = 1'b0;
      @(posedge ref_on);
      ref_next = $realtime;
    end
    ref_next += 0.5e12 / ref_hz - ref_shift;
    ref_shift = 0.0;
    #(ref_next - $realtime);
    if (ref_on) begin
      ref_ck = ~ref_ck;
      if (ref_ck) last_ref_edge = $realtime;
    end
  end

  always #500 tick = ~tick;

  // register shadows, kept for the assertions
  logic pd_reg, force_reg, pump_manual;
  int   code_grace;
  bit   locked_seen;

  initial begin
    pd_reg = 1'b0;
    force_reg = 1'b0;
    pump_manual = 1'b0;
    code_grace = 0;
    locked_seen = 1'b0;
  end

  // assertions, counted
  localparam int CHECKS = 15;
  string check_name[CHECKS] = '{"out_pulse", "trim_state", "band_state", "trim_locked", "band_locked", "icp_table",
                                "locked_freq", "locked_vtune", "cal_fail_pump", "locked_pump", "pre_pump",
                                "vco_ldo", "out_before_lock", "watchdog", "pd_async"};
  int failures[CHECKS];
  int persist[CHECKS];

  task automatic fail(input int index, input string detail);
    failures[index]++;
    if (failures[index] <= 5)
      $display("# assert %s at %0.4f us: %s", check_name[index], $realtime * 1e-6, detail);
  endtask

  // a level check fails once per episode, after the condition has held for the given time
  task automatic hold_check(input int index, input bit bad, input int ticks, input string detail);
    if (!bad) persist[index] = 0;
    else begin
      persist[index]++;
      if (persist[index] == ticks) fail(index, detail);
    end
  endtask

  // output pulses against half the /2 period
  real out_rise, out_fall, out_period;
  bit  out_running;
  initial begin
    out_period = 0.0;
    out_rise = -1.0;
    out_fall = -1.0;
    out_running = 1'b0;
  end

  // a pulse that ends because pd took the output rail away is not judged
  always @(posedge stopped) out_running = 1'b0;
  always @(out) begin
    real width, shortest;
    shortest = 0.9e12 / f_vco;
    if (!ldo_ok) begin
      out_running = 1'b0;
      out_rise = -1.0;
    end else if (out) begin
      if (out_running && out_fall >= 0.0) begin
        width = $realtime - out_fall;
        if (width < shortest) fail(0, $sformatf("low pulse of %0.1f ps", width));
        out_period = $realtime - out_rise;
      end
      out_rise = $realtime;
      out_running = 1'b1;
    end else if (out_rise >= 0.0) begin
      width = $realtime - out_rise;
      if (width < shortest) fail(0, $sformatf("high pulse of %0.1f ps", width));
      out_fall = $realtime;
    end
  end

  // codes, sampled half a clock after each change
  logic [4:0] last_trim;
  logic [3:0] last_band;
  logic last_fast, last_search, last_close, last_locked;
  initial begin
    last_trim = 5'd31;
    last_band = 4'd8;
    {last_fast, last_search, last_close, last_locked} = 4'b0;
  end

  always @(negedge clk) begin
    bit close, search, grace;
    close = cp_en && !locked;
    search = vt_pre && vco_en && !bias_fast;
    grace = code_grace > 0 || !rst_n || pd_pin || pd_reg;
    if (trim != last_trim && !grace) begin
      if (last_locked && locked) fail(3, $sformatf("trim %0d to %0d while locked", last_trim, trim));
      else if (!last_fast && !bias_fast) fail(1, $sformatf("trim %0d to %0d outside START and TRIM", last_trim, trim));
    end
    if (band != last_band && !grace) begin
      if (last_locked && locked) fail(4, $sformatf("band %0d to %0d while locked", last_band, band));
      else if (!(last_search || search || last_close || close))
        fail(2, $sformatf("band %0d to %0d outside BAND and CLOSE", last_band, band));
    end
    if (cp_en && !pump_manual && band == last_band && !grace && icp != ICP_TABLE[3 * band +: 3])
      fail(5, $sformatf("icp %0d in band %0d", icp, band));
    if (code_grace > 0) code_grace--;
    last_trim = trim;
    last_band = band;
    last_fast = bias_fast;
    last_search = search;
    last_close = close;
    last_locked = locked;
  end

  // levels, on the 1 ns tick
  real ref_stop_time;
  bit  locked_at_stop;
  initial begin
    ref_stop_time = -1.0;
    locked_at_stop = 1'b0;
  end

  always @(posedge locked) locked_seen = 1'b1;

  always @(posedge tick) begin
    real error, vlo, vhi;
    bit ref_running;
    ref_running = ref_on && ($realtime - last_ref_edge) < 2.0e12 / ref_hz && ref_stop_time < 0.0;
    error = f_vco / (RATIO * ref_hz) - 1.0;
    vlo = monitor.vlo - 0.015;
    vhi = monitor.vhi + 0.015;
    hold_check(6, locked && ref_running && (error > 0.01 || error < -0.01), 200,
               $sformatf("f_vco / f_ref = %0.4f", f_vco / ref_hz));
    hold_check(7, locked && ref_running && (vtune < vlo || vtune > vhi), 200, $sformatf("vtune %0.3f V", vtune));
    hold_check(8, cal_fail && cp_en, 20, "pump on with cal_fail");
    hold_check(9, locked && !cp_en, 20, "locked with the pump off");
    hold_check(10, vt_pre && cp_en, 20, "pump on during precharge");
    hold_check(11, vco_en && !ldo_en, 20, "vco on without its regulator");
    hold_check(12, out_en && !locked_seen && !force_reg, 20, "output enabled before lock");
    hold_check(13, ref_stop_time >= 0.0 && locked_at_stop && $realtime - last_ref_edge > 1.1e6
               && (locked || cp_en || !lol), 1, "reference stopped for 1.1 us");
    hold_check(14, pd_pin && (ldo_en || vco_en || cp_en || out_en), 10, "pd_pin high, an enable still on");
  end

  // trace of the controller's outputs
  integer trace;
  `define TRACE(signal) \
    always @(signal) if (trace != 0) $fdisplay(trace, "%0.6f %s %0d", $realtime * 1e-6, `"signal`", signal);
  `TRACE(locked)
  `TRACE(lol)
  `TRACE(cal_fail)
  `TRACE(cp_en)
  `TRACE(vt_pre)
  `TRACE(bias_fast)
  `TRACE(vco_en)
  `TRACE(ldo_en)
  `TRACE(out_en)
  `TRACE(out_mode)
  `TRACE(trim)
  `TRACE(band)
  `TRACE(icp)
  `TRACE(amp_ok)
  `TRACE(vt_lo)
  `TRACE(vt_hi)
  `TRACE(stopped)
  `TRACE(rst_n)
  `TRACE(pd_pin)
  `TRACE(ref_on)
  `undef TRACE

  always #50000 if (trace != 0) $fdisplay(trace, "%0.6f vtune_mv %0d", $realtime * 1e-6, $rtoi(vtune * 1e3 + 0.5));

  // edges around a phase step, in ps
  int ref_edges, fb_edges;
  initial begin
    ref_edges = 0;
    fb_edges = 0;
  end
  always @(posedge ref_ck) if (ref_edges > 0) begin
    $display("edge.ref.%0d = %0.3f", ref_edges, $realtime);
    ref_edges--;
  end
  always @(posedge fb) if (fb_edges > 0) begin
    $display("edge.fb.%0d = %0.3f", fb_edges, $realtime);
    fb_edges--;
  end

  // lock time from the last reset release
  real release_time, lock_time;
  int  lock_band, lock_trim, lock_icp;
  initial begin
    release_time = 0.0;
    lock_time = -1.0;
  end
  always @(posedge rst_n) begin
    release_time = $realtime;
    lock_time = -1.0;
  end
  always @(posedge locked) if (lock_time < 0.0 && rst_n) begin
    lock_time = $realtime;
    lock_band = band;
    lock_trim = trim;
    lock_icp = icp;
  end

  task automatic probe(input string label);
    $display("%s.time_us = %0.6f", label, $realtime * 1e-6);
    $display("%s.vtune_v = %0.6f", label, vtune);
    $display("%s.vcp_v = %0.6f", label, vcp);
    $display("%s.f_ratio = %0.8f", label, f_vco / ref_hz);
    $display("%s.amp_v = %0.4f", label, amp);
    $display("%s.trim = %0d", label, trim);
    $display("%s.band = %0d", label, band);
    $display("%s.icp = %0d", label, icp);
    $display("%s.locked = %0d", label, locked);
    $display("%s.lol = %0d", label, lol);
    $display("%s.cal_fail = %0d", label, cal_fail);
    $display("%s.cp_en = %0d", label, cp_en);
    $display("%s.vt_pre = %0d", label, vt_pre);
    $display("%s.out_en = %0d", label, out_en);
    $display("%s.out_mode = %0d", label, out_mode);
    $display("%s.stopped = %0d", label, stopped);
    $display("%s.vco_en = %0d", label, vco_en);
    $display("%s.ldo_en = %0d", label, ldo_en);
    $display("%s.bias_fast = %0d", label, bias_fast);
    $display("%s.amp_ok = %0d", label, amp_ok);
    $display("%s.out_period_ps = %0.3f", label, out_period);
    $display("%s.vco_period_ps = %0.3f", label, 1e12 / f_vco);
  endtask

  bit finished;
  initial finished = 1'b0;

  task automatic finish();
    int total;
    if (finished) return;
    finished = 1'b1;
    total = 0;
    for (int i = 0; i < CHECKS; i++) begin
      $display("assert.%s = %0d", check_name[i], failures[i]);
      total += failures[i];
    end
    $display("assert_failures = %0d", total);
    if (lock_time >= 0.0) begin
      $display("lock_us = %0.6f", (lock_time - release_time) * 1e-6);
      $display("lock.band = %0d", lock_band);
      $display("lock.trim = %0d", lock_trim);
      $display("lock.icp = %0d", lock_icp);
    end
    probe("final");
    $display("sim_time_us = %0.6f", $realtime * 1e-6);
    if (trace != 0) $fclose(trace);
    $finish;
  endtask

  task automatic write(input int address, input int data);
    @(negedge clk);
    wr_en = 1'b1;
    wr_addr = address[1:0];
    wr_data = data[7:0];
    @(negedge clk);
    wr_en = 1'b0;
    case (address)
      0: begin
        pd_reg = data[0];
        force_reg = data[3];
        if (data[0] || data[1]) locked_seen = 1'b0;
      end
      1, 3: code_grace = 3;
      2: pump_manual = data[3];
      default: ;
    endcase
  endtask

  task automatic wait_for(input string label, input string name, input int value, input real timeout_us);
    real deadline;
    int level;
    deadline = $realtime + timeout_us * 1e6;
    forever begin
      case (name)
        "locked": level = locked;
        "lol": level = lol;
        "cal_fail": level = cal_fail;
        "cp_en": level = cp_en;
        "vt_pre": level = vt_pre;
        "bias_fast": level = bias_fast;
        "vco_en": level = vco_en;
        "ldo_en": level = ldo_en;
        "out_en": level = out_en;
        "amp_ok": level = amp_ok;
        "stopped": level = stopped;
        "trim": level = trim;
        "band": level = band;
        default: $fatal(1, "wait on an unknown signal %s", name);
      endcase
      if (level == value) begin
        $display("%s = %0.6f", label, $realtime * 1e-6);
        return;
      end
      if ($realtime >= deadline) begin
        $display("# wait for %s = %0d ran out after %0.3f us", name, value, timeout_us);
        return;
      end
      @(posedge tick);
    end
  endtask

  // command script, one command a line
  initial begin
    string path, line, command, word, label;
    integer script, status;
    real first, second, stop_us;
    trace = 0;
    rst_n = 1'b0;
    pd_pin = 1'b0;
    wr_en = 1'b0;
    wr_addr = 2'd0;
    wr_data = 8'd0;
    ref_hz = 250e6;
    ref_on = 1'b0;
    amp_scale = 1.0;
    if (!$value$plusargs("script=%s", path)) $fatal(1, "missing +script=");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "missing +stop_us=");
    if ($value$plusargs("trace=%s", line)) trace = $fopen(line, "w");
    script = $fopen(path, "r");
    if (script == 0) $fatal(1, "cannot open the script %s", path);
    fork
      begin
        #(stop_us * 1e6);
        $display("# stopped at the time limit of %0.1f us", stop_us);
        finish();
      end
    join_none
    while (!$feof(script)) begin
      status = $fgets(line, script);
      if (status == 0) break;
      command = "";
      status = $sscanf(line, "%s", command);
      if (status < 1 || command == "" || command[0] == "#") continue;
      case (command)
        "ref": begin
          status = $sscanf(line, "%s %f", command, first);
          ref_hz = first;
          ref_stop_time = -1.0;
          ref_on = 1'b1;
        end
        "stop": begin
          ref_stop_time = $realtime;
          locked_at_stop = locked;
          ref_on = 1'b0;
        end
        // the falling edge is already set at a rising edge, so the shift moves the next rising edge
        "step": begin
          status = $sscanf(line, "%s %f", command, first);
          @(posedge ref_ck);
          ref_shift = first * 1e12;
          $display("step.time_us = %0.9f", ($realtime + 0.5e12 / ref_hz) * 1e-6);
        end
        "rst": begin
          status = $sscanf(line, "%s %f", command, first);
          rst_n = first != 0.0;
          if (!rst_n) begin
            locked_seen = 1'b0;
            {pd_reg, force_reg, pump_manual} = 3'b0;
            code_grace = 3;
          end
        end
        "pd": begin
          status = $sscanf(line, "%s %f", command, first);
          pd_pin = first != 0.0;
          if (pd_pin) locked_seen = 1'b0;
          code_grace = 3;
        end
        "write": begin
          status = $sscanf(line, "%s %f %f", command, first, second);
          write($rtoi(first), $rtoi(second));
        end
        "delay": begin
          status = $sscanf(line, "%s %f", command, first);
          #(first * 1e6);
        end
        "wait": begin
          status = $sscanf(line, "%s %s %s %f %f", command, label, word, first, second);
          wait_for(label, word, $rtoi(first), second);
        end
        "amp": begin
          status = $sscanf(line, "%s %f", command, first);
          amp_scale = first;
        end
        "mark": begin
          status = $sscanf(line, "%s %s", command, word);
          $display("%s = %0.6f", word, $realtime * 1e-6);
        end
        "probe": begin
          status = $sscanf(line, "%s %s", command, word);
          probe(word);
        end
        "edges": begin
          status = $sscanf(line, "%s %f", command, first);
          ref_edges = $rtoi(first);
          fb_edges = $rtoi(first);
        end
        "end": finish();
        default: $fatal(1, "unknown command %s", command);
      endcase
    end
    finish();
  end
endmodule
