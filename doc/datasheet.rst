pulda datasheet
===============

pulda is a single-ended distributed amplifier macro in IHP SG13G2 that drives one segment
of a silicon Mach-Zehnder modulator from a 2.5 V rail. Four cascode npn13G2 cells sit
between two lumped artificial lines, each cell taking its input through a series MIM
capacitor, so that the input line carries the same phase per section as the output line up
to the Bragg frequency. A PTAT bias with a cascoded beta-helper replica sets the cells'
current, and a small sequencer on the chiplet's 250 MHz clock takes the macro in and out
of power-down between link bursts.

Every figure below names the run that made it. The results come from a clean-clone run
of ``.ci/run``, which runs ``signoff run`` on each configuration, and the noise from
``make noise``. "Extracted core" means that the whole drawn core (four gain cells, both
terminations, bias and power-down network, and the wiring between them) was simulated from
its layout's extraction (capacitance only), with the lines and the kit's standard cells as
schematic. "Model" figures come from the real-number SystemVerilog model, fitted at each
corner to its own transistor runs.

Ports
-----

========  =========  ===================================================================
Port      Direction  Function
========  =========  ===================================================================
in        input      RF input, 50 ohm, AC-coupled by the driver; biased inside to vterm
out       output     RF output, open collector line, 50 ohm load returned to vcc
vcc       supply     2.5 V analog rail: cells, lines, bias, level shifters
vdd_core  supply     1.2 V rail of the enable inputs of the power-down network
vdd_seq   supply     1.2 V rail of the sequencer, its clock gate and output inverters
gnd       ground     common ground
clk       input      chiplet clock, 250 MHz, 1.2 V logic
rst_n     input      asynchronous reset of the sequencer, low active, released on clk
en        input      amplifier enable, asynchronous, 1.2 V logic
ready     output     high once the gain is settled, 1.2 V logic
========  =========  ===================================================================

Operating conditions
--------------------

==================== ============================ =========================================
Condition            Range                        Corners
==================== ============================ =========================================
vcc                  2.375 to 2.625 V             ss at 2.375 V, ff at 2.625 V, tt at 2.5 V
vdd_core, vdd_seq    1.08 to 1.32 V               with vcc, 1.2 V at tt
Temperature          0 to 100 C                   cold and hot at ss and ff, 27 C at tt
Process              tt, ss, ff                   HBTs, resistors and capacitors at wcs
                                                  with ss and at bcs with ff
Source               50 ohm behind 30 pF
Load                 50 ohm returned to vcc
Clock                250 MHz, 50 ps edges
==================== ============================ =========================================

The crossings of these ranges that the locked corners tie together (slow devices with low
resistors and capacitors, and the reverse) are run by ``signoff/crossed.toml``.

Operation
---------

With ``en`` low the cells' emitter switches are open, the cascode bases are held from a
divider at 0.52 vcc, and the bias is off. A rising ``en`` passes a two-stage synchroniser;
the sequencer then turns the bias on with a one-cycle start pulse, joins the cascode rail
three cycles later, releases the cells two cycles after that, and asserts ``ready`` two
cycles after the release. The tone is within 1 dB of its final amplitude about 30 ns after
``en`` rises. A falling ``en`` clamps the cells and drops ``ready`` at once and turns the
bias off after a 15-cycle count. An ``en`` that returns during that count rejoins with the
bias still on, and the gain is back within 1 dB in 18 to 19 ns. The clock gate closes
once the sequence is back in its off state.

Results
-------

The table holds every row of the sign-off configurations, at its worst corner, from the
runs named in the Run column. The mismatch rows take 20 fixed-seed samples at tt. A row
marked stretch gates nothing.

.. include:: results.rst

The power-down current row counts vcc, vdd_core and vdd_seq with the clock running. The
sequencer's flip-flops run in co-simulation and draw nothing there; their leakage from the
routed sequencer's Liberty at the slow corner (1.08 V, 125 C) is 0.04 uA (``flow`` bench).
Added to the worst power-down figure, 5.64 uA at ff_cold and 100 C, this estimate gives
5.68 uA against the 10 uA limit.

Contact heads of the terminations
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Both terminations are short rppd resistors, and their contact heads make about a third of
their value. The kit's model carries each head as 35 ohm um divided by the resistor's
width (``rzspec`` in its rppd subcircuit). That figure is the same at every process corner
and moves only with its temperature coefficient of -950 ppm/K, and the process
specification gives it as a target without limits. The table shows what heads 20 % off do
to the ripple and the match at the two corners where the ripple is largest. Only the heads
of the input termination and the back-termination were scaled, no other resistor's.

The run is ``make heads``: ``signoff sim signoff/pulda.toml sparam`` at ss_cold and ff_hot
on the extracted core, then ``tools/heads.py`` on a copy of each run folder, which gives
the terminations' resistors their own ``rzspec`` and reruns ngspice there. At 1.0 the
copies reproduce the sign-off bench's figures.

======== ===== ===================== ============= =============
Corner   Heads S21 ripple, 0.1 to    Highest S11   Highest S22
               35 GHz                to 30 GHz     to 30 GHz
======== ===== ===================== ============= =============
ss_cold  0.8   0.48 dB               -21.1 dB      -15.4 dB
ss_cold  1.0   1.03 dB               -19.2 dB      -16.4 dB
ss_cold  1.2   1.58 dB               -17.7 dB      -17.0 dB
ff_hot   0.8   1.71 dB               -21.6 dB      -10.3 dB
ff_hot   1.0   1.04 dB               -25.1 dB      -11.1 dB
ff_hot   1.2   0.49 dB               -25.1 dB      -11.8 dB
======== ===== ===================== ============= =============

Heads 20 % low take both terminations about 7 % down. At ss_cold, where the terminations
stand high, that halves the ripple, and at ff_hot, where they stand low, it takes the
ripple to 1.71 dB; heads 20 % high do the reverse. S11 stays below -17.7 dB, and S22
comes within 0.3 dB of the -10 dB goal at ff_hot with low heads. The ripple figures above
therefore hold only for heads near the kit's value. A termination trimmed once at test
would take up the heads' spread together with the corners'.

Back-termination current
^^^^^^^^^^^^^^^^^^^^^^^^

The back-termination carries the part of the cells' DC current that the load does not
take, a little over half of it. It is six rppd segments of 24.75 by 0.52 um in series, and
each of its twelve heads holds one row of 72 contacts and 60 Via1 cuts. The SG13G2
Process Specification ("Maximum Current Densities") rates a contact at 0.3 mA and a Via1
at 0.4 mA, both for less than 0.01 % failures in 11 years at 105 C, so one head is rated
for 21.6 mA through its contacts and 24 mA through its vias. The rating's 105 C lies above the 100 C of the operating range, so
the current was taken at 105 C itself: the ff_hot corner (ff devices, bcs resistors,
capacitors and HBTs, 2.625 V) with its temperature raised to 105 C, with 20 mismatch
samples (``signoff sim signoff/pulda.toml sparam --corner ff_hot --samples 20 --at
temp=105``, extracted core). The sparam bench prints the current as
``back_termination_ma``, the DC current of the output line's first inductor, which carries
the back-termination's current and nothing else.

========================================================== ============ ========
Case                                                       Current      Margin
========================================================== ============ ========
ff, 105 C, no mismatch                                     13.46 mA     60 %
ff, 105 C, worst of 20 mismatch samples                    14.73 mA     47 %
ff, 105 C, worst of 20 other samples (``--seed 1``)        15.05 mA     44 %
tt, 27 C, worst of 20 mismatch samples                     9.99 mA      116 %
========================================================== ============ ========

The margin is the contacts' 21.6 mA over the current, less one. The tt line comes from
``signoff sim signoff/pulda.toml sparam --corner tt --samples 20``.

Curves
------

.. figure:: sparam.png

   S21, S11, S22 and mu at the five corners (extracted core, ``signoff run
   signoff/pulda.toml``, sparam).

.. figure:: eye.png

   Eye at 40 Gbit/s PRBS7, 0.2 Vpp across the matched input with 8 ps edges, at tt and
   at the corner with the smallest opening (extracted core, eye).

.. figure:: wake.png

   Wake-up at tt: ``en`` rises at 20.3 ns, falls at 100.3 ns and returns at 112.3 ns
   (extracted core, wake).

.. figure:: noise.png

   Noise figure from a 50 ohm source and output noise density into 50 ohm (extracted
   core, noise).

.. figure:: core_layout.png

   The whole drawn core (``layout/core.tcl``, drawn by ``layout/render.py``): the gain
   cells along the top edge, the input termination and its decoupling below the row's
   end, bias and power-down beside it.

Noise
-----

The noise bench drives the amplifier from a 50 ohm source and loads it with 50 ohm, both
noiseless, and takes the noise figure against a 50 ohm source at 290 K from ngspice's
``.noise`` on the extracted core. The kit's rppd resistors make thermal noise in it (a lone
rppd gives 4kTR). Below about 10 GHz the noise is set by Rs, the 240 ohm resistor across
each cell's input capacitor, whose noise reaches the base until Cs shorts it, and by the
replica that sets vb; above 60 GHz by the lines' cut-off.

.. include:: results_noise.rst

``eye_v`` is the eye opening of the eye bench at the same corner, which is free of noise
because ngspice's devices are silent in a transient. ``eye_noise_v`` is an estimate of the
opening that this noise would leave: ``eye_v`` less 14.06 times the rms output noise from
100 MHz to 100 GHz (7.03 sigma on each side, a bit error ratio of 1e-12).

S-parameter files
-----------------

Every sign-off run writes a Touchstone file of the amplifier at each corner and mismatch
sample, ``build/signoff/pulda/spec/sparam/CORNER/pulda.s2p`` (50 ohm, real and imaginary
parts), for system simulation of the modulator segment. They are not committed.

Model
-----

``model/pulda.sv`` is a real-number model of the macro with the sequencer inside it. Its
amplifier is a two-pole response (low-frequency gain, natural frequency and damping), an
output compression by tanh to the measured limit, and a gain that is zero while the cells
are clamped and settles after the release. The ``model`` bench fits these parameters at
each corner to an AC run, a tone in amplitude steps and a wake-up transient on the
extracted core, then runs the model in Icarus. ``model/pulda_params.svh`` holds the fit at
tt, which the sequencer's bench uses.

Figures of the ``model`` bench at each corner (``signoff run signoff/pulda.toml``). Every
figure in this table is the model's, except ``s21_1g_db``, which is the transistors' S21
at 1 GHz from the bench's own AC run at the same corner.

.. include:: results_model.rst

The two poles cannot follow the lines' steep cut-off above 70 GHz, so the fit stops at the
first point 6 dB below the low band (a -3 dB point of 70.7 GHz in the fit against 74.6 GHz
on transistors at tt, model and sparam benches of the sign-off run). The transistors clip
unevenly, much closer above the resting output than below it (measured before the core was
drawn whole: 0.46 V above and 1.2 V below), where the model's tanh is symmetric and
fitted to half the peak-to-peak swing. The wake-up settling is taken from a start out of
full power-down, so the model is pessimistic for an ``en`` that returns during the
power-down count, which the transistors finish in 18 to 19 ns.

Not run or not met
------------------

- S21 ripple from 0.1 to 35 GHz is 1.05 dB at ff_hot and 1.04 dB at ss_cold on the
  extraction, over the 1 dB that the project holds it to (0.99 dB at ff_cold, 0.97 dB at
  ss_hot, 0.20 dB at tt). The locked corners move the terminations and the lines'
  capacitance apart; three attempts left the slow and fast extremes adding to about
  2.05 dB (design failures, "S21 ripple at the locked corners"). It stands in
  ``signoff/pending``.
- The core is drawn whole, but the lines' inductors and output pads are lumped models
  outside it, extraction is of capacitance only, and the kit's standard cells (the
  sequencer's clock gate and inverters) are simulated from their SPICE netlists. No DRC or
  LVS of the whole macro with its lines was run.
- The terminations' small spread over the corners rests on the contact heads' resistance,
  which the kit's corners hold fixed and the process specification gives as a target with
  no limits. "Contact heads of the terminations" gives the ripple and match with the heads
  20 % off, from copies of the sparam runs; no row bounds them.
- The sign-off extraction merges parallel HBT instances, so the bias block's PTAT pair and
  the replica's two Q1 draw one mismatch sample each in the extracted mismatch runs, where
  the schematic gives them two.
- Mismatch is run at tt (20 samples) and, for S21, at one crossing. The crossings are run
  at three points of the specification's ranges, not at all of them.
- The noise figure comes from ``.noise`` with the amplifier enabled and the sequencer idle;
  ngspice has no periodic noise analysis, so any noise that the clock adds is not in it.
  The noisy eye opening is an estimate from the rms noise.
- ``rst_n`` is assumed to be released by a synchroniser on ``clk`` outside the macro; the
  sequencer has none of its own, and the flow's constraints time it that way.
- The flow's own ``make drc`` and ``make lvs`` were not run; the routed sequencer is judged
  by its routing violations and its slack at the slow and fast corners, both timed with
  the one RC corner that the platform gives.
