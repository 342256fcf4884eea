* pulda noise: noise figure from a 50 ohm source, and output noise density into 50 ohm

.include $ROOT/benches/amp.inc

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

* The source and load resistors are noiseless, so that the input-referred density is the
* amplifier's own and the output density leaves out the modulator's resistance.
vsig sig 0 dc 0 ac 1
rsrc sig drv 50 noisy=0
cblock drv in 1u
rload out vcc 50 noisy=0

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

.options method=gear reltol=1e-4
.control
set num_threads=1
noise v(out) vsig dec 20 100meg 100g

* noise figure against a 50 ohm source at 290 K
setplot noise1
let source_density = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_density)
let out_nv = onoise_spectrum * 1e9
* 20 points a decade from 100 MHz: 1 GHz is point 20, 10 GHz 40 and 31.6 GHz 50
let nf_1g_db = nf_db[20]
let nf_10g_db = nf_db[40]
let nf_32g_db = nf_db[50]
let nf_max_db = vecmax(nf_db[0,50])
let out_noise_1g_nv = out_nv[20]
let out_noise_32g_nv = out_nv[50]
let grid_check_ghz = frequency[20] / 1e9
echo "grid_check_ghz = $&grid_check_ghz"
echo "nf_1g_db = $&nf_1g_db"
echo "nf_10g_db = $&nf_10g_db"
echo "nf_32g_db = $&nf_32g_db"
echo "nf_max_db = $&nf_max_db"
echo "out_noise_1g_nv = $&out_noise_1g_nv"
echo "out_noise_32g_nv = $&out_noise_32g_nv"
wrdata noise_out.txt nf_db out_nv

* rms output noise from 100 MHz to 100 GHz
setplot noise2
let out_noise_rms_mv = onoise_total * 1e3
echo "out_noise_rms_mv = $&out_noise_rms_mv"
.endc
.end
