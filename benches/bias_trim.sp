bias trim bench: vbm step from code 31 to 16, with the filter in place and bypassed by fast

vsup vdd 0 dc {vdd} ac 1
ven en 0 dc {vdd}

* trim3..trim0 fall at 2 us (code 31 to 16), driven through 200 ohm with 100 ps edges
vstep stp 0 pulse({vdd} 0 2u 100p 100p 10u 20u)
rt0 stp t0 200
rt1 stp t1 200
rt2 stp t2 200
rt3 stp t3 200

* fast low: filter in place
xslow vdd 0 en t0 t1 t2 t3 vdd vref ibcp ibpk vamp vbm_slow vba vbv vmid vlo vhi 0 bias
vmcp ibcp icp 0
xcp icp icp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmpk ibpk ipk 0
xpk ipk ipk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fast high: filter bypassed while trimming
xfast vdd 0 en t0 t1 t2 t3 vdd vref2 icp2 ipk2 vamp2 vbm_fast vba2 vbv2 vmid2 vlo2 vhi2 vdd bias
xcp2 icp2 icp2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk2 ipk2 ipk2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code 0
xzero vdd 0 en 0 0 0 0 0 vref3 icp3 ipk3 vamp3 vbm_zero vba3 vbv3 vmid3 vlo3 vhi3 0 bias
xcp3 icp3 icp3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk3 ipk3 ipk3 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* next-stage gate loads on vbm, vba and vbv (vco pairs, about 50 fF each)
cgm1 vbm_slow 0 50f
cgm2 vbm_fast 0 50f
cga vba 0 50f
cgv vbv 0 50f

.control
set num_threads=1
op
let idd_ua = -i(vsup)*1e6/3
let ibcp_ua = i(vmcp)*1e6
let ibpk_ua = i(vmpk)*1e6
echo "vref = $&v(vref)"
echo "vmid = $&v(vmid)"
echo "vlo = $&v(vlo)"
echo "vhi = $&v(vhi)"
echo "vba = $&v(vba)"
echo "vbv = $&v(vbv)"
echo "vamp = $&v(vamp)"
echo "ibcp_ua = $&ibcp_ua"
echo "ibpk_ua = $&ibpk_ua"
echo "bias_idd_ua = $&idd_ua"
echo "vbm_code31 = $&v(vbm_slow)"
echo "vbm_code0 = $&v(vbm_zero)"
set v31 = "$&v(vbm_slow)"

ac lin 1 10meg 10meg
let rej_vbm = db(v(vbm_slow)/v(xslow.dac))
let rej_vba = db(v(vba)/v(xslow.l11))
let rej_vbv = db(v(vbv)/v(vmid))
let psrr_vref = db(v(vref))
echo "vbm_rejection_10mhz_db = $&rej_vbm"
echo "vba_rejection_10mhz_db = $&rej_vba"
echo "vbv_rejection_10mhz_db = $&rej_vbv"
echo "vref_supply_10mhz_db = $&psrr_vref"

tran 1n 4u 0 1n
meas tran t_step when v(t3)=0.6 fall=1
meas tran vbm16 find v(vbm_slow) at=3.95u
meas tran slow_at find v(vbm_slow) at=2.4u
meas tran fast_at find v(vbm_fast) at=2.4u
meas tran fast_01 find v(vbm_fast) at=2.1u
meas tran fast16 find v(vbm_fast) at=3.95u
let lsb = ($v31 - vbm16)/15
let lsb_mv = lsb*1e3
let res_slow = (slow_at - vbm16)/lsb
let res_fast = (fast_at - fast16)/lsb
let res_fast_01 = (fast_01 - fast16)/lsb
echo "vbm_code16 = $&vbm16"
echo "lsb_mv = $&lsb_mv"
echo "residual_lsb_slow = $&res_slow"
echo "residual_lsb_fast = $&res_fast"
echo "residual_lsb_fast_100ns = $&res_fast_01"
.endc
.end
