output divider mode changes and disables at ten output phases, tank to vcobuf, odiv and obuf into the adc switch

* vddo follows the ldo tolerance
* each case raises mode (divide by 4), lowers it again (divide by 2), then drops en and raises it
* cases are 22 output periods plus a tenth apart, so the ten cases see ten phases of the output
.param vddo_v = {1.0 + (vdd - 1.2) / 3}
.param fvco = 6.12e9
.param amp = 0.4
.param ltank = 1n
.param ctank = {1 / ((2 * 3.14159265 * fvco) ** 2 * ltank)}
.param tout = {2 / fvco}
.param s = {22.1 * tout}
.param t0 = 8n
.param tback = 2.4n
.param toff = 4.8n
.param ton = 6.0n
.param edge = 50p

vdd vdd 0 {vdd}
vss vss 0 0
vsup vddo 0 {vddo_v}

vtp sp vss sin(1.0 {amp} {fvco})
vtn sn vss sin(1.0 {-amp} {fvco})
rtp sp tp 200
rtn sn tn 200
lt tp tn {ltank}
ct tp tn {ctank}

* logic drives through 1 kohm, en first raised at 1.5 ns
* the divider and the coupled first cmos stage settle within about 6 ns at ss, so the first case starts at 8 ns
vmode modes vss pwl(0 0
+ {t0+0*s} 0 {t0+0*s+edge} {vdd} {t0+0*s+tback} {vdd} {t0+0*s+tback+edge} 0
+ {t0+1*s} 0 {t0+1*s+edge} {vdd} {t0+1*s+tback} {vdd} {t0+1*s+tback+edge} 0
+ {t0+2*s} 0 {t0+2*s+edge} {vdd} {t0+2*s+tback} {vdd} {t0+2*s+tback+edge} 0
+ {t0+3*s} 0 {t0+3*s+edge} {vdd} {t0+3*s+tback} {vdd} {t0+3*s+tback+edge} 0
+ {t0+4*s} 0 {t0+4*s+edge} {vdd} {t0+4*s+tback} {vdd} {t0+4*s+tback+edge} 0
+ {t0+5*s} 0 {t0+5*s+edge} {vdd} {t0+5*s+tback} {vdd} {t0+5*s+tback+edge} 0
+ {t0+6*s} 0 {t0+6*s+edge} {vdd} {t0+6*s+tback} {vdd} {t0+6*s+tback+edge} 0
+ {t0+7*s} 0 {t0+7*s+edge} {vdd} {t0+7*s+tback} {vdd} {t0+7*s+tback+edge} 0
+ {t0+8*s} 0 {t0+8*s+edge} {vdd} {t0+8*s+tback} {vdd} {t0+8*s+tback+edge} 0
+ {t0+9*s} 0 {t0+9*s+edge} {vdd} {t0+9*s+tback} {vdd} {t0+9*s+tback+edge} 0)
ven ens vss pwl(0 0 1.5n 0 {1.5n+edge} {vdd}
+ {t0+0*s+toff} {vdd} {t0+0*s+toff+edge} 0 {t0+0*s+ton} 0 {t0+0*s+ton+edge} {vdd}
+ {t0+1*s+toff} {vdd} {t0+1*s+toff+edge} 0 {t0+1*s+ton} 0 {t0+1*s+ton+edge} {vdd}
+ {t0+2*s+toff} {vdd} {t0+2*s+toff+edge} 0 {t0+2*s+ton} 0 {t0+2*s+ton+edge} {vdd}
+ {t0+3*s+toff} {vdd} {t0+3*s+toff+edge} 0 {t0+3*s+ton} 0 {t0+3*s+ton+edge} {vdd}
+ {t0+4*s+toff} {vdd} {t0+4*s+toff+edge} 0 {t0+4*s+ton} 0 {t0+4*s+ton+edge} {vdd}
+ {t0+5*s+toff} {vdd} {t0+5*s+toff+edge} 0 {t0+5*s+ton} 0 {t0+5*s+ton+edge} {vdd}
+ {t0+6*s+toff} {vdd} {t0+6*s+toff+edge} 0 {t0+6*s+ton} 0 {t0+6*s+ton+edge} {vdd}
+ {t0+7*s+toff} {vdd} {t0+7*s+toff+edge} 0 {t0+7*s+ton} 0 {t0+7*s+ton+edge} {vdd}
+ {t0+8*s+toff} {vdd} {t0+8*s+toff+edge} 0 {t0+8*s+ton} 0 {t0+8*s+ton+edge} {vdd}
+ {t0+9*s+toff} {vdd} {t0+9*s+toff+edge} 0 {t0+9*s+ton} 0 {t0+9*s+ton+edge} {vdd})
rmode modes mode 1k
ren ens en 1k

xbuf vddo vss tp tn ckp ckn vcobuf
xdiv vddo vss ckp ckn mode en o stopped odiv
xout vddo vss o stopped out obuf
cadc out vss 150f

.option method=trap
.control
set num_threads = 1
let t0 = 8n
let s = 22.1 * 2 / 6.12e9
let ton = 6.0n
let tstop = t0 + 10 * s + 2n
tran 1.6p $&tstop 0 1.6p
meas tran vsupply avg v(vddo) from=1n to=2n
let half = vsupply / 2

* shortest time between consecutive crossings of out at vddo/2, from 1 ns before the first case
let tstart = t0 - 1n
let tlast = -1
let tend = -1
meas tran tlast when v(out)=$&half cross=1 from=$&tstart
meas tran tend when v(out)=$&half cross=LAST from=$&tstart
let crossings = 0
let min_pulse_ps = 1e6
while tlast < tend
  let tfrom = tlast + 1p
  meas tran tnow when v(out)=$&half cross=1 from=$&tfrom
  let width = (tnow - tlast) * 1e12
  if width < min_pulse_ps
    let min_pulse_ps = width
  end
  let tlast = tnow
  let crossings = crossings + 1
end

* out and stopped in the last 0.3 ns of every disable
let stop_out_max_mv = -1e6
let stopped_min_mv = 1e6
let k = 0
while k < 10
  let ta = t0 + k * s + ton - 0.3n
  let tb = t0 + k * s + ton
  meas tran vout_stop max v(out) from=$&ta to=$&tb
  meas tran vstopped min v(stopped) from=$&ta to=$&tb
  if vout_stop * 1e3 > stop_out_max_mv
    let stop_out_max_mv = vout_stop * 1e3
  end
  if vstopped * 1e3 < stopped_min_mv
    let stopped_min_mv = vstopped * 1e3
  end
  let k = k + 1
end

* running again after the last enable
let tc = t0 + 9 * s + ton + 0.5n
let trun = -1
meas tran trun when v(out)=$&half rise=2 from=$&tc

if crossings < 200
  echo "error: only $&crossings output crossings, the divider did not run through the cases"
else
  if trun < 0
    echo "error: no output after the last enable"
  else
    echo "min_pulse_ps = $&min_pulse_ps"
    echo "mode_cases = 10"
    echo "back_cases = 10"
    echo "disable_cases = 10"
    echo "stop_out_max_mv = $&stop_out_max_mv"
    echo "stopped_min_mv = $&stopped_min_mv"
    echo "crossings = $&crossings"
  end
end
.endc

.end
