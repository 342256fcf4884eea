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
of ``.ci/run``, which runs ``signoff run`` on each configuration, the noise from
``make noise`` and the supply rejection from ``make supply``. "Extracted core" means that
the whole drawn core (four gain cells, both terminations, bias and power-down network, and
the wiring between them) was simulated from its layout's extraction (capacitance only),
with the lines and the kit's standard cells as schematic. "Model" figures come from the
real-number SystemVerilog model, fitted at each corner to its own transistor runs.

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

==================== ====================================== =========================================
Condition            Range                                  Corners
==================== ====================================== =========================================
vcc                  2.375 to 2.625 V                       ss at 2.375 V, ff at 2.625 V, tt at 2.5 V
vdd_core, vdd_seq    1.08 to 1.32 V                         with vcc, 1.2 V at tt
Temperature          0 to 100 C                             cold and hot at ss and ff, 27 C at tt
Process              tt, ss, ff                             HBTs, resistors and capacitors at wcs
                                                            with ss and at bcs with ff
Supply ramp          vcc from 0 V to full in 2 us or longer both supply orders
Source               50 ohm behind 30 pF
Load                 50 ohm returned to vcc
Clock                250 MHz, 50 ps edges
==================== ====================================== =========================================

A faster vcc ramp fails the 1.5 V collector-emitter limit: a ramp of 10 ns takes the
cascode transistors above it.

The crossings of these ranges that the locked corners tie together (slow devices with low
resistors and capacitors, and the reverse) are run by ``signoff/crossed.toml``.

Operation
---------

With ``en`` low the cells' emitter switches are open, the cascode bases are held from a
divider at 0.52 vcc, and the bias is off. A rising ``en`` passes a two-stage synchroniser;
the sequencer then turns the bias on with a one-cycle start pulse, joins the cascode rail
three cycles later, releases the cells two cycles after that, and asserts ``ready`` one
cycle after the release. By the phase of ``en`` against the clock, ``ready`` comes 32 to
36 ns after ``en`` in the logic, and 0.9 to 1.0 ns later at the macro's pin. The tone is
within 1 dB of its final amplitude 2.9 to 4.0 ns before ``ready``. A falling ``en`` clamps the
cells and drops ``ready`` at once and turns the bias off after a 15-cycle count. An ``en``
that returns during that count rejoins with the bias still on, and the gain is back within
1 dB 21 to 22 ns after it. An ``en`` that has reached the synchroniser's first stage by
the count's last clock edge holds the bias on for one more cycle and rejoins the same way.
One that comes later finds the bias off for at least two cycles and goes through the whole
wake-up, which the level shifters and the bias then follow cleanly. The clock gate closes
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
Added to the worst power-down figure, 5.627 uA at ff_cold and 100 C, this estimate gives
5.67 uA against the 10 uA limit. The sequencer's kit cells are simulated from their
schematic netlists, without wiring, with steps of up to 500 ps between clock edges. The
clock gate's switching current, which makes most of the figure, therefore reads low, and so
does the 5.67 uA estimate.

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

   Wake-up at tt in the wake bench's four bursts: from a long power-down (``en`` at
   21.2 ns), 12 ns after ``en`` fell, and back in the power-down count's second-to-last
   and last cycles (extracted core, wake).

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

Input coupling and long runs
----------------------------

The driver couples the input through its own DC block (30 pF in the operating conditions).
With the 50 ohm source and the macro's 50 ohm input termination around it, the block makes
a high-pass whose -3 dB corner lies near 1/(2 pi x 100 ohm x C). The table gives the corner
of the whole macro for a few blocks, taken from the source's open-circuit voltage to the
modulator's terminals, 3 dB below the gain at 1 GHz behind a 1 uF block (``lowfreq`` bench
at tt, ``make lowfreq``, extracted core). That reference gain, 6.81 dB, is the sparam
bench's 12.83 dB of S21 at 1 GHz less the 6.02 dB of the matched source.

=========  ================  ======================
DC block   -3 dB corner      1/(2 pi x 100 ohm x C)
=========  ================  ======================
10 pF      161.3 MHz         159.2 MHz
30 pF      54.3 MHz          53.1 MHz
100 pF     16.19 MHz         15.92 MHz
300 pF     5.42 MHz          5.31 MHz
=========  ================  ======================

At 30 pF the block's time constant is 3 ns, or 120 unit intervals, so a long run of equal
bits droops noticeably, which the PRBS7 eye (7 equal bits at most) does not show. The
``eye_runs`` bench is the eye bench with another pattern: PRBS7 holding one 66-bit run of
ones and, about two periods later, one 66-bit run of zeros, each between bits of the other
level and both after the 3.2 ns that the measurement leaves out. We take 66 bits because
64b/66b coding's sync header forces a transition at least every 66 bits while its
scrambler can turn a payload into 64 equal bits, so no longer run reaches the macro from
such a link. ``make eye_runs`` runs both benches at tt and at ss_hot, the corner of the
smallest PRBS7 eye, and ``tools/eye.py`` measures both the same way.

=======================================  ========  ========
Eye opening, 40 Gbit/s                   tt        ss_hot
=======================================  ========  ========
PRBS7 (eye)                              0.785 V   0.684 V
PRBS7 with 66-bit runs (eye_runs)        0.509 V   0.438 V
Highest HBT VCE with the runs            1.29 V    1.30 V
=======================================  ========  ========

The runs close the eye by 35 % at tt and 36 % at ss_hot. The opening stays above the
0.35 V that the eye row asks of PRBS7, with 0.09 V to spare at ss_hot.

Supply rejection
----------------

The modulator's 50 ohm returns to vcc, so any ripple on vcc that the output node does not
follow appears across the modulator. The ``supply`` bench puts a small AC signal on vcc,
and then on gnd, with the amplifier enabled, the input quiet behind the driver's 50 ohm and
30 pF, and the modulator returned to vcc. It prints the gain from each to the modulator's
terminals (out less vcc) from 1 MHz to 40 GHz. ngspice ties the macro's gnd to its own
ground node, so the bench moves every other source and return by the opposite amount
instead (vcc, vdd_core, the drivers' rail that stands for vdd_seq, and the driver's
return), which in a linear run is the same thing.

The bench drives vcc and gnd from ideal sources at the macro's pins. Its figures are
therefore the gain from whatever ripple is left between the pins, and the macro relies on
the chiplet's decoupling to keep that small: it holds no capacitor of its own between vcc
and gnd, only device and wiring capacitance. For example, 10 mV of ripple between vcc and
gnd at 100 MHz puts about 3.6 mV across the modulator at tt, and the same ripple near
40 GHz about 10 mV.

.. figure:: supply.png

   Gain from vcc and from gnd to the modulator's terminals at the five corners (extracted
   core, ``make supply``, supply).

Figures of the ``supply`` bench at each corner (extracted core, ``make supply``):

.. include:: results_supply.rst

Below about 20 MHz the figure is set by the bias current, which follows vcc through the
replica's PMOS mirror. From 20 MHz to about 1 GHz vb and vterm follow vcc (about -20 dB at
100 MHz), because the mirror's gate lags vcc and the replica loop's node takes the
difference, and the cells amplify what reaches their bases. Above a few GHz the output
line's capacitance to ground turns the 25 ohm of load and back-termination into a divider
from vcc, so near the line's cut-off the modulator sees the ripple on vcc nearly whole
(design failures, "Supply rejection").

From gnd the driver's return matters most. When the driver returns to the chiplet's
ground, any difference between that ground and the macro's gnd is input signal, and it
reaches the modulator with 4.5 to 8.3 dB of gain from 100 MHz to 10 GHz over the corners.
With the driver returned to the macro's gnd, the figure from gnd is close to the one from
vcc (last table), so the driver should return to the macro's gnd pin.

S-parameter files
-----------------

Every sign-off run writes a Touchstone file of the amplifier at each corner and mismatch
sample, ``build/signoff/pulda/spec/sparam/CORNER/pulda.s2p`` (50 ohm, real and imaginary
parts), for system simulation of the modulator segment. They are not committed.

Layout abstract
---------------

``make gds`` writes the core's LEF abstract, ``build/layout/core.lef``, from the drawn GDS
with ``layout/lef.py``, for the chiplet's floor plan. It holds the outline as a CLASS BLOCK
of 734.8 by 224.07 um, each of the 17 ports as a pin on the metal where the core's edge
carries it, and the rest of the metal as obstructions layer by layer. The area below the
gain cells and left of the input termination's decoupling capacitors (x below 268.1 um,
y below 179.23 um) holds nothing drawn and no obstruction, so the input line's inductors
can be placed there. The lef check of ``signoff run signoff/core.toml`` holds the abstract
to the layout: its size, every pin on its own net's metal, and every piece of metal under a
pin or an obstruction. The abstract is a build product and is not committed.

===========  =========  ===========================================  ===========
Pin          Layer      Place (um, lower left)                       Size (um)
===========  =========  ===========================================  ===========
it1 to it4   TopMetal1  bottom edge of the row, y 179.23; x 49.5,    6.0 x 1.0
                        124.5, 199.5 and 274.5
iend         Metal3     bottom edge of the row, x 349.06, y 179.23   2.0 x 1.0
ot1 to ot4   Metal3     top edge, y 223.07; x 76.8, 151.8, 226.8     6.4 x 1.0
                        and 301.8
oend         Metal2     top edge, x 1.2, y 223.57                    15.6 x 0.5
vcc          TopMetal2  left edge, x 0, y 187.23                     2.0 x 5.0
gnd          TopMetal2  top edge, x 390.8, y 222.07                  6.6 x 2.0
vdd_core     Metal4     top edge, x 420.2, y 223.07                  2.0 x 1.0
start        Metal4     top edge, x 416.0, y 223.07                  0.6 x 1.0
clamp        Metal4     top edge, x 417.4, y 223.07                  0.6 x 1.0
bias_en      Metal4     top edge, x 418.8, y 223.07                  0.6 x 1.0
cascode      Metal4     top edge, x 649.7, y 223.07                  0.6 x 1.0
===========  =========  ===========================================  ===========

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
power-down count, which the transistors finish in 21 to 22 ns.

Not run or not met
------------------

- S21 ripple from 0.1 to 35 GHz is 1.04 dB at ff_hot and 1.03 dB at ss_cold on the
  extraction, over the 1 dB that the project holds it to (0.98 dB at ff_cold, 0.96 dB at
  ss_hot, 0.25 dB at tt). The locked corners move the terminations and the lines'
  capacitance apart; three attempts left the slow and fast extremes adding to about
  2.05 dB (design failures, "S21 ripple at the locked corners"), and no untrimmed route is
  left. The row is out of reach: it carries its three attempts' records and stands in
  ``signoff/pending``, printed as unmet.
- Supply rejection has no row. The specification gives it no limit, and near the output
  line's cut-off the figure from vcc is within 1 dB of 0 dB at every corner, whatever the
  bias does. Three attempts to raise the bias rails' rejection cost wake-up time or the
  loop's damping, and the bias is unchanged (design failures, "Supply rejection"). The
  figures assume ideal vcc and gnd at the pins, and the gnd case is run by moving every
  other source instead of gnd itself.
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
