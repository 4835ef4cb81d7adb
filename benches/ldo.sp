ldo bench: regulation, psrr at 10 MHz, start-up and load step, with the bias block as vref

* supply and enable
vsup vdd 0 dc {vdd} ac 1
ven enp 0 pulse(0 {vdd} 100n 100p 100p 20u 40u)
ren enp en 200

* bias, trim code 31
xbias vdd 0 en vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regulators at 0, 5 and 15 mA (resistive loads stand in for the VCO and dividers)
xl0 vdd 0 en vref v0 ldo
xl5 vdd 0 en vref v5 ldo
rl5 v5 0 200
xl15 vdd 0 en vref v15 ldo
rl15 v15 0 66.7

* load step 1 to 15 mA through a kit switch, 1 ns edges
xls vdd 0 en vref vs ldo
rls1 vs 0 1k
rls2 vs sw 71
xsw sw gsw 0 0 sg13_lv_nmos w=200u l=0.13u ng=20 as=40p ad=38p ps=248u pd=207.6u
vsw gsw 0 pulse(0 {vdd} 3u 1n 1n 1u 2u)

.control
set num_threads=1
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
alter @ven[pulse] = [ $vddv $vddv 100n 100p 100p 20u 40u ]
op
let vout_0ma = v(v0)
let vout_5ma = v(v5)
let vout_15ma = v(v15)
let vref_v = v(vref)
let iq_ua = -i(vsup)*1e6
echo "vout_0ma = $&vout_0ma"
echo "vout_5ma = $&vout_5ma"
set v5dc = "$&vout_5ma"
echo "vout_15ma = $&vout_15ma"
echo "vref = $&vref_v"

ac lin 1 10meg 10meg
let psrr5 = db(v(v5))
let psrr15 = db(v(v15))
let psrr0 = db(v(v0))
echo "psrr_10mhz_db = $&psrr15"
echo "psrr_10mhz_db_5ma = $&psrr5"
echo "psrr_10mhz_db_0ma = $&psrr0"

alter @ven[pulse] = [ 0 $vddv 100n 100p 100p 20u 40u ]
tran 1n 5u 0 1n
meas tran t_en when v(en)=0.6 rise=1
meas tran t_up when v(v5)='0.98*$v5dc' rise=1
let startup_us = (t_up - t_en)*1e6
echo "startup_us = $&startup_us"
meas tran vs_before find v(vs) at=2.99u
meas tran vs_min min v(vs) from=3u to=3.5u
meas tran vs_after find v(vs) at=3.9u
let droop_mv = (vs_before - vs_min)*1e3
echo "load_step_droop_mv = $&droop_mv"
let band = 0.005
meas tran t_settle when v(vs)=vs_after-0.005 cross=last from=3u to=3.9u
let settle_ns = (t_settle - 3u)*1e9
echo "load_step_settle_ns = $&settle_ns"
let reg_mv = (vs_before - vs_after)*1e3
echo "load_step_shift_mv = $&reg_mv"
.endc
.end
