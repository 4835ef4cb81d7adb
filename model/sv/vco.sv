`timescale 1ps/1fs

// tank phase integrator, one event a half cycle
module vco (
  input  logic       en,
  input  logic [3:0] band,
  input  logic [4:0] trim,
  input  real        vtune,
  input  real        amp_scale,
  output logic       ck,
  output real        f_hz,
  output real        amp
);
  localparam real COIL_Q = 10.0;
  localparam real AMP_FLOOR = 0.05;
  // vtune span of the tank fit's points
  localparam real FIT_LOW = 0.3;
  localparam real FIT_HIGH = 0.9;

  real l_h, c_fixed, c_lsb, amp_tau_s, start_s;
  real c_var[4];
  real amp_v[32];
  real next_edge, last_update, target;
  bit  running, sustained;

  function automatic real varactor(input real v);
    return c_var[0] + v * (c_var[1] + v * (c_var[2] + v * c_var[3]));
  endfunction

  function automatic real varactor_slope(input real v);
    real slope;
    slope = c_var[1] + v * (2.0 * c_var[2] + 3.0 * v * c_var[3]);
    return slope < 0.0 ? slope : 0.0;
  endfunction

  // the cubic holds only over the fitted points, so it is carried on with its end slope outside them, never rising
  function automatic real frequency(input logic [3:0] code, input real v);
    real clamped, c_tune, c;
    clamped = v < 0.0 ? 0.0 : (v > 1.2 ? 1.2 : v);
    if (clamped > FIT_HIGH)
      c_tune = varactor(FIT_HIGH) + (clamped - FIT_HIGH) * varactor_slope(FIT_HIGH);
    else if (clamped < FIT_LOW)
      c_tune = varactor(FIT_LOW) + (clamped - FIT_LOW) * varactor_slope(FIT_LOW);
    else
      c_tune = varactor(clamped);
    c = c_fixed + code * c_lsb + c_tune;
    return 1.0 / (2.0 * 3.141592653589793 * $sqrt(l_h * c));
  endfunction

  // builds towards the code's amplitude while sustained, else rings down at the coil's Q
  task automatic settle_amplitude(input bit held);
    real dt;
    dt = ($realtime - last_update) * 1e-12;
    last_update = $realtime;
    if (held) begin
      target = amp_v[trim] * amp_scale;
      amp = target + (amp - target) * $exp(-dt / amp_tau_s);
    end else begin
      amp = amp * $exp(-dt * 3.141592653589793 * f_hz / COIL_Q);
    end
  endtask

  initial begin
    string name;
    last_update = 0.0;
    if (!$value$plusargs("vco.l_h=%f", l_h)) $fatal(1, "missing parameter vco.l_h");
    if (!$value$plusargs("vco.c_fixed_f=%f", c_fixed)) $fatal(1, "missing parameter vco.c_fixed_f");
    if (!$value$plusargs("vco.c_lsb_f=%f", c_lsb)) $fatal(1, "missing parameter vco.c_lsb_f");
    if (!$value$plusargs("vco.amp_tau_s=%f", amp_tau_s)) $fatal(1, "missing parameter vco.amp_tau_s");
    if (!$value$plusargs("vco.start_s=%f", start_s)) $fatal(1, "missing parameter vco.start_s");
    for (int i = 0; i < 4; i++) begin
      name = $sformatf("vco.c_var_f.%0d=%%f", i);
      if (!$value$plusargs(name, c_var[i])) $fatal(1, "missing parameter vco.c_var_f.%0d", i);
    end
    for (int i = 0; i < 32; i++) begin
      name = $sformatf("vco.amp_v.%0d=%%f", i);
      if (!$value$plusargs(name, amp_v[i])) $fatal(1, "missing parameter vco.amp_v.%0d", i);
    end
    f_hz = frequency(band, vtune);
  end

  // the tank starts start_s after enable at a code that can sustain it, and stops once it has rung down
  always begin
    ck = 1'b0;
    amp = 0.0;
    running = 1'b0;
    wait (en && amp_v[trim] > 0.0);
    #(start_s * 1e12);
    if (en && amp_v[trim] > 0.0) begin
      last_update = $realtime;
      next_edge = $realtime;
      running = 1'b1;
      while (running) begin
        f_hz = frequency(band, vtune);
        next_edge += 0.5e12 / f_hz;
        #(next_edge - $realtime);
        sustained = en && amp_v[trim] > 0.0;
        settle_amplitude(sustained);
        if (!sustained && amp < AMP_FLOOR) running = 1'b0;
        else ck = ~ck;
      end
    end
  end
endmodule
