* pulda S-parameters: 50 ohm ports at in and out, the output port returned to vcc like the modulator

.include $ROOT/benches/amp.inc

vcc vcc 0 {vdd}
vcore vdd_core 0 {vdd_core}
vdrv vdd_drv 0 {vdd_core}

.include $ROOT/benches/enabled.inc

* The input port reaches in through a 1 uF block, so that the sweep down to 10 MHz
* sees the macro alone; the driver's own 30 pF block is in the eye and wake benches.
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock p1 in 1u
vp2 out 0 dc {vdd} portnum 2 z0 50

xamp in out vcc vdd_core 0 bias_en start cascode clamp amp

* The 1 Tohm shunt on every node lets the operating point through at ss_hot, where gmin
* stepping stalled in the HBTs' self-heating.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
sp dec 40 10meg 200g

* figures preset to failing values, so that a measure that does not run cannot pass
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - s11_conj*delta) + mag(S_1_2*S_2_1))
let s21_1g = -999
let bw3db = 0
let mu_min = -999
let s11_max_db = 999
let s22_max_db = 999
let s21_lf_max = 999
let s21_lf_min = -999
let s21_band_max = 999
let s21_band_min = -999
let gd_max = 999
let gd_min = -999

* meas sp crashes this ngspice; meas ac reads the sp plot
* measured under another name, so that the figure is printed once a run for the mismatch statistics
meas ac s21_1g find s21_db at=1e9
let s21_1g_db = s21_1g
let s21_3db = s21_1g_db - 3
meas ac bw3db when s21_db=s21_3db fall=1 from=1e9
meas ac mu_min min mu from=1e8 to=1e11
meas ac s11_max_db max s11_db from=1e7 to=30e9
meas ac s22_max_db max s22_db from=1e7 to=30e9
meas ac s21_lf_max max s21_db from=1e7 to=5e9
meas ac s21_lf_min min s21_db from=1e7 to=5e9
* in-band flatness and group delay
let gd = -deriv(cph(S_2_1)) / (2 * pi)
meas ac s21_band_max max s21_db from=1e8 to=35e9
meas ac s21_band_min min s21_db from=1e8 to=35e9
meas ac gd_max max gd from=1e9 to=35e9
meas ac gd_min min gd from=1e9 to=35e9
let s21_min_db = s21_band_min
let s21_ripple_db = s21_band_max - s21_band_min
let gd_spread_ps = (gd_max - gd_min) * 1e12
let bw3db_ghz = bw3db / 1e9
let s21_flat_db = s21_lf_max - s21_lf_min
echo "s21_1g_db = $&s21_1g_db"
echo "bw3db_ghz = $&bw3db_ghz"
echo "mu_min = $&mu_min"
echo "s11_max_db = $&s11_max_db"
echo "s22_max_db = $&s22_max_db"
echo "s21_flat_db = $&s21_flat_db"
echo "s21_min_db = $&s21_min_db"
echo "s21_ripple_db = $&s21_ripple_db"
echo "gd_spread_ps = $&gd_spread_ps"
wrdata sparam_out.txt s21_db s11_db s22_db mu
* Touchstone copy for system simulation, in the run's folder under build/; wrs2p takes
* the reference impedance from Rbase, which sp leaves out
let Rbase = 50
wrs2p pulda.s2p

* active power from both rails, the load's share of vcc included
tran 10p 3n
meas tran i_vcc avg i(vcc) from=1n to=3n
meas tran i_load avg i(vp2) from=1n to=3n
meas tran i_core avg i(vcore) from=1n to=3n
meas tran v_vcc avg v(vcc) from=1n to=3n
meas tran v_core avg v(vdd_core) from=1n to=3n
let power_mw = -(v_vcc * (i_vcc + i_load) + v_core * i_core) * 1e3
echo "power_mw = $&power_mw"

* back-termination's DC current, for its contacts' rating
* The output line's first inductor carries all of it and nothing else at DC.
meas tran i_back avg i(l.xamp.xlo.l01) from=1n to=3n
let back_termination_ma = i_back * 1e3
echo "back_termination_ma = $&back_termination_ma"
.endc
.end
