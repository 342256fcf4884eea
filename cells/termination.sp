* pulda input line termination to vterm, with the rail's decoupling

.subckt termination a b gnd
* No DC flows here, so it is drawn at the least length: 4 fF to the substrate instead of
* the 26 fF of a 40 um wide one, and the contact heads take a third of its value. The kit's
* corners hold the heads fixed, so the termination moves by 6 % over them, not 10 %.
xr a b gnd rppd w=4u l=0.5u b=0

* vterm decoupling
* The vterm buffer turns inductive above 1 GHz and rings with the rail's own capacitance
* near 10 GHz, which lifts the termination to 70 ohm there. A bare capacitor would only move
* the ring down, so 8 ohm damps it.
xrd b d gnd rppd w=25u l=0.5u b=0
xcd d gnd cap_cmim w=58u l=58u m=2
.ends termination
