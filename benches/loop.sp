* pulda bias loops: step response of vb, vterm and vcas with the cells running

.include $ROOT/benches/amp.inc

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

rsrc 0 drv 50
cdc drv in 30p
rload out vcc 50

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

* load steps, each well above what the node carries in use from the signal
ivb 0 xamp.xcore.vb pwl(0 0 300n 0 300.1n 100u)
ivterm 0 xamp.xcore.vterm pwl(0 0 500n 0 500.1n 1m)
ivcas 0 xamp.xcore.vcas pwl(0 0 700n 0 700.1n 100u)

.options method=gear
.control
set num_threads=1
tran 50p 900n 0 1n

* quiet before the steps: an unstable loop would ring here on its own
meas tran vb_quiet pp v(xamp.xcore.vb) from=200n to=300n
meas tran vterm_quiet pp v(xamp.xcore.vterm) from=200n to=300n
meas tran vcas_quiet pp v(xamp.xcore.vcas) from=200n to=300n
let quiet_mv = max(vb_quiet, max(vterm_quiet, vcas_quiet)) * 1e3
echo quiet_ripple_mv = $&quiet_mv

* For each step: the peak deviation, the dip below the settled level after it (ringing
* of a loop short of phase margin), and what still rings 50 ns on, both against the peak.
* vcas comes from a resistor leg with no loop; its step gives its output resistance.
meas tran vb_before avg v(xamp.xcore.vb) from=250n to=300n
meas tran vb_peak max v(xamp.xcore.vb) from=300n to=450n
meas tran vb_low min v(xamp.xcore.vb) from=301n to=500n
meas tran vb_after avg v(xamp.xcore.vb) from=450n to=500n
meas tran vb_late pp v(xamp.xcore.vb) from=350n to=450n
let vb_peak_mv = 1e3 * (vb_peak - vb_before)
let vb_dip = (vb_after - vb_low) / (vb_peak - vb_before)
let vb_ring = vb_late / (vb_peak - vb_before)
echo vb_peak_mv = $&vb_peak_mv

meas tran vterm_before avg v(xamp.xcore.vterm) from=450n to=500n
meas tran vterm_peak max v(xamp.xcore.vterm) from=500n to=650n
meas tran vterm_low min v(xamp.xcore.vterm) from=501n to=700n
meas tran vterm_after avg v(xamp.xcore.vterm) from=650n to=700n
meas tran vterm_late pp v(xamp.xcore.vterm) from=550n to=650n
let vterm_peak_mv = 1e3 * (vterm_peak - vterm_before)
let vterm_dip = (vterm_after - vterm_low) / (vterm_peak - vterm_before)
let vterm_ring = vterm_late / (vterm_peak - vterm_before)
echo vterm_peak_mv = $&vterm_peak_mv

meas tran vcas_before avg v(xamp.xcore.vcas) from=650n to=700n
meas tran vcas_peak max v(xamp.xcore.vcas) from=700n to=850n
meas tran vcas_after avg v(xamp.xcore.vcas) from=850n to=900n
meas tran vcas_late pp v(xamp.xcore.vcas) from=750n to=850n
let vcas_peak_mv = 1e3 * (vcas_peak - vcas_before)
let vcas_ring = vcas_late / (vcas_peak - vcas_before)
echo vcas_peak_mv = $&vcas_peak_mv
let vcas_ohm = (vcas_after - vcas_before) / 100u
echo vcas_ohm = $&vcas_ohm

let undershoot_pct = 100 * max(vb_dip, vterm_dip)
let ring_pct = 100 * max(vb_ring, max(vterm_ring, vcas_ring))
echo undershoot_pct = $&undershoot_pct
echo ring_after_50ns_pct = $&ring_pct
.endc
.end
