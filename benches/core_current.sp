* pulda core alone: the four gain cells' current with the core held enabled

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

* The input taps are joined as the line joins them at DC, so the termination sets their
* level. Each output tap draws from vcc through its own ammeter, and oend sits at vcc.
vo1 vcc ot1 0
vo2 vcc ot2 0
vo3 vcc ot3 0
vo4 vcc ot4 0

xdut in in in in in ot1 ot2 ot3 ot4 vcc vcc vdd_core 0 bias_en start cascode clamp core

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vo1) i(vo2) i(vo3) i(vo4)
tran 0.5n 100n
let cells = i(vo1) + i(vo2) + i(vo3) + i(vo4)
let cells_avg = 0
meas tran cells_avg avg cells from=50n to=100n
let cells_ma = cells_avg * 1e3
echo cells_ma = $&cells_ma
.endc
.end
