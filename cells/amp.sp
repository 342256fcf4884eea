* pulda amplifier: core between the input and output lines

.subckt amp in out vcc vdd_core gnd bias_en start cascode clamp

* input line from in to its termination, output line from the back-termination to out
xli in it1 it2 it3 it4 iend gnd line_in
xlo oend ot1 ot2 ot3 ot4 out gnd line_out

xcore it1 it2 it3 it4 iend ot1 ot2 ot3 ot4 oend vcc vdd_core gnd bias_en start cascode clamp core

.ends amp
