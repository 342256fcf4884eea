* pulda model parameters: wake-up from power-down in the sequencer's order, 5 GHz tone

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/amp.inc
.include seq_timing.inc

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

* bias_en and a start pulse at 2 ns, then the cascode rail and the clamp's release at the
* sequencer's counts; each control from a kit inverter, as in the macro
.param t_bias = 2n
.param t_cascode = {t_bias + settle_cycles * clock_period}
.param t_release = {t_cascode + cascode_cycles * clock_period}
vbias bias_en_n 0 pwl(0 {vdd_core} {t_bias} {vdd_core} {t_bias + 50p} 0)
vstart start_n 0 pwl(0 {vdd_core} {t_bias} {vdd_core} {t_bias + 50p} 0
+ {t_bias + clock_period} 0 {t_bias + clock_period + 50p} {vdd_core})
vcascode cascode_n 0 pwl(0 {vdd_core} {t_cascode} {vdd_core} {t_cascode + 50p} 0)
vclamp clamp_n 0 pwl(0 0 {t_release} 0 {t_release + 50p} {vdd_core})
xdbias bias_en bias_en_n vdd_drv 0 sg13g2_inv_1
xdstart start start_n vdd_drv 0 sg13g2_inv_1
xdcascode cascode cascode_n vdd_drv 0 sg13g2_inv_1
xdclamp clamp clamp_n vdd_drv 0 sg13g2_inv_1

* 0.1 Vpp across the matched input through the driver's 30 pF DC block, discharged as
* after a long power-down
vtone tone 0 sin(0 0.1 5g)
rsrc tone drv 50
cdc drv in 30p

rload out vcc 50

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

* as in the wake bench: the HBTs start from zero current with self-heating
.options method=gear rshunt=1e12
.tran 1p {t_release + 10n} 0 10p
.control
set num_threads=1
run
wrdata wake.txt v(out) v(clamp)
.endc
.end
