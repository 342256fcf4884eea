* pulda gain cell

.subckt gain_cell tap_in tap_out vb vcas vhold on gnd

* input divider, k = 0.8 with Q1's 58 fF input
* b on the top plate: the bottom plate's capacitance to the substrate then counts in the
* input line's section instead of the divider's lower leg
* The plate is 13.2 um tall, not square, so that it clears Q1's first device.
xcs b tap_in cap_cmim w=12.4u l=13.2u
* Rs Cs matches (Rb || Rin) Cin, so the divider holds its ratio down to DC
xrs tap_in b gnd rppd w=3u l=2.48u b=0

* base bias, 1.51 kohm
xrb b vb gnd rppd w=1u l=5.58u b=0
* Rc (3.7 kohm) and Cc lower the base resistance above about 40 MHz. Q1's
* self-heating takes gain off below its 5 ns thermal time constant, and the higher
* Rb below it restores the divider ratio. Sized for S21 flat within 0.3 dB from
* 10 MHz to 5 GHz at the five corners and the crossings.
xrc b bc gnd rppd w=1u l=14u b=0
xcc bc vb cap_cmim w=27u l=27u

* gain transistor, four of Nx = 2, each on its own degeneration
* Spread over four devices, Q1 heats 13 % less than as one of Nx = 8, and its droop
* below the thermal time constant shrinks with it. The boost that corrects the droop
* cannot follow its change from 0 to 100 C, so what is left over shrinks too. Each
* device has its own quarter of Re. On one emitter node the sign-off extraction merged
* the four into one device of Nx = 8, and the quarters ballast them as well.
xq1a x b e1 gnd npn13G2 Nx=2
xq1b x b e2 gnd npn13G2 Nx=2
xq1c x b e3 gnd npn13G2 Nx=2
xq1d x b e4 gnd npn13G2 Nx=2
* degeneration, 6.3 ohm with the switch
xre1 e1 es gnd rppd w=15u l=0.5u b=0
xre2 e2 es gnd rppd w=15u l=0.5u b=0
xre3 e3 es gnd rppd w=15u l=0.5u b=0
xre4 e4 es gnd rppd w=15u l=0.5u b=0
* The emitter switch turns the cell on and off with its base left biased, so the bias
* loop keeps regulating while the cells are off and vterm keeps the input line charged.
* 3.0 ohm at typical, 2.6 to 4.3 ohm over the corners; the replica carries a copy.
xmon es on gnd gnd sg13_lv_nmos w=200u l=0.13u ng=20 ad=20p as=24p pd=220u ps=250u m=1
* While off, the emitter is held at the base level. Left floating, it would be charged
* through Q1 from the cascode node as the bias comes up and drag that node down.
xmoff es on vb vb sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* cascode
xq2 tap_out vcas x gnd npn13G2 Nx=4
xcas vcas gnd cap_cmim w=25u l=25u

* power-down hold of the cascode node, 50 kohm, low enough that the node follows vhold
* as the bases fall at power-down
xrhold x vhold gnd rhigh w=0.5u l=16.9u b=0

.ends gain_cell
