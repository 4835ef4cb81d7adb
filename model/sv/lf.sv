`timescale 1ps/1fs

// Third-order filter solved exactly between events. The nodes are C1 behind R1 (0), vcp on C2 (1) and vtune on
// C3 (2). With y = sqrt(C) v the network is dy/dt = -S y + j, S symmetric, so each mode of S decays on its own.
// pre ties vcp and vtune to vmid through the precharge switches, which changes S, so both forms are kept.
module lf (
  input  logic pre,
  input  logic sample,
  input  logic changed,
  input  real  i_cp,
  output real  vcp,
  output real  vtune
);
  localparam real VMID = 0.6;
  localparam real VDD = 1.2;
  localparam real R_PRE_VCP = 3.0e3;
  localparam real R_PRE_VTUNE = 6.0e3;

  real r1, c1, c2, r3, c3;
  real cap[3], root[3];
  real lambda[2][3];
  real modes[2][3][3];
  real v[3];
  real i_hold, last;
  bit  pre_hold;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic decompose(input int form);
    real g[3][3], a[3][3], rot[3][3], tmp[3][3], vec[3][3];
    real theta, t, c, s;
    int p, q;
    for (int i = 0; i < 3; i++)
      for (int k = 0; k < 3; k++) g[i][k] = 0.0;
    g[0][0] = 1.0 / r1;
    g[0][1] = -1.0 / r1;
    g[1][0] = -1.0 / r1;
    g[1][1] = 1.0 / r1 + 1.0 / r3 + (form == 1 ? 1.0 / R_PRE_VCP : 0.0);
    g[1][2] = -1.0 / r3;
    g[2][1] = -1.0 / r3;
    g[2][2] = 1.0 / r3 + (form == 1 ? 1.0 / R_PRE_VTUNE : 0.0);
    for (int i = 0; i < 3; i++)
      for (int k = 0; k < 3; k++) begin
        a[i][k] = g[i][k] / (root[i] * root[k]);
        vec[i][k] = (i == k) ? 1.0 : 0.0;
      end

    // cyclic jacobi, a 3 by 3 converges in a few sweeps
    for (int sweep = 0; sweep < 12; sweep++)
      for (int pair = 0; pair < 3; pair++) begin
        p = pair == 2 ? 1 : 0;
        q = pair == 0 ? 1 : 2;
        if (magnitude(a[p][q]) > 1e-30 * (magnitude(a[p][p]) + magnitude(a[q][q]))) begin
          theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
          t = (theta >= 0.0 ? 1.0 : -1.0) / (magnitude(theta) + $sqrt(theta * theta + 1.0));
          c = 1.0 / $sqrt(t * t + 1.0);
          s = t * c;
          for (int i = 0; i < 3; i++)
            for (int k = 0; k < 3; k++) rot[i][k] = (i == k) ? 1.0 : 0.0;
          rot[p][p] = c;
          rot[q][q] = c;
          rot[p][q] = s;
          rot[q][p] = -s;
          for (int i = 0; i < 3; i++)
            for (int k = 0; k < 3; k++) begin
              tmp[i][k] = 0.0;
              for (int m = 0; m < 3; m++) tmp[i][k] += a[i][m] * rot[m][k];
            end
          for (int i = 0; i < 3; i++)
            for (int k = 0; k < 3; k++) begin
              a[i][k] = 0.0;
              for (int m = 0; m < 3; m++) a[i][k] += rot[m][i] * tmp[m][k];
            end
          for (int i = 0; i < 3; i++)
            for (int k = 0; k < 3; k++) begin
              tmp[i][k] = 0.0;
              for (int m = 0; m < 3; m++) tmp[i][k] += vec[i][m] * rot[m][k];
            end
          vec = tmp;
        end
      end
    for (int k = 0; k < 3; k++) begin
      lambda[form][k] = a[k][k] < 0.0 ? 0.0 : a[k][k];
      for (int i = 0; i < 3; i++) modes[form][i][k] = vec[i][k];
    end
  endtask

  // (1 - exp(-x)) / x, with its series near zero for the charge-holding mode
  function automatic real relax(input real x);
    if (x < 1e-6) return 1.0 - x / 2.0;
    return (1.0 - $exp(-x)) / x;
  endfunction

  task automatic advance();
    real dt, i_eff, y[3], j[3], w, beta, x;
    int form;
    dt = ($realtime - last) * 1e-12;
    last = $realtime;
    if (dt <= 0.0) return;
    form = pre_hold ? 1 : 0;

    // the pump runs out of headroom at the rails
    i_eff = i_hold;
    if ((v[1] <= 0.0 && i_eff < 0.0) || (v[1] >= VDD && i_eff > 0.0)) i_eff = 0.0;

    j[0] = 0.0;
    j[1] = (i_eff + (pre_hold ? VMID / R_PRE_VCP : 0.0)) / root[1];
    j[2] = (pre_hold ? VMID / R_PRE_VTUNE : 0.0) / root[2];
    for (int i = 0; i < 3; i++) y[i] = 0.0;
    for (int k = 0; k < 3; k++) begin
      w = 0.0;
      beta = 0.0;
      for (int i = 0; i < 3; i++) begin
        w += modes[form][i][k] * root[i] * v[i];
        beta += modes[form][i][k] * j[i];
      end
      x = lambda[form][k] * dt;
      w = w * $exp(-x) + beta * dt * relax(x);
      for (int i = 0; i < 3; i++) y[i] += modes[form][i][k] * w;
    end
    for (int i = 0; i < 3; i++) v[i] = y[i] / root[i];
    vcp = v[1];
    vtune = v[2];
  endtask

  initial begin
    if (!$value$plusargs("lf.r1=%f", r1)) $fatal(1, "missing parameter lf.r1");
    if (!$value$plusargs("lf.c1=%f", c1)) $fatal(1, "missing parameter lf.c1");
    if (!$value$plusargs("lf.c2=%f", c2)) $fatal(1, "missing parameter lf.c2");
    if (!$value$plusargs("lf.r3=%f", r3)) $fatal(1, "missing parameter lf.r3");
    if (!$value$plusargs("lf.c3=%f", c3)) $fatal(1, "missing parameter lf.c3");
    if (r1 <= 0.0 || r3 <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || c3 <= 0.0) $fatal(1, "loop filter values must be positive");
    cap[0] = c1;
    cap[1] = c2;
    cap[2] = c3;
    for (int i = 0; i < 3; i++) begin
      root[i] = $sqrt(cap[i]);
      v[i] = 0.0;
    end
    decompose(0);
    decompose(1);
    vcp = 0.0;
    vtune = 0.0;
    i_hold = 0.0;
    pre_hold = 1'b0;
    last = 0.0;
  end

  always @(pre or sample or changed) begin
    advance();
    i_hold = i_cp;
    pre_hold = pre;
  end
endmodule
