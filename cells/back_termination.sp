* pulda output line back-termination at vcc

.subckt back_termination a b gnd
* six short segments, 24.75 um wide so that each head's row of 72 contacts carries the
* cells' current with margin; as in the input termination, the fixed contact heads take a
* third of the value
xr1 a m1 gnd rppd w=24.75u l=0.52u b=0
xr2 m1 m2 gnd rppd w=24.75u l=0.52u b=0
xr3 m2 m3 gnd rppd w=24.75u l=0.52u b=0
xr4 m3 m4 gnd rppd w=24.75u l=0.52u b=0
xr5 m4 m5 gnd rppd w=24.75u l=0.52u b=0
xr6 m5 b gnd rppd w=24.75u l=0.52u b=0
.ends back_termination
