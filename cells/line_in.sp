* pulda input artificial line

.subckt line_in t0 t1 t2 t3 t4 t5 gnd

* 177 pH and 71 fF a section give 50 ohm and a 90 GHz Bragg frequency.
* Each series R gives Q = 15 at 20 GHz.

* half section
l01 t0 n01 88.5p
r01 n01 t1 0.742

* full sections
l12 t1 n12 177p
r12 n12 t2 1.483
l23 t2 n23 177p
r23 n23 t3 1.483
l34 t3 n34 177p
r34 n34 t4 1.483

* half section
l45 t4 n45 88.5p
r45 n45 t5 0.742

* No tap pads: the drawn cell and its tap bring about 70 fF a section, the line's
* share, by themselves.

.ends line_in
