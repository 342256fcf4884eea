Design review
=============

The plan was reviewed before design work by reading and hand calculation, the design as
built was reviewed again on the schematic (cases B1 to B6), and the macro was reviewed a
third time on its extracted core (cases C1 to C3), and a fourth time with the flat band and
the core drawn whole (cases E1 to E7). The table keeps each failing case, how
severe it is, the fix, and the run that covers it. "Run" names a bench of
``signoff/pulda.toml`` (or of ``signoff/crossed.toml`` for the crossings, ``signoff/core.toml``
for the drawn core). Figures marked "extracted" in rows R1 to B6 come from the sign-off run
on the drawn blocks' extraction at the five corners, before the core was drawn whole;
figures in rows C1 to C3 and E1 to E7 come from runs on the whole core's extraction; figures marked
"schematic" from ``signoff sim ... --schematic`` runs of the same benches; "not yet run"
says what is still missing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - R1
     - An npn follower for vcas would need its base above vcc; held at vcc it gives Q2
       1.53 to 1.63 V peak with the eye pattern.
     - high
     - No follower in the vcas path. vcas is vcc less a PTAT drop in a resistor leg
       (vcasr), so Q2 carries about one VBE plus 0.1 V; the planned diode lift was dropped
       because a PTAT drop cannot hold 1.0 V over temperature.
     - eye bench ``vce_max_v`` at all five corners: 1.23 to 1.39 V (extracted). Run.
   * - R2
     - Cs with the base's own input resistance is a 0.3 to 0.5 GHz high-pass; at ss_hot
       S21 at 1 GHz loses up to 1.1 dB and PRBS7 wanders.
     - high
     - Rs across Cs with Rs Cs = (Rb || Rin) Cin, Rb well below Rin, and the input line at
       the base level through vterm so Rs carries no DC. The bandwidth takes the upper
       crossing only.
     - sparam bench from 10 MHz, ``s21_flat_db`` and the ``s21_flatness`` row (0.3 dB):
       0.18 to 0.28 dB over the five corners, worst ff_cold (extracted). Run. A plain vterm
       follower had left 1.6 dB; vterm is now a follower inside a shunt loop. Two crossings
       exceed 0.3 dB (see Crossings).
   * - R3
     - The gain budget overstated gm by 13 to 27 %; S21 came to 8.4 dB at ss_hot.
     - high
     - Budget from the model's operating point: Q1 at Nx = 8, 6.3 ohm of degeneration
       including the emitter switch, k = 0.80 (0.71 at first, see B5).
     - sparam bench at all five corners, S21 at 1 GHz 11.78 dB or more (ss_hot, extracted);
       20-sample mismatch row at tt: 12.25 to 13.36 dB, 67 to 78 mW (extracted). Run.
   * - R4
     - In power-down only leakage holds the cascode node; Q1 reaches 1.53 to 1.64 V.
     - high
     - Each cascode node is tied to vhold (0.52 vcc) through 50 kohm of rhigh and vcas is
       held at vdd_core. A 20 kohm divider holds vhold while enabled so that it is right
       at power-down entry, and the bias stays on 60 ns after the cells are switched off
       so that vcas is down before it lets go.
     - pd bench, X of each cell and ``vce_max_v`` at all corners and at 100 C: X at
       0.52 vcc (see B6), ``vce_max_v`` 1.37 V at most (extracted). The sleep bench wakes
       the macro and holds it in power-down for 2 us after en falls (quiet input; the wake
       bench carries the tone through the first 40 ns after en falls): ``vce_sleep`` row,
       1.40 V at most (ff_cold, extracted). Run at all corners.
   * - R5
     - Bias HBTs (replica, helper, core) exceed 1.5 V.
     - high
     - Cascoded replica (its cascode base on the cells' vcas, with a collector clamp),
       helper and follower collectors on a lowered rail, core npn behind 5 kohm and a
       series switch, pull-downs in power-down.
     - ``vce_max_v`` over every HBT (26, listed from the expanded netlist, worst named in
       the log) in the eye, pd, wake, startup and sleep benches at all corners. Run;
       worst 1.43 V (wake, ff_cold, extracted).
   * - R6
     - A self-gated sequencer clock deadlocks or never powers down.
     - high
     - The synchroniser runs on the gated clock, and the gate is enabled by ``en`` or by
       the sequencer's own ``busy`` (synchroniser or bias still on), so it opens on a
       rising en and closes only after bias_en has dropped.
     - wake bench (en rises and falls, ready and the tone checked) and sleep bench
       (``sleep_current`` row: 3.9 uA at tt and 5.3 uA at most over the corners (extracted) from every rail 2 us after en falls at 100 C, so
       the clock gate has closed). The sequencer's own bench (``seq``) raises en at six
       phases of the clock and checks every count (see S2). Run.
   * - R7
     - Muting through vcas overstresses Q2; clamping vb eats the release budget.
     - medium
     - The cells are switched off at their emitters with the base left biased, and vcas
       joins the bias two cycles before the cells turn on.
     - wake bench ``vce_max_v`` and ``wake_ns`` at all corners: 1.43 V at most, 30 to
       31 ns (extracted). Run.
   * - S1
     - The driver's DC block discharges in power-down and cannot recharge in 40 ns.
     - high
     - The eye and wake benches use a 30 pF block, and the wake bench starts with it
       discharged (the line sits at 0 V in power-down). vterm recharges it during the
       settle count, before the cells turn on.
     - wake bench at all corners, 31 ns at most (extracted). Run.
   * - S2
     - ready asserts about 10 ns before the gain is within 1 dB.
     - medium
     - Ready comes one cycle after the cells turn on (two until E1), which is after the
       1 dB point.
     - ``ready_after_gain`` row (wake bench): 2.89 ns or more at all corners (extracted,
       one ready cycle since E1; 6.79 ns with two).
       The sequencer's bench (``seq``) counts every edge of start, bias_en, cascode, clamp
       and ready from the synchronised en against the RTL's parameters, on every burst and
       on each re-enable from STOP, and catches the planted fault ``ready_count_short``
       (the release count one short), which the 1 dB check alone passed. Run.
   * - S3
     - The power-down figure leaves out the sequencer, which alone exceeds the limit.
     - high
     - The clock is gated at the macro's entry by a kit clock-gating cell, and vdd_seq
       is counted in ``ipd_ua`` with the clock running.
     - pd bench: vdd_seq draws about 3 uA (the gate and the inverters). The flip-flops
       run in co-simulation and draw no current there; their leakage from the routed
       sequencer's Liberty at the slow corner, 0.04 uA (flow bench), is added to the
       worst power-down figure in the datasheet as an estimate (5.67 uA).
   * - S4
     - Clamping vb opens the replica loop, so the bias cannot settle before release.
     - high
     - vb is never clamped: the cells turn off at their emitters and the loop regulates
       throughout.
     - wake bench, vb and vterm at the cells' release against their settled values: vb
       within -5.4 to +7.3 mV and vterm within -2.9 to +5.9 mV at the five corners
       (extracted). Run.
   * - S5
     - No bench shows that the bias feedback loops are stable.
     - high
     - Load steps on vb, vterm and vcas with the cells running; the dip below the settled
       level (about 20 % for 45 degrees of phase margin) and the ripple with no stimulus.
     - loop bench, rows ``bias_loop_damping`` and ``bias_loop_quiet`` at all corners:
       undershoot 11.5 % at most (ff_cold), no ripple without a stimulus (extracted). Run. A loop-gain
       run with the loop broken is not made; the step response stands in for it.
   * - S6
     - The cascode bases are at high impedance in power-down.
     - medium
     - vcas is held at vdd_core by an hv NMOS of about 5 kohm (a transmission gate at
       first, see B2), slow enough that the cascode nodes follow vcas down at power-down
       entry; the cascode nodes are tied to vhold through 50 kohm.
     - pd bench ``vcas_pd_ohm``, read 180 ns after a 10 uA step, and ``vcas_tau_ns``: 5.3 kohm
       and 21 ns at tt, 3.9 to 8.0 kohm over the crossings (schematic); extracted 5.3 kohm and 22 ns at tt, 5.0 to 7.2 kohm and 19 to 33 ns over the corners at 27 and 100 C.
       Run.
   * - B1
     - en returning during the power-down count restarted the whole wake-up: about 83 ns
       from en to gain after a 12 ns gap.
     - high
     - A rising en in STOP goes straight to CASCODE with the bias still on (no start pulse,
       no settle count).
     - wake bench, second burst 12 ns after en falls, timed from its own rising edge: rows
       ``rewake`` (40 ns) and ``rewake_ready_after_gain``, and ``vce_wake`` through both
       bursts. Schematic 18 to 19 ns at the five corners; extracted 18 to 19 ns, with
       ``vce_wake`` 1.43 V at most through both bursts, and 21 to 22 ns once every en comes
       at the clock phase sampled last (E1). Run. The sequencer's own bench
       (``seq``) raises en again 0 to 23 cycles after it falls at fourteen clock phases,
       572 times in STOP, with no failure; the planted fault ``ready_with_release`` is
       caught by it.
   * - B2
     - With vdd_core up before vcc, the vcas hold's PMOS (vdd_core source, vcc well)
       conducted 0.24 mA into the unpowered vcc.
     - medium
     - The hold is an NMOS alone (4 um). Found with it: with vcc up first, the level
       shifters half-latched and Q2 saw 2.27 V; they now have keepers and a power-up
       capacitor, and vhold a capacitive divider from vcc.
     - start-up bench in both supply orders (each rail ramped with the other at 0 V): the
       current each down rail takes back, and ``vce_startup`` over both runs. Extracted:
       1.39 V at most; while vcc is down, vdd_core drives at most 0.23 uA into it (0.24 mA
       before); while vdd_core is down, at most 4.1 uA flows back into it (ss_cold); 14.9
       to 26.0 mA of cell current after either order. Run; this closes the former ``supply_order`` item.
   * - B3
     - The eye measurement sorted samples by their own level, so it could never report a
       closed eye.
     - medium
     - Each unit interval is classified by the bit sent (the source waveform written beside
       the output), aligned by the latency and polarity found by correlation.
     - tests: closed eyes through 50 and 80 ps lags (-0.067 and -0.118 V), an eye whose
       worst one lies under the mean (0.11 V), each in both polarities, a late inverted
       output, and a record without the sent input. Run (make test).
   * - B4
     - The S4 and S6 figures did not come from the runs they named.
     - medium
     - The wake bench prints vb and vterm at the cells' release; the pd bench reads vcas
       180 ns after its 10 uA step (over five time constants) and the time constant; the
       sleep bench prints vcas when the bias lets go.
     - See S4 and S6. The 15-cycle power-down count (60 ns) is 2.8 time constants of the
       hold at tt; at ss, 0 C and vdd_core 1.32 V the hold brings vcas from 2.2 V only to
       1.88 V by then (sleep, slow and cold at 2.625 V, schematic), and the entry is still
       within 1.45 V there (B6).
   * - B5
     - Gain margin at the crossings: 9.85 dB with slow devices and low passives, three
       sigma of mismatch from 9 dB; flatness 0.35 to 0.47 dB at three crossings.
     - medium
     - The cell current's spread narrowed at its source (the PTAT pair as 2 against 4
       instances at a ratio of 16, the replica's Q1 as two instances): power sigma 6.2 to
       2.5 mW (schematic). k raised from 0.71 to 0.80 (+1 dB everywhere).
     - sparam at the crossings and over 20 samples: schematic worst crossing 10.84 dB;
       extracted 10.85 dB there, and over 20 samples 10.40 to 11.37 dB, mean less three
       sigma 10.14 dB. Flatness at that crossing stays over 0.3 dB (0.32 dB, extracted): see
       Crossings.
   * - B6
     - Power-down entry took the cells' Q2 to 1.494 V at ss, wcs, 0 C, 2.625 V, low
       passives (sleep bench).
     - high
     - vhold at 0.52 vcc (and its capacitors in the same ratio), which gives Q2 the 0.08 V
       that the falling bases take from the cascode nodes when the bias lets go.
     - sleep bench at that crossing: 1.416 V (schematic), 1.40 V (extracted), row
       ``vce_sleep`` of 1.45 V in ``signoff/crossed.toml``. Run.
   * - C1
     - S21 dipped by up to 2.5 dB inside the band with high resistors (9.38 dB at 20 GHz
       against 11.78 dB at 1 GHz at ss_hot), and no row saw it.
     - high
     - The cells' transadmittance is flat; the lines were mismatched. The input termination
       is short and narrow and the back-termination short segments (6 % spread, no
       26 fF of their own), vterm is decoupled at the termination through 8 ohm, the input
       tap pads are gone and the output pads have 13 ohm under them (design failures,
       in-band dip). The sweep runs to 200 GHz, so the -3 dB point is always found; mu is
       still taken from 0.1 to 100 GHz.
     - sparam rows ``s21_in_band`` (9 dB), ``s21_ripple`` (1 dB) and ``group_delay_spread``
       (5 ps) at the five corners and over 20 mismatch samples, and the same three at the
       crossings. On the whole core's extraction: S21 at least 10.6 dB, group-delay spread
       2.9 ps at most, ripple 0.20 dB at tt, 0.97 to 1.05 dB at the four extremes and
       0.29 to 0.46 dB at the crossings. Run; the ripple row stands in
       ``signoff/pending`` at 1.05 dB (ff_hot) and 1.04 dB (ss_cold) after three attempts.
   * - C2
     - The flatness row at the slow, low-passives crossing stood at 0.321 dB after three
       attempts on the base network.
     - medium
     - At the droop itself: Q1 is four devices of Nx = 2, each on its own quarter of Re,
       which heat 13 % less than one of Nx = 8; Rc 3.7 kohm and Cs 12.4 by 13.2 um to suit.
     - ``signoff/crossed.toml`` flatness row: 0.26 dB at that crossing, 0.28 dB at most
       over the three crossings and the five corners (extracted). Run; met.
   * - C3
     - The wiring between the drawn blocks was an estimate that no check covered.
     - medium
     - The core is drawn whole by ``layout/core.tcl``: the leaf blocks placed as the floor
       plan has them and the rails drawn between them.
     - ``signoff/core.toml``: DRC and LVS of the whole core and a row on the core alone
       (the four cells' current, 18.1 mA at tt); every bench of ``signoff/pulda.toml`` and
       ``signoff/crossed.toml`` simulates its extraction, which replaces the estimated
       wire loads. The leaf blocks keep their rows in ``signoff/blocks.toml``. The layout
       fault ``emitter_strap`` is caught by the core's LVS. Run.
   * - E1
     - en back in the power-down count's last cycle pulsed bias_en off for one cycle and
       ran a full wake-up: the beta helper ``xqh`` reached 1.596 V at ss, wcs HBTs, bcs
       passives, 2.625 V and 0 C, and ready came 40.0 to 40.8 ns after en. Ready on an
       ordinary wake-up could also come past 40 ns at the clock phase sampled last.
     - high
     - The count's end also reads the synchroniser's first stage, so an en that has
       reached it holds bias_en a cycle and takes the short path; any later en finds
       bias_en off for two cycles at least. The replica's emitter switch follows en_a, so
       the replica conducts only while the PTAT mirror feeds it. The ready count is one
       cycle (design failures, en back in the power-down count's last cycle).
     - wake bench, four bursts with every en 0.2 ns after the edge that samples it last
       (from a long power-down, 12 ns after en fell, and back in the count's second-to-last
       and last cycles), at the five corners and the three crossings: rows ``vce_wake``,
       ``ready_bound``, ``reenable_wake``, ``reenable_ready_after_gain`` and
       ``reenable_function``: VCE 1.29 to 1.40 V over the corners and 1.31 to 1.42 V at
       the crossings, ready 36.9 to 37.0 ns, the tone within 1 dB by 34 ns, ready 2.89 ns
       after it at least, gain 10.86 dB at least (extracted). On copies of the run the
       helper's VCE in the last burst is 1.23 V at the slow, low-passives crossing, against
       1.445 V with the bias_en-driven replica switch. Sequencer bench: the re-enable at
       every cycle of the count and eight past it, at fourteen clock phases after falls at
       two phases, with every count checked, no single-cycle bias_en pulse and ready within
       40 ns (``ready_bound_logic``, 36.0 ns); the planted fault ``reenable_dip`` is
       caught by it. Within the count the bias never turns off, so the analog runs take
       the count's early and last two cycles and the logic bench every cycle. Run.
   * - E2
     - The ripple row stood at 1.05 dB (ff_hot) and 1.04 dB (ss_cold) after three
       attempts, and no untrimmed route was left.
     - medium
     - The row carries ``out_of_reach`` with its three attempts' records and stays in
       ``signoff/pending`` with its best figure; the analysis (design failures, S21 ripple
       at the locked corners) adds the kit's resistor corners and the emitter-peaking probe.
     - sparam bench, unchanged; ``s21_ripple`` printed unmet, 1.04 dB at ff_hot and
       1.03 dB at ss_cold with the six-segment back-termination (E4). Run.
   * - E3
     - The terminations lean on contact-head resistance that no corner moves and the
       process specification gives without limits.
     - low
     - The datasheet gives ripple, S11 and S22 at ss_cold and ff_hot with the heads at 0.8,
       1.0 and 1.2 times the kit's value.
     - ``make heads`` (``tools/heads.py`` on copies of the sparam runs): ripple 0.48 to
       1.58 dB at ss_cold and 1.71 to 0.49 dB at ff_hot over heads 0.8 to 1.2, S11 at most
       -17.7 dB. No row. Run.
   * - E4
     - The back-termination's contacts kept 3 % over 14 mA. At the rating's own 105 C the
       worst of 20 samples at ff drew 15.33 mA, 6 % over the four segments' 14.4 mA.
     - low
     - Six segments 24.75 by 0.52 um, 72 contacts and 60 Via1 a head (21.6 mA), for the
       same value and share of head; the first output pad from 4.6 to 3.45 um for the
       heads' capacitance.
     - sparam at ff_hot and 105 C over 20 samples: 14.73 mA worst, 47 % margin (15.05 mA
       and 44 % with another seed). ``back_termination_r`` and the whole core's DRC and LVS
       (``signoff/blocks.toml``, ``signoff/core.toml``). S22 is 0.7 to 1.1 dB worse than
       with four segments; flatness and ripple are kept. Run.
   * - E5
     - A README figure disagreed with its run.
     - low
     - The README's results table is written by ``doc/results.py --readme`` from the same
       sign-off run as the datasheet's tables (``make datasheet``).
     - Reading, after ``make datasheet`` on the clean-clone run. Run.
   * - E6
     - The datasheet gave no low-frequency corner for the input and no eye with long runs.
     - low
     - ``lowfreq`` bench (the corner against the driver's DC block) and ``eye_runs`` (PRBS7
       with a 66-bit run of each level, the 64b/66b bound), both in the datasheet.
     - ``make lowfreq`` at tt: 54.3 MHz with 30 pF (161.3 MHz with 10 pF, 5.42 MHz with
       300 pF). ``make eye_runs``: 0.509 V at tt and 0.438 V at ss_hot against 0.785 and
       0.684 V with PRBS7. No row. Run.
   * - E7
     - Supply ripple reached the modulator at -9 to -11 dB between 30 MHz and 1 GHz, and no
       bench covered it.
     - medium
     - A bench of its own, the paths named in the design failures (supply rejection); three
       attempts at the bias rails cost wake-up gain or loop damping and were not kept. The
       datasheet states the decoupling that the macro leaves to the chiplet.
     - ``make supply`` at the five corners: from vcc -26.0 to -30.9 dB at 1 MHz, -7.4 to
       -10.3 dB at 100 MHz, -0.7 to +0.1 dB at 40 GHz. No row, since the figure near the
       line's cut-off is set by the load and back-termination, not by the bias. Run.

Crossings
---------

The locked corners move MOS devices, HBTs and passives together. Each crossing below moves
one assumption against the others; each was run once on the schematic with the short
benches of every block. "First" is the design as it stood before the review's repairs;
"final" is the design as committed. The pd and sleep figures come from a sweep made during
the repairs, after the vhold change and before the last bias and level-shifter changes.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 8 8 10 10 16

   * - Crossing (MOS, HBT, R and C, vcc, temperature)
     - S21 first / final (dB)
     - flat first (dB)
     - flat final (dB)
     - pd (uA)
     - pd VCE (V)
     - start-up VCE, two orders (V)
     - start-up current (mA)
     - sleep VCE (V)
   * - fast and hot at low supply (ff, bcs, wcs, 2.375 V, 100 C)
     - 12.39 / 13.30
     - 0.21
     - 0.18
     - 3.91
     - 1.24
     - 1.06 / 1.33
     - 20.9
     - 1.33
   * - slow and cold at high supply (ss, wcs, bcs, 2.625 V, 0 C)
     - 10.93 / 11.85
     - 0.35
     - 0.28
     - 4.35
     - 1.37
     - 1.24 / 1.39
     - 18.6
     - 1.42 (1.416 final)
   * - passives low, slow devices (ss, wcs, bcs, 2.375 V, 100 C)
     - 9.85 / 10.84
     - 0.47
     - 0.36
     - 3.94
     - 1.24
     - 1.07 / 1.34
     - 24.1
     - 1.35
   * - passives high, fast devices (ff, bcs, wcs, 2.625 V, 0 C)
     - 13.14 / 14.03
     - 0.38
     - 0.36
     - 4.09
     - 1.37
     - 1.31 / 1.40
     - 15.7
     - 1.42
   * - MOS slow, HBT fast, 0 C (ss, bcs, typical, 2.5 V)
     - 12.52 / 13.42
     - 0.20
     - 0.22
     - 3.77
     - 1.30
     - 1.17 / 1.34
     - 16.9
     - 1.35
   * - MOS slow, HBT fast, 100 C
     - 12.15 / 13.07
     - 0.09
     - 0.12
     - 4.04
     - 1.30
     - 1.06 / 1.33
     - 23.0
     - 1.34
   * - MOS fast, HBT slow, 0 C (ff, wcs, typical, 2.5 V)
     - 11.28 / 12.20
     - 0.25
     - 0.20
     - 3.89
     - 1.30
     - 1.19 / 1.33
     - 16.7
     - 1.33
   * - MOS fast, HBT slow, 100 C
     - 10.76 / 11.76
     - 0.25
     - 0.21
     - 4.54
     - 1.30
     - 1.13 / 1.35
     - 22.4
     - 1.35

What failed, and what was done:

- Gain margin with slow devices and low passives (B5): mended at the cause, the divider
  ratio and the bias current's spread. ``signoff/crossed.toml`` keeps S21 at 1 GHz at the
  three crossings that failed and its mean less three sigma over 20 samples at the lowest
  one, on the extraction: 10.85, 14.01 and 11.85 dB, and 10.14 dB for the mean less three
  sigma (sigma 0.23 dB).
- Flatness (the project's 0.3 dB row) at the two crossings where resistors and capacitors
  move against the HBTs: 0.47 and 0.38 dB first, 0.36 dB on the final schematic, and on
  the extraction 0.32 dB with slow devices and low passives, 0.22 dB with fast devices and
  high passives (0.29 dB slow and cold at high supply). The thermal droop below 30 MHz and
  the divider's high-frequency ratio follow the HBT corner, while the compensating base
  network follows the resistors. Three attempts on the base network each moved the excess
  to the cold end; a fourth, at the droop itself (Q1 spread over four devices), brought it
  to 0.26 dB at that crossing and 0.28 dB at most over the crossings and corners on the
  whole core's extraction (C2, design failures). It is a row of ``signoff/crossed.toml``.
- Collector-emitter margin at power-down entry (B6): mended, row ``vce_sleep`` (1.45 V)
  at that crossing in ``signoff/crossed.toml``.
- The replica's Q1 at wake-up, met at the slow, cold, high-supply crossing after the PTAT
  change (1.575 V): mended by taking the replica's cascode base from the cells' vcas (see
  the design failures).
- Nothing else failed: every crossing meets 9 dB with more than 1.8 dB to spare on the
  schematic, and every VCE above is under 1.45 V.
