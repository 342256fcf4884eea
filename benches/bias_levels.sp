* pulda bias alone: vb and vterm after enable, loaded by four cells' base current

vcc vcc 0 {vdd}
ven_lv en_lv 0 pwl(0 0 10n 0 10.2n {vdd_core})
ven_hv en_hv 0 pwl(0 0 10n 0 10.2n {vdd})
ven_hv_n en_hv_n 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vstart start_hv 0 pwl(0 0 10n 0 10.2n {vdd} 14n {vdd} 14.2n 0)

* four cells' base current on vb, no DC on vterm
ibase vb 0 70u
* the power-down block's join switch and the cells' cascode rail
rjoin vcasr vcas 100
cvcas vcas 0 4p

xdut vcc 0 en_lv en_hv en_hv_n start_hv vb vcasr vcas vterm bias

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 50p 300n
meas tran vb_v avg v(vb) from=250n to=300n
meas tran vterm_v avg v(vterm) from=250n to=300n
meas tran vcasr_v avg v(vcasr) from=250n to=300n
meas tran ibias avg i(vcc) from=250n to=300n
let vterm_offset_mv = 1e3 * (vterm_v - vb_v)
let bias_ma = -ibias * 1e3
echo vterm_offset_mv = $&vterm_offset_mv
echo bias_ma = $&bias_ma
.endc
.end
