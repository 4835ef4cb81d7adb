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

* tank: 0.8 V differential peak about vddl, 200 ohm a side, growing from 2 mV over about six cycles
btankp sp 0 v = {vddl} + {amp} * min(1, 0.005 * exp(time * {fin} / 1.2)) * sin(2 * pi * {fin} * time)
btankn sn 0 v = {vddl} - {amp} * min(1, 0.005 * exp(time * {fin} / 1.2)) * sin(2 * pi * {fin} * time)
rtankp sp inp 200
rtankn sn inn 200

xbuf vddl_buf vss inp inn ckp ckn vcobuf
xdiv vddl_div vdd_sh vss ckp ckn fb fbdiv

* the pfd fb input is the load, its reference held low so only fb switches
xpfd vdd_pfd vss vss fb up upb dn dnb pfd

.control
set num_threads = 1
option method=trap
set steps = 40
set settle = 72
set window = 96

foreach f 6.0e9 6.3e9
  alterparam fin = $f
  reset
  let period = 1 / $f
  let tstep = period / $steps
  let tstop = ($settle + $window + 1) * period
  tran $&tstep $&tstop 0 $&tstep
  let v_l = v(vddl_div)[0]
  let v_h = v(vdd_sh)[0]
  let t0 = $settle * period
  let t1 = ($settle + $window) * period
  if $f < 6.1e9
    set label = ""
  else
    set label = "_6g3"
  end

  * power over the counting window
  meas tran i_buf avg i(vbuffer) from=$&t0 to=$&t1
  meas tran i_div avg i(vdivider) from=$&t0 to=$&t1
  meas tran i_sh avg i(vshifter) from=$&t0 to=$&t1
  let power_mw_vddl = -(i_div + i_buf) * v_l * 1e3
  let power_mw_vddl_divider = -i_div * v_l * 1e3
  let power_mw_vcobuf = -i_buf * v_l * 1e3
  let power_mw_vdd = -i_sh * v_h * 1e3
  echo "power_mw_vddl$label = $&power_mw_vddl"
  echo "power_mw_vddl_divider$label = $&power_mw_vddl_divider"
  echo "power_mw_vcobuf$label = $&power_mw_vcobuf"
  echo "power_mw_vdd$label = $&power_mw_vdd"

  * last fb edge, traced back stage by stage to the tank crossing that started it.
  * Both slaves take their data on the falling crossings of their clocks, and q is
  * the inverse of the second stage output, so falling crossings are followed there.
  let fb_mid = v_h / 2
  let l_mid = v_l / 2
  let fb_10 = v_h * 0.1
  let fb_90 = v_h * 0.9
  meas tran t_fb when v(fb)=$&fb_mid rise=last to=$&t1
  meas tran fb_rise trig v(fb) val=$&fb_10 rise=last targ v(fb) val=$&fb_90 rise=last
  meas tran t_by24 when v(xdiv.by24)=$&l_mid rise=last to=$&t_fb
  meas tran t_by8 when v(xdiv.by8)=$&l_mid rise=last to=$&t_by24
  meas tran t_by4 when v(xdiv.by4)=$&l_mid rise=last to=$&t_by8
  meas tran t_by2 when v(xdiv.xpre.dp)=v(xdiv.xpre.dn) fall=last to=$&t_by4
  meas tran t_by1 when v(xdiv.xpre.bp)=v(xdiv.xpre.bn) fall=last to=$&t_by2
  meas tran t_ck when v(ckp)=v(ckn) fall=last to=$&t_by1
  meas tran t_vco when v(inp)=v(inn) fall=last to=$&t_ck
  let delay_ps = (t_fb - t_vco) * 1e12
  let fb_rise_ps = fb_rise * 1e12
  let prediv_ps = (t_by4 - t_ck) * 1e12
  echo "delay_ps$label = $&delay_ps"
  echo "prediv_delay_ps$label = $&prediv_ps"
  echo "fb_rise_ps$label = $&fb_rise_ps"

  * fb must give one full swing (a rise through 70 % of vdd after a fall through 30 %) per
  * 24 vco cycles over the window, tracked from one fb period before it
  linearize v(fb) v(vdd_sh)
  let v_h = v(vdd_sh)[0]
  let n0 = $settle * $steps + $steps / 4
  let n1 = n0 + $window * $steps
  let lead = 24 * $steps
  let n_start = n0 - lead
  let n_w = n1 - n_start
  let w = v(fb)[$&n_start, $&n1]
  let state = w[0] gt 0.5 * v_h
  let fb_edges = 0
  let i = 1
  while i le n_w
    if state lt 0.5
      if w[i] gt 0.7 * v_h
        let state = 1
        let fb_edges = fb_edges + (i gt lead)
      end
    else
      if w[i] lt 0.3 * v_h
        let state = 0
      end
    end
    let i = i + 1
  end
  if abs(fb_edges - $window / 24) gt 0.5
    echo "error: $&fb_edges full-swing fb edges in $window vco cycles at $f Hz"
  end

  * ratio from the time between the first and fourth fb edges of the window
  setplot tran1
  meas tran t_r1 when v(fb)=$&fb_mid rise=1 from=$&t0
  meas tran t_r4 when v(fb)=$&fb_mid rise=4 from=$&t0
  let ratio = (t_r4 - t_r1) / 3 / period
  echo "ratio$label = $&ratio"
  setplot tran1
  destroy all
end
.endc

.end
