ldo bench: regulation, supply rejection, start-up and load step of the two regulators on one bias block

* supply, and en driven like a logic output
vsup vdd 0 dc {vdd} ac 1
ven enp 0 pulse(0 {vdd} 100n 100p 100p 20u 40u)
ren enp en 200

* bias at trim code 31, its current outputs into the pump and pkdet diodes
xbias vdd 0 en vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VDDL and VDDO regulators; resistors stand in for the VCO and dividers (VDDL, swept 0 to 15 mA)
* and for the output path (VDDO, 4.54 mA)
* The whole pll at tt draws 5.90 mA from VDDL (vco 3.75, vcobuf 1.02, fbdiv 1.14) and 4.54 mA from VDDO
* (vcobuf 1.03, odiv 2.83, obuf 0.68), averaged over 20 to 24 ns of a transistor run at band 6, trim 28.
xvddl vdd 0 en vref vddl ldo
rvddl vddl 0 200
xvddo vdd 0 en vref vddo ldo
rvddo vddo 0 220

* 1 to 15 mA step on VDDL through a kit switch, 1 ns edges
rstep vddl sw 71.4
xsw sw gsw 0 0 sg13_lv_nmos w=200u l=0.13u ng=20 as=40p ad=38p ps=248u pd=207.6u
vsw gsw 0 pulse(0 {vdd} 3u 1n 1n 1.5u 10u)

.control
set num_threads=1
op
set vddv = "$&v(vdd)"
alter @ven[pulse] = [ $vddv $vddv 100n 100p 100p 20u 40u ]
alter vsw dc = 0

* regulation and rejection at 0, 5 and 15 mA, then 15 mA in the 10 mV trough of the supply test
alter rvddl resistance = 1e9
op
let tmp = v(vddl)
set vout_0ma = "$&tmp"
let tmp = v(vref)
set vref_v = "$&tmp"
ac lin 1 10meg 10meg
let tmp = vdb(vddl)
set psrr_0ma = "$&tmp"
alter rvddl resistance = 200
op
let tmp = v(vddl)
set vout_5ma = "$&tmp"
let tmp = (-i(vsup) - v(vddl)/200 - v(vddo)/220)*1e6
set iq = "$&tmp"
ac lin 1 10meg 10meg
let tmp = vdb(vddl)
set psrr_5ma = "$&tmp"
alter rvddl resistance = 169.5
op
ac lin 1 10meg 10meg
let tmp = vdb(vddl)
set psrr_vddl = "$&tmp"
let tmp = vdb(vddo)
set psrr_vddo = "$&tmp"
alter rvddl resistance = 66.67
op
let tmp = v(vddl)
set vout_15ma = "$&tmp"
ac lin 1 10meg 10meg
let tmp = vdb(vddl)
set psrr_15ma = "$&tmp"
alter vsup dc = $vddv - 0.01
op
let tmp = v(vddl)
set vout_trough = "$&tmp"
alter vsup dc = $vddv
echo "vref = $vref_v"
echo "vout_0ma = $vout_0ma"
echo "vout_5ma = $vout_5ma"
echo "vout_15ma = $vout_15ma"
echo "vout_15ma_trough = $vout_trough"
echo "psrr_10mhz_db_0ma = $psrr_0ma"
echo "psrr_10mhz_db_5ma = $psrr_5ma"
echo "psrr_10mhz_db = $psrr_15ma"
echo "psrr_10mhz_db_vddl = $psrr_vddl"
echo "psrr_10mhz_db_vddo = $psrr_vddo"
echo "ldo_bias_idd_ua = $iq"

* start-up from en with 1 mA on VDDL and 4.54 mA on VDDO, then the step on VDDL
alter rvddl resistance = 1k
alter @ven[pulse] = [ 0 $vddv 100n 100p 100p 20u 40u ]
alter @vsw[pulse] = [ 0 $vddv 3u 1n 1n 1.5u 10u ]
tran 0.5n 6u 0 0.5n
meas tran t_en when v(en)=0.6 rise=1
meas tran vl_fin find v(vddl) at=2.95u
meas tran vo_fin find v(vddo) at=2.95u
let dl = abs(v(vddl)/vl_fin - 1)
let do = abs(v(vddo)/vo_fin - 1)
meas tran tl when dl=0.02 cross=last from=0 to=2.95u
meas tran to when do=0.02 cross=last from=0 to=2.95u
meas tran vpeak max v(vddl) from=0 to=2.95u
let startup_us = (max(tl, to) - t_en)*1e6
let startup_peak_v = vpeak
echo "startup_us = $&startup_us"
echo "startup_peak_v = $&startup_peak_v"
meas tran vmin min v(vddl) from=3u to=3.5u
meas tran vstep find v(vddl) at=4.45u
meas tran vmax max v(vddl) from=4.5u to=5u
meas tran vlow find v(vddl) at=5.95u
let droop_mv = (vl_fin - vmin)*1e3
let overshoot_mv = (vmax - vlow)*1e3
let shift_mv = (vl_fin - vstep)*1e3
let dstep = abs(v(vddl) - vstep)
meas tran tset when dstep=0.005 cross=last from=3u to=4.45u
let settle_ns = (tset - 3u)*1e9
echo "load_step_droop_mv = $&droop_mv"
echo "load_step_settle_ns = $&settle_ns"
echo "load_step_shift_mv = $&shift_mv"
echo "load_release_overshoot_mv = $&overshoot_mv"
.endc
.end
