loop filter precharge from 0 V on the bias block and both regulators

* en at power-up, pre through the band search that follows LDO, START and TRIM
.param t_en = 100n
.param t_pre = 4.1u
.param t_band = 4.5u
vsup vdd 0 {vdd}
ven enp 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren enp en 200
vpre prep 0 pwl(0 0 {t_pre} 0 {t_pre + 100p} {vdd} {t_pre + t_band} {vdd} {t_pre + t_band + 100p} 0)
rpre prep pre 200

* bias at trim code 31, its current outputs into the pump and pkdet diodes
xbias vdd 0 en vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regulators on vref, loaded as in lock (5 mA on VDDL, 4.5 mA on VDDO)
xvddl vdd 0 en vref vddl ldo
rvddl vddl 0 200
xvddo vdd 0 en vref vddo ldo
rvddo vddo 0 220

* filter, C1 empty after power-up; the bleed only fixes the operating point (26 ms with C1)
xlf vdd 0 vcp vtune vmid pre lf
cvaractor vtune 0 0.2p
rbleed vcp 0 1g

.control
set num_threads = 1
option method=trap
let t_pre = 4.1e-6
let t_2 = t_pre + 2e-6
let t_4 = t_pre + 4.5e-6
let t_end = t_4 + 0.2e-6
tran 1n $&t_end 0 5n

let t_ref = t_pre - 10e-9
meas tran vmid_0 find v(vmid) at=$&t_ref
meas tran vddl_0 find v(vddl) at=$&t_ref
meas tran vref_0 find v(vref) at=$&t_ref
meas tran vmid_min min v(vmid) from=$&t_pre to=$&t_4
meas tran vddl_max max v(vddl) from=$&t_pre to=$&t_end
meas tran vddl_min min v(vddl) from=$&t_pre to=$&t_end
meas tran vref_max max v(vref) from=$&t_pre to=$&t_end
meas tran vref_min min v(vref) from=$&t_pre to=$&t_end
meas tran su_max max v(xbias.su) from=$&t_pre to=$&t_end
meas tran vtune_2 find v(vtune) at=$&t_2
meas tran vcp_2 find v(vcp) at=$&t_2
meas tran vmid_2 find v(vmid) at=$&t_2
meas tran vtune_4 find v(vtune) at=$&t_4
meas tran vcp_4 find v(vcp) at=$&t_4
meas tran vmid_4 find v(vmid) at=$&t_4
meas tran zero_4 find v(xlf.zero) at=$&t_4

if vmid_0 lt 0.55
  echo "error: vmid only $&vmid_0 V before pre"
end
let vtune_err_2us_mv = 1e3 * (vtune_2 - vmid_2)
let vcp_err_2us_mv = 1e3 * (vcp_2 - vmid_2)
let vtune_err_4us5_mv = 1e3 * (vtune_4 - vmid_4)
let vcp_err_4us5_mv = 1e3 * (vcp_4 - vmid_4)
let c1_err_4us5_mv = 1e3 * (zero_4 - vmid_4)
let vmid_dip_mv = 1e3 * (vmid_0 - vmid_min)
let vddl_dev_mv = 500 * (vddl_max - vddl_min + abs(vddl_max + vddl_min - 2 * vddl_0))
let vref_dev_mv = 500 * (vref_max - vref_min + abs(vref_max + vref_min - 2 * vref_0))
let startup_refire = su_max gt 0.5 * v(vdd)[0]
echo "vmid_v = $&vmid_0"
echo "vtune_err_2us_mv = $&vtune_err_2us_mv"
echo "vcp_err_2us_mv = $&vcp_err_2us_mv"
echo "vtune_err_4us5_mv = $&vtune_err_4us5_mv"
echo "vcp_err_4us5_mv = $&vcp_err_4us5_mv"
echo "c1_err_4us5_mv = $&c1_err_4us5_mv"
echo "vmid_dip_mv = $&vmid_dip_mv"
echo "vddl_dev_mv = $&vddl_dev_mv"
echo "vref_dev_mv = $&vref_dev_mv"
echo "startup_su_max_v = $&su_max"
echo "startup_refire = $&startup_refire"
.endc
.end
