* behavioural stand-ins, port for port, used only while the loop is brought up and in the settling run

* vco and the /24 divider as one phase integrator, its frequency held at the ends of the fitted range
* the nominal phase is analytic in time and only the deviation is integrated, so the node stays
* within a few cycles and its tolerance does not limit the phase accuracy
.subckt bfbdiv vdd vss vtune fb fnom=250e6 v0=0.6 k0=0 k1=7.5e6 k2=0 k3=0 phase0=0 cvt=0.3p sharp=50 rout=200 vmin=0.3 vmax=0.9
Cvt vtune vss {cvt}
Btune tuned vss V = max(min(v(vtune), vmax), vmin)
Bdeviation vss deviation I = k0 + k1*(v(tuned)-v0) + k2*(v(tuned)-v0)^2 + k3*(v(tuned)-v0)^3
Cdeviation deviation vss 1
Rdeviation deviation vss 1e12
Bout drive vss V = v(vdd)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(deviation) + phase0))))
Rout drive fb {rout}
.ends bfbdiv

* reference buffer
.subckt brefbuf vdd vss pad ck
Cpad pad vss 20f
Bout drive vss V = v(vdd)*0.5*(1 + tanh((v(pad) - 0.5*v(vdd))/0.03))
Rout drive ck 200
.ends brefbuf

* tri-state pfd with a 150 ps reset delay
.subckt bpfd vdd vss ref fb up upb dn dnb
Ain [ref fb vdd] [dref dfb one] bridgein
Aup one dref null reset dup dupb flop
Adn one dfb null reset ddn ddnb flop
Areset [dup ddn] reset resetgate
Aout [dup dupb ddn ddnb] [up upb dn dnb] bridgeout
.model bridgein adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model resetgate d_and(rise_delay=150p fall_delay=20p)
.model bridgeout dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends bpfd

* charge pump, 25 uA per code step, sinking on dn
.subckt bcp vdd vss up upb dn dnb ibcp i0 i1 i2 en vcp
Rdiode ibcp vss 28k
Bpump vcp vss I = 25u*(1 + (v(i0)>0.6) + 2*(v(i1)>0.6) + 4*(v(i2)>0.6))
+ * 0.5*(1 + tanh((v(en) - 0.6)/0.05))
+ * (0.5*(1 + tanh((v(dn) - 0.6)/0.05)) - 0.5*(1 + tanh((v(up) - 0.6)/0.05)))
+ * tanh(v(vcp)/0.05) * tanh((v(vdd) - v(vcp))/0.05)
.ends bcp
