* pulda wake-up: en raised after power-down, 1 GHz tone through the driver's DC block

.include $ROOT/benches/amp.inc
.include $ROOT/cells/pulda.sp

* supplies; the logic drivers have a rail of their own so that they stay out of the macro's current
vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vseq vdd_seq 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/chiplet.inc

* en bursts
* Every edge of en comes 0.2 ns after a rising clock edge (1 + 4k ns), the phase that
* the synchroniser samples last, so each wake-up takes its longest. A fall just after
* edge j ends the power-down count at edge j + 18, where bias_en falls unless en is back.
*   first   from a long power-down, en at 21.2 ns
*   rewake  12 ns after en fell, early in the count
*   last2   in the count's second cycle from the end, which holds bias_en a cycle more
*   last1   in its last cycle, too late for that: bias_en off two cycles, full wake-up
ven en_src 0 pwl(0 {vdd_core} 21.2n {vdd_core} 21.25n 0 77.2n 0 77.25n {vdd_core}
+ 89.2n {vdd_core} 89.25n 0 125.2n 0 125.25n {vdd_core}
+ 189.2n {vdd_core} 189.25n 0 225.2n 0 225.25n {vdd_core}
+ 293.2n {vdd_core} 293.25n 0)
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

* KLU halves the run time on the extracted core. reltol stays at its default, with a
* 10 Tohm shunt on every node: without them the HBTs, which start from zero current with
* self-heating, stop the run with a timestep too small. Under KLU the operating point
* depends on the shunt: at the default gmin it failed at ff_hot with 10 Gohm and 10 Tohm
* and at the slow, low-passives crossing with 100 Gohm, so a new shunt only moved the
* failure. With gmin at 1e-10 it converges at all five corners and three crossings. trtol stays at the 1 that ngspice sets beside the
* sequencer's XSPICE bridges: at 7 the PTAT core stopped the run at ss.
.options klu method=gear rshunt=1e13 gmin=1e-10
.control
set num_threads=1
* steps of at most 20 ps, 50 a tone period: the tone gain moves by 0.003 dB against 10 ps
tran 2p 343n 0 20p
wrdata wake_out.txt v(out) v(in) v(en) v(ready)

* time bias_en spends off in the last burst, which shows that the burst reached the cycle named
meas tran last1_bias_off trig v(xdut.bias_en) val=0.5 td=250n fall=1 targ v(xdut.bias_en) val=0.5 td=250n rise=1
let last1_bias_off_ns = last1_bias_off * 1e9
echo last1_bias_off_ns = $&last1_bias_off_ns

* vb and vterm when the cells first turn on, against their settled values
meas tran t_release when v(xdut.clamp)={0.5*vdd_core} fall=1
meas tran vb_release find v(xdut.xamp.xcore.vb) at=t_release
meas tran vterm_release find v(xdut.xamp.xcore.vterm) at=t_release
meas tran vb_settled avg v(xdut.xamp.xcore.vb) from=67n to=77n
meas tran vterm_settled avg v(xdut.xamp.xcore.vterm) from=67n to=77n
let vb_release_mv = 1e3 * (vb_release - vb_settled)
let vterm_release_mv = 1e3 * (vterm_release - vterm_settled)
let release_ns = t_release * 1e9 - 21.2
echo release_ns = $&release_ns
echo vb_release_mv = $&vb_release_mv
echo vterm_release_mv = $&vterm_release_mv
listing e > listing.txt
shell python3 $ROOT/tools/hbt_vce.py listing.txt vce.cir
source vce.cir
.endc
.end
