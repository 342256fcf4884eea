* pulda 50 ohm line termination

.subckt termination a b gnd
* 40 um wide for the 10 mA the output back-termination carries
xr a b gnd rppd w=40u l=7.42u b=0
.ends termination
