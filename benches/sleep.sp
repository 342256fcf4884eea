* pulda sleep: woken, then held in power-down for 2 us after en falls, quiet input

.include $ROOT/benches/amp.inc
.include $ROOT/cells/pulda.sp

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vseq vdd_seq 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/chiplet.inc

* en high from 20.3 ns to 100.3 ns
ven en_src 0 pwl(0 {vdd_core} 20.3n {vdd_core} 20.35n 0 100.3n 0 100.35n {vdd_core})
xden en en_src vdd_drv 0 sg13g2_inv_1

* quiet driver behind its DC block, modulator load to vcc
rsrc 0 drv 50
cdc drv in 30p
rload out vcc 50

xdut in out vcc vdd_core vdd_seq 0 clk rst_n en ready pulda
xnext ready_load ready vdd_drv 0 sg13g2_inv_1

* KLU halves the run time on the extracted blocks. The 10 Tohm shunt on every node carries
* the HBTs through their start from zero current; at 1 Tohm the KLU operating point at tt
* and 100 C diverged. The sequencer's bridges are XSPICE devices, for which ngspice drops
* trtol from 7 to 1 for the whole circuit; they keep no analog state, so trtol stays at 7.
.options klu method=gear rshunt=1e13
.control
set num_threads=1
set xtrtol=7
tran 20p 2.1u 0 1n
meas tran i_vcc avg i(vcc) from=1.9u to=2.1u
meas tran i_core avg i(vcore) from=1.9u to=2.1u
meas tran i_seq avg i(vseq) from=1.9u to=2.1u
let ioff_ua = -(i_vcc + i_core + i_seq) * 1e6
echo ioff_ua = $&ioff_ua
meas tran x1_v find v(xdut.xamp.xcore.xc1_x) at=2.1u
* how far the cascode bases are down when the bias lets go, at the end of the power-down count
meas tran t_bias_off when v(xdut.bias_en)={0.5 * vdd_core} fall=1
meas tran vcas_bias_off_v find v(xdut.xamp.xcore.vcas) at=t_bias_off
let bias_off_ns = t_bias_off * 1e9 - 100.3
echo bias_off_ns = $&bias_off_ns
meas tran vhold_v find v(xdut.xamp.xcore.vhold) at=2.1u
listing e > listing.txt
shell python3 $ROOT/tools/hbt_vce.py listing.txt vce.cir
source vce.cir
.endc
.end
