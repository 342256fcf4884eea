* pulda gain cell alone: transconductance from tap_in to tap_out at 1 GHz, 5 mA

vcc vcc 0 {vdd}
vcas vcas 0 {vdd - 0.46}
vhold vhold 0 {0.52 * vdd}
von on 0 {vdd_core}

* input at the base level, output into the two line halves (25 ohm) at vcc, with an ammeter
vin tap_in 0 dc 0.88 ac 1
vsense vcc load 0
rload load tap_out 25

* A servo sets vb for 5 mA in the collector, as the bias block would. Its 1 nF holds vb at
* AC, like the bias block's decoupling.
bservo servo 0 v = 0.88 + 1000 * (5m - i(vsense))
rservo servo vb 100
cservo vb 0 1n

xdut tap_in tap_out vb vcas vhold on 0 gain_cell

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let ic_ma = i(vsense) * 1e3
echo ic_ma = $&ic_ma
ac dec 10 100meg 10g
let gm = mag(i(vsense))
meas ac gm_1g find gm at=1e9
let cell_gm_ms = gm_1g * 1e3
echo cell_gm_ms = $&cell_gm_ms
.endc
.end
