* pulda model parameters: 1 GHz tone in amplitude steps through the enabled amplifier

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/amp.inc

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

* open-circuit peak of 0.05 to 0.8 V in 3 ns steps, each on a zero of the tone
vpeak peak 0 pwl(0 0.05 3n 0.05 3.001n 0.1 6n 0.1 6.001n 0.2 9n 0.2 9.001n 0.3 12n 0.3
+ 12.001n 0.4 15n 0.4 15.001n 0.6 18n 0.6 18.001n 0.8 21n 0.8)
btone tone 0 v = v(peak) * sin(2 * pi * 1e9 * time)
rsrc tone drv 50
cdc drv in 1u

rload out vcc 50

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

.options method=gear rshunt=1e12
.control
set num_threads=1
tran 2p 21n 0 10p
wrdata compress.txt v(out) v(in)
.endc
.end
