duty cycle at the 3 GHz output, a tank at the vco's amplitude on vddl through vcobuf, odiv and obuf into the adc switch, on vddo from its regulator

* benches/duty.py sets full_bias = 0 and takes vref and vddl from an operating point of the bias block and the
* vddl regulator at the corner, with vref's output resistance; with full_bias = 1 both blocks are in this deck
.param full_bias = 1
.param vref_op = 0.5
.param vref_ohm = 24k
.param vddl_op = 1.0

* 0.39 V a side gives 0.75 V differential peak on the loaded tank, inside the 0.74 to 0.78 V of the kept trim
* code over the corners; 0.67 to 0.85 V moves the duty by 0.09 % at ss (doc/notes/duty-input.md)
.param amp = 0.39
.param fvco = 6.12e9
.param ltank = 1n
.param ctank = {1 / ((2 * 3.14159265 * fvco) ** 2 * ltank)}
.param edge = 50p

vdd vdd 0 {vdd}
vss vss 0 0

* supply ammeters
vibuf vddo vddbuf 0
vidiv vddo vdddiv 0
viout vddo vddout 0

* output path, ahead of the other instances so that a seed draws its mismatch as before
xbuf vddbuf vss tp tn ckp ckn vcobuf
xdiv vdddiv vss ckp ckn mode en o stopped odiv
xout vddout vss o stopped out obuf
cadc out vss 150f

* logic drives through 1 kohm, divide by 2, enabled after 0.5 ns
vmode modes vss 0
rmode modes mode 1k
ven ens vss pwl(0 0 0.5n 0 {0.5n + edge} {vdd})
ren ens en 1k
ron vdd on 1k

* tank, 200 ohm a side, centred on vddl
vtp sp vddl sin(0 {amp} {fvco})
vtn sn vddl sin(0 {-amp} {fvco})
rtp sp tp 200
rtn sn tn 200
lt tp tn {ltank}
ct tp tn {ctank}

xldoo vdd vss on vref vddo ldo

.if (full_bias == 1)
xbias vdd vss on on on on on on vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi vss bias
xmcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpk ibpk ibpk vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldol vdd vss on vref vddl ldo
.else
* vref behind its output resistance and the bias block's output capacitor
vvref vrefs vss {vref_op}
rvref vrefs vref {vref_ohm}
xcref vref vss cap_cmim w=75u l=75u
vvddl vddl vss {vddl_op}
.endif

* The path draws more clocked than at the operating point, and the regulator's integrator would take well over
* 40 ns to recover from that step. A kit switch and a resistor, sized and timed by two short runs below, load vddo
* with the difference at the operating point and let go as the path starts, so the regulator starts where the
* clocked path leaves it. The load is off before the duty cycle is measured.
rsink vddo sk 1e9
xsink sk gsk vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
vsk gsks vss pwl(0 {vdd} 1n {vdd} 3n 0)
rsk gsks gsk 1k

.option method=trap rshunt=1e12
.control
set num_threads = 1

* two windows of 4 output cycles after settling
let tsettle = 14n
let tcycle = 2 / 6.12e9
let tstop = tsettle + 9 * tcycle

* clocked less static current of the path (4 to 5 ns against the operating point), and the time of a step of
* that size that would draw the same charge up to 5 ns; the second pass measures with the sink in place, because
* without it vddo sags about 10 mV and the path draws about 0.1 mA less
repeat 2
  tran 10p 5n 0 10p
  meas tran ibuf1 avg i(vibuf) from=4n to=5n
  meas tran idiv1 avg i(vidiv) from=4n to=5n
  meas tran iout1 avg i(viout) from=4n to=5n
  meas tran qbuf1 integ i(vibuf) from=0 to=5n
  meas tran qdiv1 integ i(vidiv) from=0 to=5n
  meas tran qout1 integ i(viout) from=0 to=5n
  let istatic = i(vibuf)[0] + i(vidiv)[0] + i(viout)[0]
  let sink = ibuf1 + idiv1 + iout1 - istatic
  let sink_ma = sink * 1e3
  set sink_text = "$&sink_ma"
  if sink > 1e-5
    let rload = v(vddo)[0] / sink
    alter rsink resistance = $&rload
    let tstep = 5n - (qbuf1 + qdiv1 + qout1 - istatic * 5n) / sink
    let ton = tstep - 0.3n
    let toff = tstep + 0.2n
    let gate = v(vdd)[0]
    set gate = "$&gate"
    set ton = "$&ton"
    set toff = "$&toff"
    alter @vsk[pwl] = [ 0 $gate $ton $gate $toff 0 ]
  end
end

tran 3.2p $&tstop 0 3.2p
meas tran vsupply avg v(vddo) from=0.2n to=0.4n
let half = vsupply / 2

let failed = 0
let duty_min_pct = 100
let duty_max_pct = 0
let window_sum = 0
let drift_sum = 0
let k = 0
while k < 8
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
    if k > 4
      let window_sum = window_sum + duty
      if duty < duty_min_pct
        let duty_min_pct = duty
      end
      if duty > duty_max_pct
        let duty_max_pct = duty
      end
    else
      let drift_sum = drift_sum + duty
    end
  end
end
let duty_drift_pct = (window_sum - drift_sum) / 4

* delay from the input of the first cmos stage (xdiv.ga0, same polarity as out) to out, last window
* every delay lies between 100 ps and 100 ps plus one output period, which picks the right input edge
let delay_sum = 0
let k = 4
while k < 7
  let k = k + 1
  let tor = -1
  let tof = -1
  let tir = -1
  let tif = -1
  meas tran tor when v(out)=$&half rise=$&k from=$&tsettle
  meas tran tof when v(out)=$&half fall=$&k from=$&tsettle
  let tfrom = tor - 100p - tcycle
  meas tran tir when v(xdiv.ga0)=$&half rise=1 from=$&tfrom
  let tfrom = tof - 100p - tcycle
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

meas tran twindow when v(out)=$&half rise=5 from=$&tsettle
let lo = 0.1 * vsupply
let hi = 0.9 * vsupply
meas tran t10 when v(out)=$&lo rise=1 from=$&twindow
meas tran t90 when v(out)=$&hi rise=1 from=$&t10
let out_rise_ps = (t90 - t10) * 1e12

meas tran vddo_mean avg v(vddo) from=$&twindow to=$&tstop
meas tran ibuf avg i(vibuf) from=$&twindow to=$&tstop
meas tran idiv avg i(vidiv) from=$&twindow to=$&tstop
meas tran iout avg i(viout) from=$&twindow to=$&tstop
let tank = v(tp) - v(tn)
meas tran tankmax max tank from=$&twindow to=$&tstop
meas tran tankmin min tank from=$&twindow to=$&tstop
let vddo_v = vddo_mean
let vddl_v = v(vddl)[0]
let tank_peak_v = (tankmax - tankmin) / 2
let power_vcobuf_mw = ibuf * vddo_mean * 1e3
let power_odiv_mw = idiv * vddo_mean * 1e3
let power_obuf_mw = iout * vddo_mean * 1e3

if failed = 1
  echo "error: fewer than 9 output rising edges after settling, duty not measured"
else
  echo "duty_min_pct = $&duty_min_pct"
  echo "duty_max_pct = $&duty_max_pct"
  echo "duty_drift_pct = $&duty_drift_pct"
  echo "cmos_delay_ps = $&cmos_delay_ps"
  echo "out_rise_ps = $&out_rise_ps"
  echo "vddo_v = $&vddo_v"
  echo "vddl_v = $&vddl_v"
  echo "tank_peak_v = $&tank_peak_v"
  echo "sink_ma = $sink_text"
  echo "power_vcobuf_mw = $&power_vcobuf_mw"
  echo "power_odiv_mw = $&power_odiv_mw"
  echo "power_obuf_mw = $&power_obuf_mw"
end
.endc

.end
