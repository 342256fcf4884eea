* pulda supply rejection: vcc and gnd to the modulator's terminals (out less vcc)

.include $ROOT/benches/amp.inc

* Every source and return outside the macro sits on ext, the chiplet's ground, which is
* node 0 at DC. ngspice ties any node named gnd to node 0, so the macro's own gnd cannot
* be moved. In this linear run, moving gnd by v is the same as moving ext by -v, which the
* second analysis does.
vext ext 0 dc 0 ac 0
vcc vcc ext dc {vdd} ac 1
vcore vdd_core ext {vdd_core}
vdrv vdd_drv ext {vdd_core}

* The drivers of the controls stand for the sequencer's output inverters, which sit on
* the macro's gnd, so they stay on node 0; their rail vdd_drv stands for vdd_seq.
.include $ROOT/benches/enabled.inc

* quiet input behind the driver's 50 ohm and 30 pF, modulator returned to vcc
* The driver's return has a source of its own, so that the third analysis can hold it on
* the macro's gnd.
vret ret 0 dc 0 ac 0
rsrc ret drv 50
cdc drv in 30p
rload out vcc 50

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* Each spot figure is printed by its own measure, so one that fails prints no figure and
* reads as none. The worst over the whole sweep is taken with vecmax, because meas max
* leaves out the sweep's last point.

* vcc moved by 1
ac dec 40 1meg 40g
let vcc_gain = db(v(out) - v(vcc))
let vb_gain = db(v(xamp.xcore.vb))
let vterm_gain = db(v(xamp.xcore.vterm))
let vcas_gain = db(v(xamp.xcore.vcas))
wrdata supply_vcc.txt vcc_gain vb_gain vterm_gain vcas_gain
meas ac vcc_out_1m_db find vcc_gain at=1e6
meas ac vcc_out_10m_db find vcc_gain at=1e7
meas ac vcc_out_100m_db find vcc_gain at=1e8
meas ac vcc_out_1g_db find vcc_gain at=1e9
meas ac vcc_out_10g_db find vcc_gain at=1e10
meas ac vcc_out_40g_db find vcc_gain at=4e10
let vcc_worst = vecmax(vcc_gain)
echo "vcc_out_max_db = $&vcc_worst"
meas ac vcc_out_max_1g_db max vcc_gain from=1e6 to=1e9
meas ac vb_100m_db find vb_gain at=1e8
meas ac vterm_100m_db find vterm_gain at=1e8
meas ac vcas_100m_db find vcas_gain at=1e8

* gnd moved by 1: ext, and the driver's return with it, moved by -1
alter vcc acmag=0
alter vext acmag=1
alter vext acphase=180
alter vret acmag=1
alter vret acphase=180
ac dec 40 1meg 40g
let gnd_gain = db(v(out) - v(vcc))
wrdata supply_gnd.txt gnd_gain
meas ac gnd_out_1m_db find gnd_gain at=1e6
meas ac gnd_out_10m_db find gnd_gain at=1e7
meas ac gnd_out_100m_db find gnd_gain at=1e8
meas ac gnd_out_1g_db find gnd_gain at=1e9
meas ac gnd_out_10g_db find gnd_gain at=1e10
meas ac gnd_out_40g_db find gnd_gain at=4e10
let gnd_worst = vecmax(gnd_gain)
echo "gnd_out_max_db = $&gnd_worst"

* gnd moved by 1 with the driver returned to the macro's gnd, which leaves out what
* comes in as input signal
alter vret acmag=0
ac dec 40 1meg 40g
let local_gain = db(v(out) - v(vcc))
wrdata supply_gnd_local.txt local_gain
meas ac gnd_local_out_100m_db find local_gain at=1e8
meas ac gnd_local_out_1g_db find local_gain at=1e9
let local_worst = vecmax(local_gain)
echo "gnd_local_out_max_db = $&local_worst"
.endc
.end
