vtmon bench: thresholds on slow ramps, hysteresis, input capacitance and supply current

* bias block for vlo and vhi, trim code 31
vsup vdd 0 dc {vdd}
xbias vdd 0 vdd vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the bias ladder's resistors leave singular matrices in gmin stepping at ss, ff and 125 C
* without a shunt to ground (1 pA a node at most)
.option rshunt=1e12

* ramp 0.3 to 0.9 V and back through the filter's 6k, 5 mV/us within 50 mV of each threshold
* 5 fF on each flag stands for a synchroniser input
vmon vddm 0 dc {vdd}
vramp ramp 0 pwl(0 0.3 5u 0.3 10u 0.35 30u 0.45 40u 0.75 60u 0.85 65u 0.9
+ 70u 0.9 75u 0.85 95u 0.75 105u 0.45 125u 0.35 130u 0.3)
rramp ramp vtune 6k
xmon vddm 0 vtune vlo vhi vt_lo vt_hi vtmon
clo vt_lo 0 5f
chi vt_hi 0 5f

* input admittance at nine levels, each at least 50 mV from a threshold
* because at the latch's fold the small-signal value has no bound
vc1 c1 0 dc 0.3 ac 1
rc1 c1 in1 6k
xc1 vdd 0 in1 vlo vhi lo1 hi1 vtmon
clo1 lo1 0 5f
chi1 hi1 0 5f
vc2 c2 0 dc 0.35 ac 1
rc2 c2 in2 6k
xc2 vdd 0 in2 vlo vhi lo2 hi2 vtmon
clo2 lo2 0 5f
chi2 hi2 0 5f
vc3 c3 0 dc 0.45 ac 1
rc3 c3 in3 6k
xc3 vdd 0 in3 vlo vhi lo3 hi3 vtmon
clo3 lo3 0 5f
chi3 hi3 0 5f
vc4 c4 0 dc 0.5 ac 1
rc4 c4 in4 6k
xc4 vdd 0 in4 vlo vhi lo4 hi4 vtmon
clo4 lo4 0 5f
chi4 hi4 0 5f
vc5 c5 0 dc 0.6 ac 1
rc5 c5 in5 6k
xc5 vdd 0 in5 vlo vhi lo5 hi5 vtmon
clo5 lo5 0 5f
chi5 hi5 0 5f
vc6 c6 0 dc 0.7 ac 1
rc6 c6 in6 6k
xc6 vdd 0 in6 vlo vhi lo6 hi6 vtmon
clo6 lo6 0 5f
chi6 hi6 0 5f
vc7 c7 0 dc 0.75 ac 1
rc7 c7 in7 6k
xc7 vdd 0 in7 vlo vhi lo7 hi7 vtmon
clo7 lo7 0 5f
chi7 hi7 0 5f
vc8 c8 0 dc 0.85 ac 1
rc8 c8 in8 6k
xc8 vdd 0 in8 vlo vhi lo8 hi8 vtmon
clo8 lo8 0 5f
chi8 hi8 0 5f
vc9 c9 0 dc 0.9 ac 1
rc9 c9 in9 6k
xc9 vdd 0 in9 vlo vhi lo9 hi9 vtmon
clo9 lo9 0 5f
chi9 hi9 0 5f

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

ac lin 1 1meg 1meg
set cin_max = 0
foreach k 1 2 3 4 5 6 7 8 9
  let cin_now = imag(-i(vc$k)/v(in$k))/(2*pi*1meg)*1e15
  if cin_now > $cin_max
    set cin_max = "$&cin_now"
  end
end
let cin_mid = imag(-i(vc5)/v(in5))/(2*pi*1meg)*1e15
echo "cin_mid_ff = $&cin_mid"
echo "cin_max_ff = $cin_max"

tran 20n 130u 0 50n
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
