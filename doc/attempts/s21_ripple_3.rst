S21 ripple, attempt 3: the balance of pads, pad resistors and Cs
================================================================

Change: output pad size swept from 4.3 to 4.9 um, the pad resistor from 13 to 24 ohm, and
Cs with them, over the five corners and three crossings.

Run: sparam bench on the whole core's extraction at every point of the sweep, and
``signoff run signoff/pulda.toml`` on the design as built.

Result: the worst corner never came below 1.04 dB, and the slow and the fast extremes add
to about 2.05 dB whatever the balance. As built: 1.05 dB at ff_hot and 1.04 dB at ss_cold.
A probe with ideal capacitors across the emitter resistors took ss_cold to 0.91 dB and
ff_hot to 1.25 dB. The locked corners move the terminations (rppd) and the lines'
capacitance (HBTs and MIMs) in opposite senses for the match, about 0.9 dB between the
band's ends at each extreme (design failures, S21 ripple at the locked corners).
