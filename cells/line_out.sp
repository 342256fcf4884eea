* pulda output artificial line

.subckt line_out t0 t1 t2 t3 t4 t5 gnd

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

* tap pads, 33 fF beside the Q2 collector and its drawn tap
* The 13 ohm under each pad takes the peaking off near the Bragg frequency, which with
* fast devices and low capacitors lifted the gain by 1 dB at 35 GHz.
* The first pad is smaller by what the back-termination's heads add at the line's end.
xc1 t1 p1 cap_cmim w=3.45u l=3.45u
xc2 t2 p2 cap_cmim w=4.6u l=4.6u
xc3 t3 p3 cap_cmim w=4.6u l=4.6u
xc4 t4 p4 cap_cmim w=4.6u l=4.6u
xr1 p1 gnd gnd rppd w=15u l=0.5u b=0
xr2 p2 gnd gnd rppd w=15u l=0.5u b=0
xr3 p3 gnd gnd rppd w=15u l=0.5u b=0
xr4 p4 gnd gnd rppd w=15u l=0.5u b=0

.ends line_out
