* pulda estimated wire loads of the core, schematic only
* Plain capacitors to gnd, estimated for cells on a 50 um pitch with the bias and
* power-down blocks beside them. The drawn core replaces this subcircuit by its extraction.

.subckt wire_loads it1 it2 it3 it4 ot1 ot2 ot3 ot4 iend oend vb vcas vcasr vterm vhold on en_hv en_hv_n start_hv gnd

* line taps, 10 um of Metal5 each
cit1 it1 gnd 2f
cit2 it2 gnd 2f
cit3 it3 gnd 2f
cit4 it4 gnd 2f
cot1 ot1 gnd 2f
cot2 ot2 gnd 2f
cot3 ot3 gnd 2f
cot4 ot4 gnd 2f
ciend iend gnd 5f
coend oend gnd 5f

* rails along the four cells, 200 um each
cvb vb gnd 20f
cvcas vcas gnd 20f
cvcasr vcasr gnd 10f
cvterm vterm gnd 10f
cvhold vhold gnd 20f

* controls
con on gnd 30f
cen en_hv gnd 10f
cenn en_hv_n gnd 10f
cstart start_hv gnd 10f

.ends wire_loads
