* pulda power-down: en low with the clock running, current of every macro rail at the end

.include $ROOT/benches/amp.inc
.include $ROOT/cells/pulda.sp

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vseq vdd_seq 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/chiplet.inc

* en held low
vhigh high 0 {vdd_core}
xden en high vdd_drv 0 sg13g2_inv_1

* quiet driver behind its DC block, modulator load to vcc
rsrc 0 drv 50
cdc drv in 30p
rload out vcc 50

xdut in out vcc vdd_core vdd_seq 0 clk rst_n en ready pulda
xnext ready_load ready vdd_drv 0 sg13g2_inv_1

* 10 uA into the cascode bases after the current is taken reads their resistance to ground,
* settled 180 ns on (over five time constants at every corner), and the time constant itself
ivcas 0 xdut.xamp.xcore.vcas pwl(0 0 200n 0 200.1n 10u)

* KLU halves the run time on the extracted blocks. The sequencer's bridges are XSPICE
* devices, for which ngspice drops trtol from 7 to 1 for the whole circuit; they keep no
* analog state, so trtol stays at 7. Under KLU the operating point at ff_cold and 100 C
* needs the 10 Tohm shunt on every node that the sleep bench has.
.options klu method=gear rshunt=1e13
.control
set num_threads=1
set xtrtol=7
* steps up to 500 ps between the clock's edges; nothing else moves in power-down
tran 20p 380n 0 500p
meas tran i_vcc avg i(vcc) from=150n to=200n
meas tran i_core avg i(vcore) from=150n to=200n
meas tran i_seq avg i(vseq) from=150n to=200n
let ipd_ua = -(i_vcc + i_core + i_seq) * 1e6
let ivcc_ua = -i_vcc * 1e6
let icore_ua = -i_core * 1e6
let iseq_ua = -i_seq * 1e6
echo ipd_ua = $&ipd_ua
echo ipd_vcc_ua = $&ivcc_ua
echo ipd_vdd_core_ua = $&icore_ua
echo ipd_vdd_seq_ua = $&iseq_ua
meas tran x1_v find v(xdut.xamp.xcore.xc1_x) at=200n
meas tran x2_v find v(xdut.xamp.xcore.xc2_x) at=200n
meas tran x3_v find v(xdut.xamp.xcore.xc3_x) at=200n
meas tran x4_v find v(xdut.xamp.xcore.xc4_x) at=200n
meas tran vcas_v find v(xdut.xamp.xcore.vcas) at=200n
meas tran vb_v find v(xdut.xamp.xcore.vb) at=200n
meas tran vcas_loaded find v(xdut.xamp.xcore.vcas) at=380n
let vcas_pd_ohm = (vcas_loaded - vcas_v) / 10u
echo vcas_pd_ohm = $&vcas_pd_ohm
let vcas_63 = vcas_v + 0.632 * (vcas_loaded - vcas_v)
meas tran vcas_tau_at when v(xdut.xamp.xcore.vcas)=vcas_63 rise=1 from=200n
let vcas_tau_ns = (vcas_tau_at - 200.1n) * 1e9
echo vcas_tau_ns = $&vcas_tau_ns
listing e > listing.txt
shell python3 $ROOT/tools/hbt_vce.py listing.txt vce.cir
source vce.cir
.endc
.end
