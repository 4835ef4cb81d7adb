charge pump up/down matching over the output range

* the 25 uA reference stands in for the bias block's ibcp output
Vsupply vdd 0 {vdd}
Iref vdd ibcp 25u

* logic levels through 1k drivers, each input tied high or low by its resistor pair
Vhigh high 0 {vdd}
Rupon high up 1k
Rupoff up 0 1g
Rupbon upb 0 1k
Rupboff high upb 1g
Rdnon high dn 1g
Rdnoff dn 0 1k
Rdnbon dnb 0 1g
Rdnboff high dnb 1k
Ri0 high i0 1k
Ri1 high i1 1k
Ri2 i2 0 1k
Renon high en 1k
Renoff en 0 1g

* output held at the swept voltage, which reads the current
Vout vcp 0 0.6
Xpump vdd 0 up upb dn dnb ibcp i0 i1 i2 en vcp cp

.control
* both on, so the dummy branch carries nothing and stays at vcp
alter Rdnon r=1k
alter Rdnoff r=1g
alter Rdnbon r=1k
alter Rdnboff r=1g
dc Vout 0.3 0.9 0.05
let net = i(Vout)

* up alone
alter Rdnon r=1g
alter Rdnoff r=1k
alter Rdnbon r=1g
alter Rdnboff r=1k
dc Vout 0.3 0.9 0.05
let iup = i(Vout)

* down alone
alter Rupon r=1g
alter Rupoff r=1k
alter Rupbon r=1g
alter Rupboff r=1k
alter Rdnon r=1k
alter Rdnoff r=1g
alter Rdnbon r=1k
alter Rdnboff r=1g
dc Vout 0.3 0.9 0.05
let idn = -i(Vout)

let mismatch = 200*abs(dc1.net)/(dc2.iup + idn)
let mismatch_max = vecmax(mismatch)
let iup_mid = 1e6*dc2.iup[6]
let idn_mid = 1e6*idn[6]
echo "mismatch_max_pct = $&mismatch_max"
echo "iup_ua = $&iup_mid"
echo "idn_ua = $&idn_mid"

* pump disabled with both selected
alter Rupon r=1k
alter Rupoff r=1g
alter Rupbon r=1k
alter Rupboff r=1g
alter Renon r=1g
alter Renoff r=1k
op
let off = 1e9*abs(i(Vout))
echo "off_na = $&off"
.endc
.end
