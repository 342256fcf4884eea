S21 ripple, attempt 1: the terminations and vterm
=================================================

Change: the input termination 4 um wide and 0.5 um long (a third of its value in the
contact heads, which the corners hold fixed), the back-termination as short segments, vterm
decoupled at the termination by 10 pF through 8 ohm, the input tap pads removed.

Run: sparam bench on the whole core's extraction (``signoff run signoff/pulda.toml``).

Result: ripple from 0.1 to 35 GHz at ss_hot from 2.54 to 0.95 dB, but with the output pads
at 5.0 um ff_cold rose from 0.90 to 1.31 dB. The slow corners fall towards 35 GHz and the
fast ones rise, so the row stayed unmet at the fast extreme.
