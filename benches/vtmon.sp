vtmon bench: thresholds on slow ramps, hysteresis, input capacitance and supply current

* bias block for vlo and vhi, trim code 31
vsup vdd 0 dc {vdd}
xbias vdd 0 vdd vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the bias block's first newton step finds a singular matrix at ss without this guess
.option rshunt=1e12

* ramp 0.3 to 0.9 V and back at 5 mV/us through the filter's 6k
* 5 fF on each flag stands for a synchroniser input
vmon vddm 0 dc {vdd}
vramp ramp 0 pwl(0 0.3 10u 0.3 130u 0.9 140u 0.9 260u 0.3)
rramp ramp vtune 6k
xmon vddm 0 vtune vlo vhi vt_lo vt_hi vtmon
clo vt_lo 0 5f
chi vt_hi 0 5f

* second instance for the input admittance, sampled at least 50 mV from either threshold
* because at the latch's fold the small-signal value has no bound
vcin cin 0 dc 0.6 ac 1
rcin cin vin 6k
xcin vdd 0 vin vlo vhi cin_lo cin_hi vtmon
clo2 cin_lo 0 5f
chi2 cin_hi 0 5f

.control
set num_threads=1
op
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let idd_ua = -i(vmon)*1e6
let power_uw = idd_ua*v(vddm)
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
set vlo_op = "$&vlo_v"
set vhi_op = "$&vhi_v"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"

set cin_max = 0
foreach level 0.3 0.35 0.45 0.5 0.6 0.7 0.75 0.85 0.9
  alter vcin dc = $level
  ac lin 1 1meg 1meg
  let cin_now = imag(-i(vcin)/v(vin))/(2*pi*1meg)*1e15
  if cin_now > $cin_max
    set cin_max = "$&cin_now"
  end
  if $level eq 0.6
    set cin_mid = "$&cin_now"
  end
end
echo "cin_mid_ff = $cin_mid"
echo "cin_max_ff = $cin_max"

tran 20n 260u 0 50n
meas tran vt_hi_rise_v find v(vtune) when v(vt_hi)=0.6 rise=1
meas tran vt_hi_fall_v find v(vtune) when v(vt_hi)=0.6 fall=1
meas tran vt_lo_fall_v find v(vtune) when v(vt_lo)=0.6 fall=1
meas tran vt_lo_rise_v find v(vtune) when v(vt_lo)=0.6 rise=1
let hyst_hi_mv = (vt_hi_rise_v - vt_hi_fall_v)*1e3
let hyst_lo_mv = (vt_lo_fall_v - vt_lo_rise_v)*1e3
let offset_hi_mv = ((vt_hi_rise_v + vt_hi_fall_v)/2 - $vhi_op)*1e3
let offset_lo_mv = ((vt_lo_fall_v + vt_lo_rise_v)/2 - $vlo_op)*1e3
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
.endc
.end
