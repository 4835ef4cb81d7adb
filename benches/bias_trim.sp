bias bench: outputs, filter rejection, vbm trim step and start-up from en

vsup vdd 0 dc {vdd} ac 1
ven en 0 dc {vdd}

* static codes 31, 16, 19 and 0, filter in place
xslow vdd 0 en vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm_slow vba vbv vmid vlo vhi 0 bias
vmcp ibcp icp 0
xcp icp icp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmpk ibpk ipk 0
xpk ipk ipk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x16 vdd 0 en 0 0 0 0 vdd vref5 icp5 ipk5 vamp5 vbm16 vba5 vbv5 vmid5 vlo5 vhi5 0 bias
xcp5 icp5 icp5 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk5 ipk5 ipk5 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x19 vdd 0 en vdd vdd 0 0 vdd vref6 icp6 ipk6 vamp6 vbm19 vba6 vbv6 vmid6 vlo6 vhi6 0 bias
xcp6 icp6 icp6 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk6 ipk6 ipk6 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim sequence as pll_ctrl drives it, through 200 ohm with 100 ps edges: fast rises at 0.5 us (START),
* code 31 to 16 at 1.0 us (the first TRIM step), then at 1.4 us fast falls as the final code 19 arrives
vfs fs 0 pwl(0 0 0.5u 0 0.5001u {vdd} 1.4u {vdd} 1.4001u 0)
vlo lo 0 pwl(0 {vdd} 1.0u {vdd} 1.0001u 0 1.4u 0 1.4001u {vdd})
vhi hi 0 pwl(0 {vdd} 1.0u {vdd} 1.0001u 0)
rfs fs fst 200
rt0 lo t0 200
rt1 lo t1 200
rt2 hi t2 200
rt3 hi t3 200
xtrim vdd 0 en t0 t1 t2 t3 vdd vref2 icp2 ipk2 vamp2 vbm_trim vba2 vbv2 vmid2 vlo2 vhi2 fst bias
xcp2 icp2 icp2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk2 ipk2 ipk2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code 0
xzero vdd 0 en 0 0 0 0 0 vref3 icp3 ipk3 vamp3 vbm_zero vba3 vbv3 vmid3 vlo3 vhi3 0 bias
xcp3 icp3 icp3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk3 ipk3 ipk3 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* next-stage gate loads on vbm, vba and vbv (vco pairs, about 50 fF each)
cgm1 vbm_slow 0 50f
cgm2 vbm_trim 0 50f
cga vba 0 50f
cgv vbv 0 50f

* start-up on its own supply: en rises at 100 ns, driven like a logic output, with both
* regulators on vref at 5 mA; fast rises 1.5 us later, as pll_ctrl leaves its LDO state
vsup2 vdd2 0 dc {vdd}
vens ensp 0 pulse(0 {vdd} 100n 100p 100p 20u 40u)
rens ensp ens 200
vfst fstp 0 pwl(0 0 1.6u 0 1.6001u {vdd})
rfst fstp fst4 200
xstart vdd2 0 ens vdd2 vdd2 vdd2 vdd2 vdd2 vref4 icp4 ipk4 vamp4 vbm4 vba4 vbv4 vmid4 vlo4 vhi4 fst4 bias
xcp4 icp4 icp4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk4 ipk4 ipk4 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl1 vdd2 0 ens vref4 vddl4 ldo
rl1 vddl4 0 200
xl2 vdd2 0 ens vref4 vddo4 ldo
rl2 vddo4 0 200
cgm4 vbm4 0 50f
cga4 vba4 0 50f
cgv4 vbv4 0 50f

.control
set num_threads=1
op
let idd_ua = -i(vsup)*1e6/5
let ibcp_ua = i(vmcp)*1e6
let ibpk_ua = i(vmpk)*1e6
echo "vref = $&v(vref)"
echo "vmid = $&v(vmid)"
echo "vlo = $&v(vlo)"
echo "vhi = $&v(vhi)"
echo "vba_v = $&v(vba)"
echo "vbv_v = $&v(vbv)"
echo "vamp = $&v(vamp)"
echo "ibcp_ua = $&ibcp_ua"
echo "ibpk_ua = $&ibpk_ua"
echo "vbm_code31 = $&v(vbm_slow)"
echo "vbm_code0 = $&v(vbm_zero)"
set v31 = "$&v(vbm_slow)"
echo "bias_idd_ua = $&idd_ua"

* vba and vbv over the whole supply range, 1.13 to 1.26 V
dc vsup 1.13 1.26 0.13
let sens_vba = (v(vba)[1] - v(vba)[0])/0.13*0.1*1e3
let sens_vbv = (v(vbv)[1] - v(vbv)[0])/0.13*0.1*1e3
echo "vba_dc_mv_per_100mv = $&sens_vba"
echo "vbv_dc_mv_per_100mv = $&sens_vbv"

ac lin 1 10meg 10meg
let rej_vbm = db(v(vbm_slow)/v(xslow.dac))
let sup_vbm = db(v(vbm_slow))
let rej_vba = db(v(vba))
let rej_vbv = db(v(vbv))
let psrr_vref = db(v(vref))
echo "vbm_rejection_10mhz_db = $&rej_vbm"
echo "vbm_supply_10mhz_db = $&sup_vbm"
echo "vba_supply_10mhz_db = $&rej_vba"
echo "vbv_supply_10mhz_db = $&rej_vbv"
echo "vref_supply_10mhz_db = $&psrr_vref"

tran 2n 20u 0 2n
meas tran v16 find v(vbm16) at=1u
meas tran v19 find v(vbm19) at=1u
let lsb = ($v31 - v16)/15
let lsb_mv = lsb*1e3
echo "vbm_code16 = $&v16"
echo "vbm_code19 = $&v19"
echo "lsb_mv = $&lsb_mv"

* first trim step, 15 lsb down, against the static code 16
meas tran first_350 find v(vbm_trim) at=1.35u
meas tran first_400 find v(vbm_trim) at=1.399u
let res_350 = (first_350 - v16)/lsb
let res_400 = (first_400 - v16)/lsb
echo "first_step_residual_lsb_350ns = $&res_350"
echo "first_step_residual_lsb_400ns = $&res_400"

* final code as fast falls, then the filter alone once hold has fallen
meas tran final_400 find v(vbm_trim) at=1.8u
let res_final = (final_400 - v19)/lsb
echo "final_step_residual_lsb_400ns = $&res_final"
meas tran t_hold when v(xtrim.hold)=0.6 fall=1
let hold_ns = (t_hold - 1.4u)*1e9
echo "hold_after_fast_ns = $&hold_ns"
let t_free = t_hold + 50n
meas tran after_max max v(vbm_trim) from=$&t_free to=20u
meas tran after_min min v(vbm_trim) from=$&t_free to=20u
meas tran vbm_end find v(vbm_trim) at=19.9u
let dev_high = (after_max - v19)/lsb
let dev_low = (v19 - after_min)/lsb
let after_lsb = max(dev_high, dev_low)
let end_lsb = (vbm_end - v19)/lsb
echo "after_hold_max_lsb = $&after_lsb"
echo "after_hold_above_lsb = $&dev_high"
echo "after_hold_below_lsb = $&dev_low"
echo "after_hold_end_lsb = $&end_lsb"

* start-up: last exit from a 2 % band around the value at 3.9 us, from en at 0.6 V
meas tran t_en when v(ens)=0.6 rise=1
meas tran fin_vref find v(vref4) at=3.9u
meas tran fin_vba find v(vba4) at=3.9u
meas tran fin_vbv find v(vbv4) at=3.9u
meas tran fin_vbm find v(vbm4) at=3.9u
let d_vref = abs(v(vref4)/fin_vref - 1)
let d_vba = abs(v(vba4)/fin_vba - 1)
let d_vbv = abs(v(vbv4)/fin_vbv - 1)
let d_vbm = abs(v(vbm4)/fin_vbm - 1)
meas tran x_vref when d_vref=0.02 cross=last from=0 to=3.9u
meas tran x_vba when d_vba=0.02 cross=last from=0 to=3.9u
meas tran x_vbv when d_vbv=0.02 cross=last from=0 to=3.9u
meas tran x_vbm when d_vbm=0.02 cross=last from=0 to=3.9u
meas tran vref_peak max v(vref4) from=0 to=3.9u
let su_vref = (x_vref - t_en)*1e6
let su_vba = (x_vba - t_en)*1e6
let su_vbv = (x_vbv - t_en)*1e6
let su_vbm = (x_vbm - t_en)*1e6
let overshoot = (vref_peak/fin_vref - 1)*100
echo "startup_vref_us = $&su_vref"
echo "startup_vba_us = $&su_vba"
echo "startup_vbv_us = $&su_vbv"
echo "startup_vbm_us = $&su_vbm"
echo "startup_vref_overshoot_pct = $&overshoot"
.endc
.end
