// registers (wr_addr, wr_data)
//   0 ctrl  {lol_clear[4], out_force[3], out_mode[2], stby[1], pd[0]}   reset 0 (lol_clear is a write-one pulse)
//   1 band  {manual[4], band[3:0]}                                       reset band 8, automatic
//   2 pump  {manual[3], icp[2:0]}                                        reset from ICP_TABLE, automatic
//   3 trim  {manual[5], trim[4:0]}                                       reset 31, automatic
// timing parameters are in clk cycles at 125 MHz
module pll_ctrl #(
  parameter logic [47:0] ICP_TABLE = {16{3'd2}},  // pump code per band, band 0 in the low bits
  parameter int unsigned WINDOW = 128,            // count window, also the expected count
  parameter int unsigned SETTLE_CYCLES = 4,       // code change to count start
  parameter int unsigned LDO_CYCLES = 250,        // 2.0 us, 1.52 us the slowest regulator start measured
  parameter int unsigned START_CYCLES = 250,      // 2 us
  parameter int unsigned TRIM_STEP_CYCLES = 50,   // 0.4 us a trim step
  parameter int unsigned CLOSE_STEP_CYCLES = 250, // 2 us
  parameter int unsigned CLOSE_FAIL_CYCLES = 1250 // 10 us
) (
  input  logic       clk,       // reference / 2
  input  logic       rst_n,     // asserts asynchronously, releases synchronously
  input  logic       pd_pin,    // direct power-down, reaches the enables asynchronously (ORed with ctrl.pd)
  input  logic       fb_cnt,    // feedback / 2, free-running from the VCO
  input  logic       amp_ok,    // asynchronous
  input  logic       vt_lo,     // asynchronous
  input  logic       vt_hi,     // asynchronous
  input  logic       wr_en,     // synchronous to clk
  input  logic [1:0] wr_addr,
  input  logic [7:0] wr_data,
  output logic       ldo_en,
  output logic       bias_fast, // high through START and TRIM
  output logic       vco_en,
  output logic [4:0] trim,
  output logic [3:0] band,
  output logic [2:0] icp,
  output logic       cp_en,
  output logic       vt_pre,
  output logic       out_mode,  // 0: /2, 1: /4
  output logic       out_en,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    S_OFF, S_LDO, S_START, S_CHECK, S_TRIM, S_BAND, S_CLOSE, S_LOCKED, S_STANDBY, S_FAIL
  } state_t;

  localparam logic [7:0] COUNT_W      = 8'(WINDOW);
  localparam logic [7:0] COUNT_DEAD   = 8'(WINDOW / 2);
  localparam logic [7:0] WIN_START    = 8'(SETTLE_CYCLES - 1);
  localparam logic [7:0] WIN_LAST     = 8'(SETTLE_CYCLES + WINDOW - 1);
  localparam logic [7:0] LDO_LAST     = 8'(LDO_CYCLES - 1);
  localparam logic [7:0] START_LAST   = 8'(START_CYCLES - 1);
  localparam logic [7:0] TRIM_LAST    = 8'(TRIM_STEP_CYCLES - 1);
  localparam logic [7:0] STEP_LAST    = 8'(CLOSE_STEP_CYCLES - 1);
  localparam logic [10:0] FAIL_LAST   = 11'(CLOSE_FAIL_CYCLES - 1);

  // reset synchronisers
  logic [1:0] rst_sync;
  logic       rst_clk_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_clk_n = rst_sync[1];

  logic [1:0] fb_rst_sync;
  logic       rst_fb_n;

  always_ff @(posedge fb_cnt or negedge rst_n)
    if (!rst_n) fb_rst_sync <= 2'b00;
    else        fb_rst_sync <= {fb_rst_sync[0], 1'b1};

  assign rst_fb_n = fb_rst_sync[1];

  // reference watchdog: a clk level lasts one reference period, under one fb_cnt period, so a level held over
  // two fb_cnt edges means the reference has stopped. clk resets these flops itself, so no clk edge is needed,
  // and a flop left metastable by a clk edge has a whole fb_cnt period to settle before ref_lost reads it.
  logic watch_high_n, watch_low_n, held_high, held_low;
  assign watch_high_n = rst_fb_n & clk;
  assign watch_low_n  = rst_fb_n & ~clk;

  always_ff @(posedge fb_cnt or negedge watch_high_n)
    if (!watch_high_n) held_high <= 1'b0;
    else               held_high <= 1'b1;

  always_ff @(posedge fb_cnt or negedge watch_low_n)
    if (!watch_low_n) held_low <= 1'b0;
    else              held_low <= 1'b1;

  // fb_cnt domain: gray count and the lost flag
  logic [7:0] fb_bin, fb_gray;
  logic [1:0] ack_sync;
  logic       ref_lost, ref_lost_ack;

  always_ff @(posedge fb_cnt or negedge rst_fb_n)
    if (!rst_fb_n) begin
      fb_bin   <= '0;
      fb_gray  <= '0;
      ack_sync <= '0;
      ref_lost <= 1'b0;
    end else begin
      fb_bin   <= fb_bin + 8'd1;
      fb_gray  <= fb_bin ^ (fb_bin >> 1);
      ack_sync <= {ack_sync[0], ref_lost_ack};

      // held until the clk domain has seen it, so lol is caught when the reference returns
      if (held_high || held_low) ref_lost <= 1'b1;
      else if (ack_sync[1])      ref_lost <= 1'b0;
    end

  // clk domain synchronisers
  logic [1:0] pd_sync, amp_sync, lo_sync, hi_sync, lost_sync;
  logic [7:0] gray_meta, gray_sync, fb_now, fb_binary;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      pd_sync   <= '0;
      amp_sync  <= '0;
      lo_sync   <= '0;
      hi_sync   <= '0;
      lost_sync <= '0;
      gray_meta <= '0;
      gray_sync <= '0;
      fb_now    <= '0;
    end else begin
      pd_sync   <= {pd_sync[0], pd_pin};
      amp_sync  <= {amp_sync[0], amp_ok};
      lo_sync   <= {lo_sync[0], vt_lo};
      hi_sync   <= {hi_sync[0], vt_hi};
      lost_sync <= {lost_sync[0], ref_lost};
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      fb_now    <= fb_binary;
    end

  assign ref_lost_ack = lost_sync[1];

  logic amp_s, vt_lo_s, vt_hi_s, vt_flag, lost_s;
  assign amp_s   = amp_sync[1];
  assign vt_lo_s = lo_sync[1];
  assign vt_hi_s = hi_sync[1];
  assign vt_flag = vt_lo_s | vt_hi_s;
  assign lost_s  = lost_sync[1];

  always_comb
    for (int i = 0; i < 8; i++) fb_binary[i] = ^(gray_sync >> i);

  // registers and state
  state_t     state, state_n;
  logic       pd_reg, stby_reg, out_mode_q, out_force_q;
  logic       band_manual, icp_manual, trim_manual;
  logic [3:0] band_q, band_n;
  logic [4:0] trim_q, trim_n;
  logic [2:0] icp_reg;
  logic [2:0] step, step_n;
  logic [7:0] dwell, dwell_n;
  logic [10:0] timer;
  logic [7:0] win, count_start;
  logic       win_bad, good, good_n, stepped, stepped_n, warm, warm_n, restart;
  logic       locked_q, locked_n, lol_q, lol_n, lol_set, cal_fail_q, cal_fail_n;
  logic       ldo_en_q, vco_en_q, bias_fast_q, cp_en_q, vt_pre_q, out_on_q;
  logic [3:0] band_out_q, band_out_n;
  logic [4:0] trim_out_q, trim_out_n;
  logic [2:0] icp_out_q;

  logic pd_now, win_end, count_ok, count_fast, count_dead, write_ctrl;
  logic [7:0] count;
  logic [4:0] trim_result;
  logic [3:0] band_result;

  assign pd_now     = pd_sync[1] | pd_reg;
  assign win_end    = win == WIN_LAST;
  assign count      = fb_now - count_start;
  assign count_ok   = count == COUNT_W - 8'd1 || count == COUNT_W || count == COUNT_W + 8'd1;
  assign count_fast = count > COUNT_W;
  assign count_dead = count < COUNT_DEAD;
  assign write_ctrl = wr_en && wr_addr == 2'd0;

  function automatic logic [2:0] icp_of(input logic [3:0] b);
    return ICP_TABLE[3 * int'(b) +: 3];
  endfunction

  function automatic logic [4:0] with_margin(input logic [4:0] code);
    return code > 5'd29 ? 5'd31 : code + 5'd2;
  endfunction

  always_comb begin
    state_n    = state;
    step_n     = step;
    band_n     = band_q;
    trim_n     = trim_q;
    dwell_n    = dwell == 8'hff ? dwell : dwell + 8'd1;
    good_n     = good;
    stepped_n  = stepped;
    warm_n     = warm;
    locked_n   = locked_q;
    lol_set    = 1'b0;
    cal_fail_n = cal_fail_q;
    restart    = lost_s;

    trim_result = trim_q | (amp_s ? 5'd0 : 5'd1 << step);
    band_result = band_q | (count_fast ? 4'd1 << step[1:0] : 4'd0);

    unique case (state)
      S_OFF: begin
        locked_n = 1'b0;
        warm_n   = 1'b0;
        if (!band_manual) band_n = 4'd8;
        if (!trim_manual) trim_n = 5'd31;
        state_n = S_LDO;
      end

      S_LDO:
        if (dwell == LDO_LAST) state_n = S_START;

      S_START:
        if (amp_s) begin
          if (!trim_manual && warm)       state_n = S_CHECK;
          else if (!trim_manual)          state_n = S_TRIM;
          else if (!warm && !band_manual) state_n = S_BAND;
          else                            state_n = S_CLOSE;
        end else if (dwell == START_LAST) begin
          state_n = S_FAIL;
        end

      S_CHECK:
        if (dwell == TRIM_LAST) begin
          if (amp_s) state_n = S_CLOSE;
          else       state_n = S_TRIM;
        end

      // lowest code with amp_ok high: each step tries the top code with this bit clear
      S_TRIM:
        if (dwell == TRIM_LAST) begin
          dwell_n = '0;
          if (step == 3'd0) begin
            trim_n = with_margin(trim_result);
            if (warm || band_manual) state_n = S_CLOSE;
            else                     state_n = S_BAND;
          end else begin
            trim_n = trim_result;
            step_n = step - 3'd1;
          end
        end

      // lowest band whose count is not fast, so a higher code adds capacitance
      S_BAND:
        if (win_end) begin
          if (count_dead) begin
            state_n = S_FAIL;
          end else begin
            band_n = band_result;
            if (step == 3'd0) state_n = S_CLOSE;
            else              step_n = step - 3'd1;
          end
        end

      S_CLOSE: begin
        if (win_end) begin
          good_n = count_ok && !win_bad;
          if (good && good_n) state_n = S_LOCKED;
        end
        if (state_n == S_CLOSE) begin
          if (timer == FAIL_LAST) begin
            state_n = S_FAIL;
          end else if (dwell >= STEP_LAST && vt_flag) begin
            // vtune low means the band is too fast: step to the next code up
            if (!stepped && !band_manual && (vt_lo_s ? band_q != 4'd15 : band_q != 4'd0)) begin
              band_n    = vt_lo_s ? band_q + 4'd1 : band_q - 4'd1;
              stepped_n = 1'b1;
              dwell_n   = '0;
              good_n    = 1'b0;
              restart   = 1'b1;
            end else begin
              state_n = S_FAIL;
            end
          end
        end
      end

      // a fault restarts the window, so the two clean windows of a relock count from its end
      S_LOCKED:
        if (vt_flag || !amp_s || lost_s) begin
          locked_n = 1'b0;
          lol_set  = 1'b1;
          good_n   = 1'b0;
          restart  = 1'b1;
        end else if (win_end) begin
          if (count_ok && !win_bad) begin
            good_n = 1'b1;
            if (good) locked_n = 1'b1;
          end else begin
            locked_n = 1'b0;
            lol_set  = 1'b1;
            good_n   = 1'b0;
          end
        end

      S_STANDBY:
        if (!stby_reg) state_n = S_LDO;

      S_FAIL:
        cal_fail_n = 1'b1;

      default:
        state_n = S_OFF;
    endcase

    if (stby_reg && state_n != S_OFF && state_n != S_STANDBY) state_n = S_STANDBY;
    if (pd_now) state_n = S_OFF;

    if (state_n != state) begin
      dwell_n = '0;
      restart = 1'b1;
      good_n  = 1'b0;
      unique case (state_n)
        S_LDO: cal_fail_n = 1'b0;
        S_TRIM: begin
          trim_n = '0;
          step_n = 3'd4;
        end
        S_BAND: begin
          band_n = '0;
          step_n = 3'd3;
        end
        S_CLOSE: stepped_n = 1'b0;
        S_LOCKED: begin
          locked_n = 1'b1;
          warm_n   = 1'b1;
        end
        default: ;
      endcase
      if (state_n != S_LOCKED) locked_n = 1'b0;
    end

    lol_n = lol_set || (lol_q && !(write_ctrl && wr_data[4]));

    if (wr_en && wr_addr == 2'd1) band_n = wr_data[3:0];
    if (wr_en && wr_addr == 2'd3) trim_n = wr_data[4:0];

    band_out_n = band_n;
    trim_out_n = trim_n;
    if (!(wr_en && wr_addr == 2'd1 ? wr_data[4] : band_manual) && state_n == S_BAND)
      band_out_n = band_n | ((4'd1 << step_n[1:0]) - 4'd1);
    if (!(wr_en && wr_addr == 2'd3 ? wr_data[5] : trim_manual)) begin
      if (state_n == S_START)     trim_out_n = 5'd31;
      else if (state_n == S_TRIM) trim_out_n = trim_n | ((5'd1 << step_n) - 5'd1);
    end
  end

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      state       <= S_OFF;
      pd_reg      <= 1'b0;
      stby_reg    <= 1'b0;
      out_mode_q  <= 1'b0;
      out_force_q <= 1'b0;
      band_manual <= 1'b0;
      icp_manual  <= 1'b0;
      trim_manual <= 1'b0;
      band_q      <= 4'd8;
      trim_q      <= 5'd31;
      icp_reg     <= icp_of(4'd8);
      step        <= '0;
      dwell       <= '0;
      timer       <= '0;
      win         <= '0;
      win_bad     <= 1'b0;
      count_start <= '0;
      good        <= 1'b0;
      stepped     <= 1'b0;
      warm        <= 1'b0;
      locked_q    <= 1'b0;
      lol_q       <= 1'b0;
      cal_fail_q  <= 1'b0;
      ldo_en_q    <= 1'b0;
      vco_en_q    <= 1'b0;
      bias_fast_q <= 1'b0;
      cp_en_q     <= 1'b0;
      vt_pre_q    <= 1'b0;
      out_on_q    <= 1'b0;
      band_out_q  <= 4'd8;
      trim_out_q  <= 5'd31;
      icp_out_q   <= icp_of(4'd8);
    end else begin
      state      <= state_n;
      band_q     <= band_n;
      trim_q     <= trim_n;
      step       <= step_n;
      dwell      <= dwell_n;
      good       <= good_n;
      stepped    <= stepped_n;
      warm       <= warm_n;
      locked_q   <= locked_n;
      lol_q      <= lol_n;
      cal_fail_q <= cal_fail_n;

      if (state_n != state)      timer <= '0;
      else if (timer != 11'h7ff) timer <= timer + 11'd1;

      // count windows, idle while the reference is lost
      if (restart) begin
        win     <= '0;
        win_bad <= 1'b0;
      end else begin
        win <= win_end ? '0 : win + 8'd1;
        if (win == WIN_START) begin
          count_start <= fb_now;
          win_bad     <= 1'b0;
        end else begin
          win_bad <= win_bad | (vt_flag & (state == S_CLOSE || state == S_LOCKED));
        end
      end

      if (wr_en) begin
        unique case (wr_addr)
          2'd0: begin
            pd_reg      <= wr_data[0];
            stby_reg    <= wr_data[1];
            out_mode_q  <= wr_data[2];
            out_force_q <= wr_data[3];
          end
          2'd1: band_manual <= wr_data[4];
          2'd2: begin
            icp_reg    <= wr_data[2:0];
            icp_manual <= wr_data[3];
          end
          2'd3: trim_manual <= wr_data[5];
        endcase
      end

      ldo_en_q    <= state_n != S_OFF;
      vco_en_q    <= !(state_n == S_OFF || state_n == S_LDO || state_n == S_STANDBY);
      bias_fast_q <= state_n == S_START || state_n == S_CHECK || state_n == S_TRIM;
      cp_en_q     <= state_n == S_CLOSE || state_n == S_LOCKED;
      vt_pre_q    <= !(state_n == S_OFF || state_n == S_CLOSE || state_n == S_LOCKED);
      out_on_q    <= state_n == S_LOCKED;
      band_out_q  <= band_out_n;
      trim_out_q  <= trim_out_n;
      icp_out_q   <= (wr_en && wr_addr == 2'd2 ? wr_data[3] : icp_manual)
                     ? (wr_en && wr_addr == 2'd2 ? wr_data[2:0] : icp_reg)
                     : icp_of(band_out_n);
    end

  // outputs: pd and a lost reference act without clk, and the output runs on through lol once locked
  logic pd_any, unused_data;
  assign pd_any      = pd_pin | pd_reg;
  assign unused_data = ^wr_data[7:6];

  assign ldo_en    = ldo_en_q & ~pd_any;
  assign bias_fast = bias_fast_q & ~pd_any;
  assign vco_en    = vco_en_q & ~pd_any;
  assign cp_en     = cp_en_q & ~pd_any & ~ref_lost;
  assign vt_pre    = vt_pre_q & ~pd_any;
  assign trim      = trim_out_q;
  assign band      = band_out_q;
  assign icp       = icp_out_q;
  assign out_mode  = out_mode_q;
  assign locked    = locked_q & ~ref_lost & ~pd_any;
  assign lol       = lol_q | (ref_lost & locked_q);
  assign out_en    = ~pd_any & (out_on_q | (out_force_q & vco_en_q));
  assign cal_fail  = cal_fail_q;

endmodule
