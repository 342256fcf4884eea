* pulda output line back-termination at vcc

.subckt back_termination a b gnd
* four short segments, 16.5 um wide for up to 14 mA of the cells' current through each
* head's row of contacts; as in the input termination, the fixed contact heads take a
* third of the value
xr1 a m1 gnd rppd w=16.5u l=0.52u b=0
xr2 m1 m2 gnd rppd w=16.5u l=0.52u b=0
xr3 m2 m3 gnd rppd w=16.5u l=0.52u b=0
xr4 m3 b gnd rppd w=16.5u l=0.52u b=0
.ends back_termination
