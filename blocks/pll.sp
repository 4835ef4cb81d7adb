.subckt pll vdd vss refin out ldo_en cp_en pre fast trim0 trim1 trim2 trim3 trim4 b0 b1 b2 b3
+ i0 i1 i2 out_mode out_en clk fb_cnt amp_ok vt_lo vt_hi

* references and bias
Xbias vdd vss ldo_en trim0 trim1 trim2 trim3 trim4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi fast bias

* regulated rails
Xldol vdd vss ldo_en vref vddl ldo
Xldoo vdd vss ldo_en vref vddo ldo

* oscillator and its monitors
Xvco vddl vss tankp tankn vtune vbm vba vbv b0 b1 b2 b3 vco
Xpkdet vdd vss tankp tankn vamp ibpk amp_ok pkdet
Xvtmon vdd vss vtune vlo vhi vt_lo vt_hi vtmon

* feedback path
Xbufl vddl vss tankp tankn fbckp fbckn vcobuf
Xfbdiv vddl vdd vss fbckp fbckn fb fbdiv
Xcount vdd vss fb fb_cnt div2

* reference path and loop
Xrefbuf vdd vss refin refck refbuf
Xclock vdd vss refck clk div2
Xpfd vdd vss refck fb up upb dn dnb pfd
Xcp vdd vss up upb dn dnb ibcp i0 i1 i2 cp_en vcp cp
Xlf vdd vss vcp vtune vmid pre lf

* output path
Xbufo vddo vss tankp tankn outckp outckn vcobuf
Xodiv vddo vss outckp outckn out_mode out_en odivout stopped odiv
Xobuf vddo vss odivout stopped out obuf
.ends pll
