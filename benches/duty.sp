duty cycle at the 3 GHz output, vcobuf to odiv to obuf into the adc switch

* vddo is a 1.0 V source until the ldo joins this bench
* other tank loads (feedback vcobuf, pkdet) are taken as part of the tank capacitance
.param fvco = 6.12e9
.param amp = 0.4
.param ltank = 1n
.param ctank = {1 / ((2 * 3.14159265 * fvco) ** 2 * ltank)}

vdd vdd 0 {vdd}
vss vss 0 0
vddo vddo 0 1.0

* supply ammeters per block
vibuf vddo vddbuf 0
vidiv vddo vdddiv 0
viout vddo vddout 0

* vco tank, 200 ohm a side gives q of about 10 at 1 nH differential
vtp sp vss sin(1.0 {amp} {fvco})
vtn sn vss sin(1.0 {-amp} {fvco})
rtp sp tp 200
rtn sn tn 200
lt tp tn {ltank}
ct tp tn {ctank}

xbuf vddbuf vss tp tn ck vcobuf
xdiv vdddiv vss ck vss vdd o odiv
xout vddout vss o vdd out obuf
cadc out vss 150f

.control
set num_threads = 1
tran 0.8p 12n 0 0.8p

* duty of 12 output cycles after 7 ns of settling
let duty_min_pct = 100
let duty_max_pct = 0
let k = 0
while k < 12
  let k = k + 1
  meas tran trise_k when v(out)=0.5 rise=$&k from=7n
  meas tran tfall_k when v(out)=0.5 fall=1 from=$&trise_k
  let kn = k + 1
  meas tran tnext_k when v(out)=0.5 rise=$&kn from=7n
  let duty = 100 * (tfall_k - trise_k) / (tnext_k - trise_k)
  if duty < duty_min_pct
    let duty_min_pct = duty
  end
  if duty > duty_max_pct
    let duty_max_pct = duty
  end
end

meas tran t10 when v(out)=0.1 rise=2 from=7n
meas tran t90 when v(out)=0.9 rise=1 from=$&t10
let out_rise_ps = (t90 - t10) * 1e12

meas tran ibuf avg i(vibuf) from=7n to=12n
meas tran idiv avg i(vidiv) from=7n to=12n
meas tran iout avg i(viout) from=7n to=12n
let power_vcobuf_mw = ibuf * 1e3
let power_odiv_mw = idiv * 1e3
let power_obuf_mw = iout * 1e3
let power_mw = power_vcobuf_mw + power_odiv_mw + power_obuf_mw

echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "out_rise_ps = $&out_rise_ps"
echo "power_mw = $&power_mw"
echo "power_vcobuf_mw = $&power_vcobuf_mw"
echo "power_odiv_mw = $&power_odiv_mw"
echo "power_obuf_mw = $&power_obuf_mw"
.endc

.end
