duty cycle at the 3 GHz output, tank to vcobuf, odiv and obuf into the adc switch

* vddo follows the ldo tolerance, 0.98 V at ss and 1.02 V at ff
* the tank carries the other loads in its capacitance
.param vddo_v = {1.0 + (vdd - 1.2) / 3}
.param fvco = 6.12e9
.param amp = 0.4
.param ltank = 1n
.param ctank = {1 / ((2 * 3.14159265 * fvco) ** 2 * ltank)}
.param edge = 50p

vdd vdd 0 {vdd}
vss vss 0 0
vsup vsup 0 {vddo_v}

* supply ammeters
vibuf vsup vddbuf 0
vidiv vsup vdddiv 0
viout vsup vddout 0

* tank, 200 ohm a side, centred on vddl
vtp sp vss sin(1.0 {amp} {fvco})
vtn sn vss sin(1.0 {-amp} {fvco})
rtp sp tp 200
rtn sn tn 200
lt tp tn {ltank}
ct tp tn {ctank}

* logic drives through 1 kohm, divide by 2, enabled after 0.5 ns
vmode modes vss 0
rmode modes mode 1k
ven ens vss pwl(0 0 0.5n 0 {0.5n + edge} {vdd})
ren ens en 1k

xbuf vddbuf vss tp tn ckp ckn vcobuf
xdiv vdddiv vss ckp ckn mode en o stopped odiv
xout vddout vss o stopped out obuf
cadc out vss 150f

.option method=trap
.control
set num_threads = 1
* the divider starts about 2 ns after en at ss, and the coupled first cmos stage then settles within about 6 ns
let tsettle = 10n
let tstop = tsettle + 2.3n
tran 1.6p $&tstop 0 1.6p
meas tran vsupply avg v(vsup) from=0.2n to=0.4n
let half = vsupply / 2

* duty of 6 output cycles after settling, at vddo/2
let duty_min_pct = 100
let duty_max_pct = 0
let failed = 0
let k = 0
while k < 6
  let k = k + 1
  let kn = k + 1
  let trise = -1
  let tfall = -1
  let tnext = -1
  meas tran trise when v(out)=$&half rise=$&k from=$&tsettle
  meas tran tnext when v(out)=$&half rise=$&kn from=$&tsettle
  if trise > 0
    meas tran tfall when v(out)=$&half fall=1 from=$&trise
  end
  if tnext <= trise
    let failed = 1
  end
  if tfall <= trise
    let failed = 1
  end
  if failed = 0
    let duty = 100 * (tfall - trise) / (tnext - trise)
    if duty < duty_min_pct
      let duty_min_pct = duty
    end
    if duty > duty_max_pct
      let duty_max_pct = duty
    end
  end
end

* delay from the input of the first cmos stage (xdiv.ga0, same polarity as out) to out
* every delay lies between 100 ps and 100 ps plus one output period, which picks the right input edge
let tout = 2 / 6.12e9
let delay_sum = 0
let k = 0
while k < 3
  let k = k + 1
  let tor = -1
  let tof = -1
  let tir = -1
  let tif = -1
  meas tran tor when v(out)=$&half rise=$&k from=$&tsettle
  meas tran tof when v(out)=$&half fall=$&k from=$&tsettle
  let tfrom = tor - 100p - tout
  meas tran tir when v(xdiv.ga0)=$&half rise=1 from=$&tfrom
  let tfrom = tof - 100p - tout
  meas tran tif when v(xdiv.ga0)=$&half fall=1 from=$&tfrom
  if tir <= 0
    let failed = 1
  end
  if tif <= 0
    let failed = 1
  end
  let delay_sum = delay_sum + (tor - tir) + (tof - tif)
end
let cmos_delay_ps = delay_sum / 6 * 1e12

let lo = 0.1 * vsupply
let hi = 0.9 * vsupply
meas tran t10 when v(out)=$&lo rise=2 from=$&tsettle
meas tran t90 when v(out)=$&hi rise=1 from=$&t10
let out_rise_ps = (t90 - t10) * 1e12

meas tran ibuf avg i(vibuf) from=$&tsettle to=$&tstop
meas tran idiv avg i(vidiv) from=$&tsettle to=$&tstop
meas tran iout avg i(viout) from=$&tsettle to=$&tstop
let power_vcobuf_mw = ibuf * vsupply * 1e3
let power_odiv_mw = idiv * vsupply * 1e3
let power_obuf_mw = iout * vsupply * 1e3

if failed = 1
  echo "error: fewer than 7 output rising edges after settling, duty not measured"
else
  echo "duty_min_pct = $&duty_min_pct"
  echo "duty_max_pct = $&duty_max_pct"
  echo "cmos_delay_ps = $&cmos_delay_ps"
  echo "out_rise_ps = $&out_rise_ps"
  echo "power_vcobuf_mw = $&power_vcobuf_mw"
  echo "power_odiv_mw = $&power_odiv_mw"
  echo "power_obuf_mw = $&power_obuf_mw"
end
.endc

.end
