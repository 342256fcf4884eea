* pulda core: gain cells, bias, power-down and terminations

.subckt core it1 it2 it3 it4 iend ot1 ot2 ot3 ot4 oend vcc vdd_core gnd bias_en start cascode clamp

* gain cells, one instance each so that each draws its own mismatch
xc1 it1 ot1 vb vcas vhold on gnd gain_cell
xc2 it2 ot2 vb vcas vhold on gnd gain_cell
xc3 it3 ot3 vb vcas vhold on gnd gain_cell
xc4 it4 ot4 vb vcas vhold on gnd gain_cell

* input termination to the base level, output back-termination to vcc
xti iend vterm gnd termination
xto vcc oend gnd back_termination

* bias and power-down
xbias vcc gnd en_lv en_hv en_hv_n start_hv vb vcasr vcas vterm bias
xpd vcc vdd_core gnd bias_en start cascode clamp en_lv en_hv en_hv_n start_hv on vcasr vcas vhold power_down

.ends core
