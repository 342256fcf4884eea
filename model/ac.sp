* pulda model parameters: S21 of the enabled amplifier, 50 ohm ports, output returned to vcc

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/amp.inc

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock p1 in 1u
vp2 out 0 dc {vdd} portnum 2 z0 50

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let out_drop = v(vcc) - v(out)
echo "out_drop_v = $&out_drop"

sp dec 40 10meg 200g
let s21_db = db(S_2_1)
let s21_1g = -999
meas ac s21_1g find s21_db at=1e9
echo "s21_1g_db = $&s21_1g"
wrdata s21.txt s21_db
.endc
.end
