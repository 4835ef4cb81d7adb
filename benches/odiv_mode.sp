output divider mode change and enable, vcobuf to odiv to obuf into the adc switch

* vddo is a 1.0 V source until the ldo joins this bench
* mode toggles 8 times, 1.0408 ns apart, so the changes fall at spread phases of the divide-by-4 cycle
.param fvco = 6.12e9
.param amp = 0.4
.param ltank = 1n
.param ctank = {1 / ((2 * 3.14159265 * fvco) ** 2 * ltank)}
.param step = 1.0408n

vdd vdd 0 {vdd}
vss vss 0 0
vddo vddo 0 1.0

vtp sp vss sin(1.0 {amp} {fvco})
vtn sn vss sin(1.0 {-amp} {fvco})
rtp sp tp 200
rtn sn tn 200
lt tp tn {ltank}
ct tp tn {ctank}

* logic drives, 1 kohm and 100 ps edges
vmode modes vss pwl(0 0 6n 0 {6n+100p} {vdd}
+ {6n+step} {vdd} {6n+step+100p} 0
+ {6n+2*step} 0 {6n+2*step+100p} {vdd}
+ {6n+3*step} {vdd} {6n+3*step+100p} 0
+ {6n+4*step} 0 {6n+4*step+100p} {vdd}
+ {6n+5*step} {vdd} {6n+5*step+100p} 0
+ {6n+6*step} 0 {6n+6*step+100p} {vdd}
+ {6n+7*step} {vdd} {6n+7*step+100p} 0)
rmode modes mode 1k
ven ens vss pwl(0 {vdd} 14.5n {vdd} {14.5n+100p} 0 16.5n 0 {16.5n+100p} {vdd})
ren ens en 1k

xbuf vddo vss tp tn ck vcobuf
xdiv vddo vss ck mode en o odiv
xout vddo vss o en out obuf
cadc out vss 150f

.control
set num_threads = 1
tran 0.8p 18n 0 0.8p

* shortest pulse between consecutive 50 % crossings after 5.5 ns
meas tran tend when v(out)=0.5 cross=last from=5.5n
meas tran tlast when v(out)=0.5 cross=1 from=5.5n
let min_pulse_ps = 1e6
let k = 1
while k < 200
  let k = k + 1
  meas tran tnow when v(out)=0.5 cross=$&k from=5.5n
  let width = (tnow - tlast) * 1e12
  if width < min_pulse_ps
    let min_pulse_ps = width
  end
  let tlast = tnow
  if tnow >= tend
    let k = 200
  end
end

* output level while stopped, and restart after enable
meas tran vstop max v(out) from=15.5n to=16.5n
let stop_level_mv = vstop * 1e3
meas tran trestart when v(out)=0.5 rise=1 from=16.5n
let restart_ns = (trestart - 16.5n) * 1e9

echo "min_pulse_ps = $&min_pulse_ps"
echo "stop_level_mv = $&stop_level_mv"
echo "restart_ns = $&restart_ns"
.endc

.end
