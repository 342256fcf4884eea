* pulda eye with long runs: 40 Gbit/s PRBS7 holding a 66-bit run of each level

.include $ROOT/benches/amp.inc
.include $ROOT/benches/prbs7_runs_40g.inc

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

* 8 ps edges, 0.2 Vpp across the matched input, through the driver's 30 pF DC block
rsrc prbs drv 50
cdc drv in 30p

* modulator segment: 50 ohm returned to vcc
rload out vcc 50

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

* reltol at its default and a 1 Tohm shunt on every node, as in the wake bench: on the
* extraction at ff_hot the run stopped with a timestep too small at a cell's Q2
* KLU halves the run time on the extracted blocks
.options klu method=gear rshunt=1e12
.control
set num_threads=1
tran 0.5p 16.35n 0 1p
wrdata eye_runs_out.txt v(out) v(prbs)
listing e > listing.txt
shell python3 $ROOT/tools/hbt_vce.py listing.txt vce.cir
source vce.cir
.endc
.end
