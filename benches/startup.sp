* pulda start-up: both supply orders with the amplifier enabled, gain-cell current at the end

.include $ROOT/benches/amp.inc

* Each rail ramps while the other is held at 0 V. The first run brings up vdd_core, then vcc
* with the amplifier enabled throughout. The second brings up vcc, then vdd_core with the
* amplifier in power-down, and enables it once both are up, in the sequencer's order. The
* drivers of the enables sit on the core rail, so they are down while it is.
.param vcc_start=2u core_start=0.1u en_at=1n
vcc vcc 0 pwl(0 0 {vcc_start} 0 {vcc_start + 2u} {vdd})
vcore vdd_core 0 pwl(0 0 {core_start} 0 {core_start + 1u} {vdd_core})
vdrv vdd_drv 0 pwl(0 0 {core_start} 0 {core_start + 1u} {vdd_core})

* enables, each through a kit inverter: bias_en and a 4 ns start pulse at en_at, cascode
* 12 ns later, clamp released 8 ns after that
vbias_n bias_n 0 pwl(0 {vdd_core} {en_at} {vdd_core} {en_at + 50p} 0)
vcascode_n cascode_n 0 pwl(0 {vdd_core} {en_at + 12n} {vdd_core} {en_at + 12.05n} 0)
vclamp_n clamp_n 0 pwl(0 0 {en_at + 20n} 0 {en_at + 20.05n} {vdd_core})
vstart_n start_n 0 pwl(0 {vdd_core} {en_at} {vdd_core} {en_at + 50p} 0 {en_at + 4n} 0 {en_at + 4.05n} {vdd_core})
xdbias bias_en bias_n vdd_drv 0 sg13g2_inv_1
xdstart start start_n vdd_drv 0 sg13g2_inv_1
xdcascode cascode cascode_n vdd_drv 0 sg13g2_inv_1
xdclamp clamp clamp_n vdd_drv 0 sg13g2_inv_1

rsrc 0 drv 50
cdc drv in 30p

* modulator segment, with an ammeter
rload out load 50
vload vcc load 0

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

* KLU halves the run time on the extracted blocks
.options klu method=gear reltol=1e-4
.control
set num_threads=1
listing e > listing.txt
shell python3 $ROOT/tools/hbt_vce.py listing.txt vce.cir

* vdd_core first: what it drives into the circuit, and back into vcc, while vcc is down
tran 1n 6u
meas tran core_first_back max i(vcc) from=0.1u to=2u
meas tran core_first_core avg i(vcore) from=1.5u to=2u
let core_first_back_ua = core_first_back * 1e6
let core_first_icore_ua = -core_first_core * 1e6
echo core_first_back_ua = $&core_first_back_ua
echo core_first_icore_ua = $&core_first_icore_ua
* the cells draw through the load and through the output line's far end
meas tran iload find i(vload) at=6u
meas tran iline find l.xamp.xlo.l01#branch at=6u
let icell_ma = (iload + iline) * 1e3
echo icell_ma = $&icell_ma

* vcc first: the same, the other way round
alterparam vcc_start=0.1u
alterparam core_start=2.5u
alterparam en_at=4u
reset
tran 1n 6u
meas tran vcc_first_back max i(vcore) from=0.1u to=2.5u
meas tran vcc_first_vcc avg i(vcc) from=2u to=2.5u
let vcc_first_back_ua = vcc_first_back * 1e6
let vcc_first_ivcc_ua = -vcc_first_vcc * 1e6
echo vcc_first_back_ua = $&vcc_first_back_ua
echo vcc_first_ivcc_ua = $&vcc_first_ivcc_ua
meas tran iload find i(vload) at=6u
meas tran iline find l.xamp.xlo.l01#branch at=6u
let icell_ma = (iload + iline) * 1e3
echo icell_ma = $&icell_ma

* collector-emitter voltages of both runs; vce.cir is a deck of its own, so it is read last
setplot tran1
source vce.cir
setplot tran2
source vce.cir
.endc
.end
