* pulda power-down block alone: bias_en to en_hv through the level shifter and its buffer

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}

* controls from kit inverters on vdd_core, bias_en rising at 20 ns and falling at 60 ns
vbias_n bias_n 0 pwl(0 {vdd_core} 20n {vdd_core} 20.05n 0 60n 0 60.05n {vdd_core})
vlow low 0 0
vhigh high 0 {vdd_core}
xdbias bias_en bias_n vdd_core 0 sg13g2_inv_1
xdstart start high vdd_core 0 sg13g2_inv_1
xdcascode cascode high vdd_core 0 sg13g2_inv_1
xdclamp clamp low vdd_core 0 sg13g2_inv_1

* loads: the bias block's gates and wiring, the four cells' switch gates and their rails
cen_hv en_hv 0 0.3p
cen_hv_n en_hv_n 0 0.3p
cstart start_hv 0 0.1p
cen_lv en_lv 0 0.05p
con on 0 1.2p
cvcas vcas 0 4p
cvcasr vcasr 0 10p

xdut vcc vdd_core 0 bias_en start cascode clamp en_lv en_hv en_hv_n start_hv on vcasr vcas vhold power_down

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10p 100n
meas tran supply find v(vcc) at=1n
meas tran core find v(vdd_core) at=1n
let half = 0.5 * supply
let half_core = 0.5 * core
meas tran t_in when v(bias_en)=half_core rise=1
meas tran t_out when v(en_hv)=half rise=1
meas tran t_in_fall when v(bias_en)=half_core fall=1
meas tran t_out_fall when v(en_hv)=half fall=1
let rise_ns = (t_out - t_in) * 1e9
let fall_ns = (t_out_fall - t_in_fall) * 1e9
let shifter_delay_ns = max(rise_ns, fall_ns)
echo shifter_delay_ns = $&shifter_delay_ns
.endc
.end
