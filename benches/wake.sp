* pulda wake-up: en raised after power-down, 1 GHz tone through the driver's DC block

.include $ROOT/benches/amp.inc
.include $ROOT/cells/pulda.sp

* supplies; the logic drivers have a rail of their own so that they stay out of the macro's current
vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vseq vdd_seq 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/chiplet.inc

* en high from 20.3 ns to 100.3 ns
ven en_src 0 pwl(0 {vdd_core} 20.3n {vdd_core} 20.35n 0 100.3n 0 100.35n {vdd_core})
xden en en_src vdd_drv 0 sg13g2_inv_1

* 1 GHz tone, 0.2 Vpp across the matched input; the DC block starts discharged,
* as it is after a long power-down
vtone tone 0 sin(0 0.2 1g)
rsrc tone drv 50
cdc drv in 30p

* modulator segment: 50 ohm returned to vcc
rload out vcc 50

xdut in out vcc vdd_core vdd_seq 0 clk rst_n en ready pulda
xnext ready_load ready vdd_drv 0 sg13g2_inv_1

* reltol at its default and a 1 Tohm shunt on every node: without them the HBTs, which
* start from zero current with self-heating, stop the run with a timestep too small
.options method=gear rshunt=1e12
.control
set num_threads=1
tran 2p 140n 0 10p
wrdata wake_out.txt v(out) v(in) v(en) v(ready)
listing e > listing.txt
shell python3 $ROOT/tools/hbt_vce.py listing.txt vce.cir
source vce.cir
.endc
.end
