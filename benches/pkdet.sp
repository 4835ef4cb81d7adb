pkdet bench: amp_ok delay and hold settling after amplitude steps, amplitude threshold on slow ramps

* bias block for vamp and ibpk, trim code 31
vsup vdd 0 dc {vdd}
xbias vdd 0 vdd vdd vdd vdd vdd vdd vref ibcp ibpk_bias vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vib ibpk_bias ibpk dc 0

* the bias ladder's resistors leave singular matrices in gmin stepping without a shunt to ground
.option rshunt=1e12

* tank stand-in: 6 GHz around 1.0 V through 200 ohm a side
* differential peak amplitude in volts: step up, step down, then ramps across the threshold at 0.7 V/us
vam am 0 pwl(0 0 20n 0 20.1n 0.8 140n 0.8 140.1n 0.55 260n 0.55 260.1n 0.64 460n 0.78 660n 0.64)
bp sp 0 v = 1.0 + 0.5*v(am)*sin(2*pi*6e9*time)
bn sn 0 v = 1.0 - 0.5*v(am)*sin(2*pi*6e9*time)
rp sp inp 200
rn sn inn 200

* 5 fF on amp_ok stands for a synchroniser input
vpk vddp 0 dc {vdd}
xpk vddp 0 inp inn vamp ibpk amp_ok pkdet
cok amp_ok 0 5f

.control
set num_threads=1
* 10 ps steps (17 a cycle) move the hold node by 0.4 mV against 3 ps steps
tran 5p 660n 0 10p

meas tran vamp_v avg v(vamp) from=1n to=20n
meas tran idd_a avg i(vpk) from=1n to=20n
meas tran ibpk_a avg i(vib) from=1n to=20n
echo "vamp_v = $&vamp_v"
let idd_ua = -idd_a*1e6
let ibpk_ua = ibpk_a*1e6
let power_uw = (idd_ua + ibpk_ua)*v(vddp)[0]
echo "idd_ua = $&idd_ua"
echo "ibpk_ua = $&ibpk_ua"
echo "power_uw = $&power_uw"

meas tran hold_idle_v avg v(xpk.hs) from=1n to=20n
meas tran hold_ref_v avg v(xpk.hr) from=1n to=20n
meas tran hold_high_v avg v(xpk.hs) from=120n to=140n
meas tran hold_low_v avg v(xpk.hs) from=240n to=260n
echo "hold_idle_v = $&hold_idle_v"
echo "hold_ref_v = $&hold_ref_v"
echo "hold_high_v = $&hold_high_v"
echo "hold_low_v = $&hold_low_v"
let level = hold_high_v + 0.005
meas tran t_hold_up when v(xpk.hs)=$&level fall=1 td=20n
let level = hold_low_v - 0.005
meas tran t_hold_dn when v(xpk.hs)=$&level rise=1 td=140n
meas tran t_ok_up when v(amp_ok)=0.6 rise=1 td=20n
meas tran t_ok_dn when v(amp_ok)=0.6 fall=1 td=140n
let hold_settle_up_ns = (t_hold_up - 20.1n)*1e9
let hold_settle_dn_ns = (t_hold_dn - 140.1n)*1e9
let ok_delay_up_ns = (t_ok_up - 20.1n)*1e9
let ok_delay_dn_ns = (t_ok_dn - 140.1n)*1e9
echo "hold_settle_up_ns = $&hold_settle_up_ns"
echo "hold_settle_dn_ns = $&hold_settle_dn_ns"
echo "ok_delay_up_ns = $&ok_delay_up_ns"
echo "ok_delay_dn_ns = $&ok_delay_dn_ns"
let settle_ns = hold_settle_up_ns
if hold_settle_dn_ns > settle_ns
  let settle_ns = hold_settle_dn_ns
end
if ok_delay_up_ns > settle_ns
  let settle_ns = ok_delay_up_ns
end
if ok_delay_dn_ns > settle_ns
  let settle_ns = ok_delay_dn_ns
end
echo "settle_ns = $&settle_ns"

meas tran amp_rise_v find v(am) when v(amp_ok)=0.6 rise=1 td=261n
meas tran amp_fall_v find v(am) when v(amp_ok)=0.6 fall=1 td=460n
let amp_threshold_v = (amp_rise_v + amp_fall_v)/2
let amp_hyst_mv = (amp_rise_v - amp_fall_v)*1e3
echo "amp_threshold_v = $&amp_threshold_v"
echo "amp_hyst_mv = $&amp_hyst_mv"

* input admittance of inp at 6 GHz over 240 cycles at 0.8 V
linearize v(inp) v(sp)
let window = (time ge 100n) * (time lt 140n)
let phase = 2*pi*6e9*time
let current = (v(sp) - v(inp))/200
let v_re = mean(v(inp)*cos(phase)*window)
let v_im = mean(v(inp)*sin(phase)*window)
let i_re = mean(current*cos(phase)*window)
let i_im = mean(current*sin(phase)*window)
let magnitude = v_re^2 + v_im^2
let g_in = (i_re*v_re + i_im*v_im)/magnitude
let b_in = (i_im*v_re - i_re*v_im)/magnitude
let cin_ff = -b_in/(2*pi*6e9)*1e15
let rin_kohm = 1/g_in/1e3
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc
.end
