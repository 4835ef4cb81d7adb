feedback divider chain from the vco buffer to the pfd

.include $ROOT/blocks/fbdiv.sp

* the ldo holds vddl at 1.0 V +/- 2 %, taken low at the slow corner and high at the fast one
.param vddl = {1.0 + (vdd - 1.2) / 3}
.param fin = 6e9
.param amp = 0.4

* separate sources so each block's power is read on its own
vbuffer vddl_buf 0 {vddl}
vdivider vddl_div 0 {vddl}
vshifter vdd_sh 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vground vss 0 0

* tank: 0.8 V differential peak about vddl, about 200 ohm a side at resonance
vtankp sp 0 sin({vddl} {amp} {fin})
vtankn sn 0 sin({vddl} {-amp} {fin})
rtankp sp inp 200
rtankn sn inn 200

xbuf vddl_buf vss inp inn ck vcobuf
xdiv vddl_div vdd_sh vss ck fb fbdiv

* the pfd fb input is the load, its reference held low so only fb switches
xpfd vdd_pfd vss vss fb up upb dn dnb pfd

.control
set num_threads = 1
set steps = 40
set settle = 72
set window = 96

foreach f 6.0e9 6.3e9
  alterparam fin = $f
  reset
  let period = 1 / $f
  let tstep = period / $steps
  let tstop = ($settle + $window) * period
  tran $&tstep $&tstop 0 $&tstep
  let v_l = v(vddl_div)[0]
  let v_h = v(vdd_sh)[0]
  let t0 = $settle * period
  let t1 = tstop

  * power over the counting window
  meas tran i_buf avg i(vbuffer) from=$&t0 to=$&t1
  meas tran i_div avg i(vdivider) from=$&t0 to=$&t1
  meas tran i_sh avg i(vshifter) from=$&t0 to=$&t1

  if $f < 6.1e9
    let power_mw_vddl = -(i_div + i_buf) * v_l * 1e3
    let power_mw_vddl_divider = -i_div * v_l * 1e3
    let power_mw_vcobuf = -i_buf * v_l * 1e3
    let power_mw_vdd = -i_sh * v_h * 1e3
    echo "power_mw_vddl = $&power_mw_vddl"
    echo "power_mw_vddl_divider = $&power_mw_vddl_divider"
    echo "power_mw_vcobuf = $&power_mw_vcobuf"
    echo "power_mw_vdd = $&power_mw_vdd"

    * fb edge and its delay from the vco crossing that started it, traced back stage by stage
    let fb_mid = v_h / 2
    let ck_mid = v_l / 2
    let fb_10 = v_h * 0.1
    let fb_90 = v_h * 0.9
    meas tran t_fb when v(fb)=$&fb_mid rise=last
    meas tran fb_rise trig v(fb) val=$&fb_10 rise=last targ v(fb) val=$&fb_90 rise=last
    meas tran t_by8 when v(xdiv.by8)=$&ck_mid rise=last to=$&t_fb
    meas tran t_by4 when v(xdiv.by4)=$&ck_mid rise=last to=$&t_by8
    meas tran t_ck when v(ck)=$&ck_mid rise=last to=$&t_by4
    let t_ck_early = t_ck - period
    meas tran t_vco when v(inn)=v(inp) rise=last from=$&t_ck_early to=$&t_ck
    let delay_ps = (t_fb - t_vco) * 1e12
    let fb_rise_ps = fb_rise * 1e12
    echo "delay_ps = $&delay_ps"
    echo "fb_rise_ps = $&fb_rise_ps"
  end

  * vco cycles per fb cycle, from rising edges counted over the window
  linearize v(inp) v(inn) v(fb) v(vdd_sh)
  let v_h = v(vdd_sh)[0]
  let n0 = $settle * $steps
  let n1 = n0 + $window * $steps
  let diff_w = v(inp)[$&n0, $&n1] - v(inn)[$&n0, $&n1]
  let fb_w = v(fb)[$&n0, $&n1]
  let m = length(fb_w) - 1
  let k = m - 1
  let vco_up = diff_w gt 0
  let fb_lo = fb_w gt 0.3 * v_h
  let fb_hi = fb_w gt 0.7 * v_h
  let vco_edges = mean((vco_up[1, $&m] - vco_up[0, $&k]) gt 0.5) * m
  let fb_edges = mean((fb_hi[1, $&m] - fb_hi[0, $&k]) gt 0.5) * m
  let fb_edges_lo = mean((fb_lo[1, $&m] - fb_lo[0, $&k]) gt 0.5) * m
  let count_ok = abs(fb_edges - fb_edges_lo) lt 0.5
  let ratio = count_ok * vco_edges / (fb_edges + (fb_edges lt 0.5))
  if $f < 6.1e9
    echo "ratio = $&ratio"
  else
    echo "ratio_6g3 = $&ratio"
  end
  destroy all
end
.endc

.end
