* pulda start-up: vcc ramped from 0 with the amplifier enabled, gain-cell current at the end

.include $ROOT/benches/amp.inc

vcc vcc 0 pwl(0 0 2u {vdd})
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

rsrc 0 drv 50
cdc drv in 30p

* modulator segment, with an ammeter
rload out load 50
vload vcc load 0

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 3u
* the cells draw through the load and through the output line's far end
meas tran iload find i(vload) at=3u
meas tran iline find l.xamp.xlo.l01#branch at=3u
let icell_ma = (iload + iline) * 1e3
echo icell_ma = $&icell_ma
listing e > listing.txt
shell python3 $ROOT/tools/hbt_vce.py listing.txt vce.cir
source vce.cir
.endc
.end
