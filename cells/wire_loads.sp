* pulda wiring between the drawn blocks, estimated, schematic only
* Plain capacitors to gnd for the wires that no drawn block holds, at about 0.1 fF/um of
* Metal3 over the substrate. The floor plan puts the four cells in a row on a 75 um pitch,
* the bias and power-down blocks below it, and the terminations at the row's ends.

.subckt wire_loads it1 it2 it3 it4 ot1 ot2 ot3 ot4 iend oend vb vcas vcasr vterm vhold on en_lv en_hv en_hv_n start_hv gnd

* stubs to the lines' inductors, 20 um each
cit1 it1 gnd 2f
cit2 it2 gnd 2f
cit3 it3 gnd 2f
cit4 it4 gnd 2f
cot1 ot1 gnd 2f
cot2 ot2 gnd 2f
cot3 ot3 gnd 2f
cot4 ot4 gnd 2f
ciend iend gnd 2f
coend oend gnd 2f

* rails from the bias and power-down blocks to the cell row, 150 um
cvb vb gnd 15f
cvcas vcas gnd 15f
cvhold vhold gnd 15f
con on gnd 15f

* vterm to the input termination, 200 um
cvterm vterm gnd 20f

* between the bias and power-down blocks, 100 um
cvcasr vcasr gnd 10f
cen_lv en_lv gnd 10f
cen en_hv gnd 10f
cenn en_hv_n gnd 10f
cstart start_hv gnd 10f

.ends wire_loads
