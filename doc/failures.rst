Design failures
===============

Each note gives what failed, why, and what changed. They are in the order they were met
while the macro was brought up at typical. Figures come from ``signoff sim`` runs of the
named bench on the schematic unless a note says otherwise.

Gain cell and lines
-------------------

Low-frequency droop from self-heating
   S21 fell 0.9 dB below about 30 MHz (1.3 dB at ff_cold) in the first cell with Q1 at
   Nx = 4. The cause is Q1's electrothermal feedback in the model, with a thermal time
   constant of about 5 ns; the droop disappears with ``selft=0``. Q1 went to Nx = 8, which
   halves its thermal resistance, and the base network got Rc in series with Cc, so the
   base resistance is 1.28 kohm at DC and about 1 kohm above 30 MHz. The droop is now at
   most 0.27 dB with ideal bias.

A port named gnd is ngspice's ground
   An ammeter in series with a cell's ``gnd`` pin read zero, because ngspice ties any node
   called ``gnd`` to node 0. Supply currents are taken on the vcc side.

meas sp crashes ngspice 45
   ``meas sp`` stops ngspice at parse time. The S-parameter bench uses ``meas ac`` on the
   sp plot instead.

Bias
----

A PTAT drop cannot hold the cascode node 1.0 V below the collectors
   The planned vcas leg (a PTAT current in a resistor giving Vc - 1.0 V, lifted by a
   diode) put X 0.18 V low at ff_hot by hand, which takes Q2 over 1.45 V with the output
   swing. vcas is now vcc less a PTAT drop, so Q2 carries about one VBE plus 0.1 V.

Header drop at ss_hot
   A 200 um header PMOS dropped 0.11 V at ss_hot and took Q2's DC VCE to 1.12 V. It is now
   600 um.

Slow first bias
   With 40 uA in the core, an L = 1 um mirror and a 3 pF Miller capacitor the cells were
   within 10 % only 60 ns after enable. The core now runs 80 uA with L = 0.5 um and 1.5 pF.

Start pulse overdrive
   The start pulse pulled the mirror gate 0.4 V past its working level. The NMOS sinks
   then pulled vcasr down to 1.2 V and the replica's cascode saw 1.62 V at ff_cold in the
   wake bench. The pulse now goes through 5 kohm, which limits it to about one branch
   current.

vterm follower slew
   A 10 pF capacitor on the vterm follower's base, added to lower vterm's impedance, made
   vterm follow the loop with a 78 ns time constant. The wake bench then gave 71 ns and
   no gain after ready. The capacitor was removed.

Power-down and wake-up
----------------------

Clamping vb left Q1 half on and opened the replica loop
   The first power-down block clamped the cells' vb rail and fed it from the replica's
   vbr through a series switch. With vterm still up, Rs and Rb divide it to about 0.68 V
   on each base, so Q1 kept conducting tens of microamps. At power-down entry that current
   pulled the cascode node down to 0.6 V as vcas fell, and Q2 saw 1.87 V (wake bench,
   typical). Each cell now has an emitter switch: an lv NMOS (200 um) under Re turns the
   cell off with its base left biased, so the bias loop never opens and vterm keeps the
   input line charged while the cells are off. The series switch and the vb clamp are
   gone; the replica carries a quarter-size copy of the switch.

Cascode rail overshoot at enable
   The vcas leg's header turns on before the PTAT sink runs, so vcas rose to 2.48 V and
   the cascode node followed it to 1.87 V (Q1 VCE). The cells' vcas rail is now held at
   vdd_core until the sequencer's ``cascode`` step joins it to the bias block's own vcasr,
   two cycles before the cells turn on.

vcasr dip at the join
   Joining the cells' 4 pF rail to a 5 pF vcasr left vcas at 1.73 V when the cells turned
   on. The cascode node fell with the cells' current while the collectors were still near
   vcc, and Q2 saw 1.53 V. vcasr now carries 10 pF and the join comes two cycles before
   the cells turn on.

Floating emitter
   With the emitter switch open, the emitter node floated and was charged through Q1 from
   the cascode node as the bias came up. The cascode node fell to 0.87 V with vcas still
   held at 1.2 V, and Q2 saw 1.63 V. A 4 um lv PMOS now holds the emitter at vb while the
   cell is off.

vhold sag
   The four cascode-node ties (then 200 kohm) draw about 5 uA from vhold while enabled, enough to
   pull the 1.3 Mohm divider most of the way down to the cascode level (found from the
   operating point, not from a failing run). At power-down entry the cascode nodes would
   then rest on a vhold that needs microseconds to recover. A 20 kohm divider, switched on
   with the bias, now holds vhold near vcc/2 while enabled.

Cascode level at ss_hot
   With vcas 0.59 V below vcc at typical, Q2 reached 1.51 V at ss_hot in the wake bench
   (1.36 V in steady amplification). The vcas resistor was cut from 283 to about 230 ohm,
   which raises the cascode node by 0.1 V; the highest VCE over the five corners is now
   1.39 V (wake bench, ff_hot).

Power-down entry over 2 us
   The sleep bench, which holds the macro in power-down for 2 us after en falls, showed
   Q1 at 1.44 V at ff_hot. Three things added up. The cascode nodes, lifted to about
   1.5 V while the cells were off and vcas still up, pumped vhold to 1.49 V once its
   20 kohm divider turned off, and the weak divider needs microseconds to bring it back.
   The bias now stays on 15 cycles after the clamp (OFF_CYCLES), so vcas and the cascode
   nodes are down before the divider lets go. Then vcasr's 10 pF, joined to vcas through
   a low-ohmic switch as the bias turned off, lifted vcas again; that link is now about
   150 kohm. Last, en_hv falls before en_hv_n rises, and in between the divider's top half
   alone lifted vhold by 0.2 V; its top switch now takes en_a, which switches with en_hv.
   With those, the falling bases still dragged the cascode nodes 0.1 V under vhold (Q2 at
   1.46 V, ff_hot), so the ties went from 200 to 50 kohm. The worst over the five corners
   is now 1.45 V (sleep bench, ff_cold).

Benches and measurements
------------------------

Timestep too small in the wake bench
   At ``reltol=1e-4``, and later with the stronger bias, the wake bench stopped with a
   timestep too small at an HBT starting from zero current (Q1 of a cell, then the vterm
   follower). The wake bench now runs at the default reltol with ``rshunt=1e12``, which
   finished the failing run and then ran at all five corners.

A second analysis restarts the sequencer
   An ``ac`` analysis after the power-down transient restarted the Icarus co-simulation,
   which failed ("mismatched XSPICE/co-simulator input counts"). The power-down bench reads
   the vcas resistance from a 10 uA step inside the same transient instead.

Ready ahead of the gain
   With three settle cycles, two cascode cycles and three ready cycles, ready came 41.8 ns
   after en at typical. Two ready cycles bring it to 37.8 ns; the ``ready_after_gain`` row
   holds ready after the 1 dB point, which it is by at least 6.8 ns at every corner.

S21 flatness below 1 GHz
   S21 rose by up to 1.6 dB between 50 MHz and 2 GHz at typical (sparam bench). The input
   termination returns to vterm, whose plain follower presented about 9 to 15 ohm in that
   band, above the replica loop's bandwidth and below where the decoupling takes over.
   With vterm ideal the flatness was 0.2 dB. Three attempts were made. First, more
   follower current, more decoupling and a damping resistor, each on a copy of the sparam
   run, left 1.5 to 1.7 dB. Second, vterm became an npn follower at a fixed current inside
   a shunt loop, under 1 ohm to about 1 GHz; flatness came to 0.13 to 0.26 dB but 0.38 dB
   at ff_cold, where the remaining tilt is Q1's self-heating below 40 MHz. Third, Rb went
   from 1.28 to 1.36 kohm and Rc from 4.6 to 3.7 kohm, which brought every corner to
   0.22 dB or less (signoff run).

vterm buffer offset over temperature
   The shunt-loop buffer's follower current first came from the PTAT mirror, whose current
   rises with temperature while the helper's (vb over 300 ohm) falls, and vterm sat 14 to
   17 mV below vb at the hot corners. Its mirror now takes its reference from a resistor
   copy of the helper's load.

Decoupling against an inductive buffer
   A 5 pF capacitor on the new vterm resonated with the buffer's inductive output near
   5 GHz and raised its impedance there. vterm has no capacitor now.

Helper at power-down entry
   With the new buffer, the helper reached 1.57 V at power-down entry: the buffer's mirror
   kept driving the shunt, which pulled vterm, and through the replica's Miller capacitor
   n and vb, down while vlow was still up. The mirror is now shut from en_hv, which falls
   before en_hv_n rises, and a diode from vlow to vterm holds the helper within one VBE.
   Returned to vb, that diode leaked 0.11 mA at ff_hot and moved vb off vterm by 6 mV, so
   it returns to vterm.

Buffer reference at wake-up
   The buffer's reference transistor saw 1.69 V while n was still low at wake-up, because
   its switch passes en_hv less a threshold. A diode from its collector to its emitter
   holds it within one VBE.

Replica at ff_cold wake-up
   With the current-limited buffer charging vterm and the driver's 30 pF more slowly, the
   replica's base lagged and Q1r reached 1.45 V at ff_cold. A small follower from vlow
   helps charge vterm at wake-up.
