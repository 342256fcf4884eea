* pulda low-frequency corner: the driver's DC block against the 50 ohm source and the input termination

.include $ROOT/benches/amp.inc

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

vsig sig 0 dc 0 ac 1
rsrc sig drv 50
cdc drv in 1u

* modulator segment: 50 ohm returned to vcc
rload out vcc 50

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* reference: the macro alone behind 1 uF, at 1 GHz
ac dec 40 100k 10g
let gain_db = db(v(out))
let gain_1g = -999
meas ac gain_1g find gain_db at=1e9
let gain_1g_db = gain_1g
let target = gain_1g_db - 3
echo "gain_1g_db = $&gain_1g_db"
* a variable, because each sweep below starts a plot of its own
set target = "$&target"

* Each block is swept on its own, and each corner is preset to zero, so that a measure
* that does not run prints zero instead of the last block's value.
alter cdc = 10p
ac dec 40 100k 10g
let gain_db = db(v(out))
let corner = 0
meas ac corner when gain_db=$target rise=1
let lf_corner_10p_mhz = corner / 1e6
echo "lf_corner_10p_mhz = $&lf_corner_10p_mhz"

alter cdc = 30p
ac dec 40 100k 10g
let gain_db = db(v(out))
let corner = 0
meas ac corner when gain_db=$target rise=1
let lf_corner_30p_mhz = corner / 1e6
echo "lf_corner_30p_mhz = $&lf_corner_30p_mhz"

alter cdc = 100p
ac dec 40 100k 10g
let gain_db = db(v(out))
let corner = 0
meas ac corner when gain_db=$target rise=1
let lf_corner_100p_mhz = corner / 1e6
echo "lf_corner_100p_mhz = $&lf_corner_100p_mhz"

alter cdc = 300p
ac dec 40 100k 10g
let gain_db = db(v(out))
let corner = 0
meas ac corner when gain_db=$target rise=1
let lf_corner_300p_mhz = corner / 1e6
echo "lf_corner_300p_mhz = $&lf_corner_300p_mhz"
.endc
.end
