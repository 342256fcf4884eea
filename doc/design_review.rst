Design review
=============

The plan was reviewed before design work by reading and hand calculation, and reviewed
again later for cases the first pass missed. The table keeps each failing case, how
severe it is, the fix, and the run that covers it. "Run" names a ``signoff sim`` bench on
the schematic, with the corners at which it has been made; "not yet run" says what is
still missing.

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
     - eye bench ``vce_max_v`` at all five corners: 1.22 to 1.38 V. Run.
   * - R2
     - Cs with the base's own input resistance is a 0.3 to 0.5 GHz high-pass; at ss_hot
       S21 at 1 GHz loses up to 1.1 dB and PRBS7 wanders.
     - high
     - Rs across Cs with Rs Cs = (Rb || Rin) Cin, Rb well below Rin, and the input line at
       the base level through vterm so Rs carries no DC. The bandwidth takes the upper
       crossing only.
     - sparam bench from 10 MHz, ``s21_flat_db`` and the ``s21_flatness`` row (0.3 dB).
       0.09 dB at tt, 0.21 dB at ss_hot, 0.22 dB at ff_cold. Run. A plain vterm follower
       had left 1.6 dB; vterm is now a follower inside a shunt loop.
   * - R3
     - The gain budget overstated gm by 13 to 27 %; S21 came to 8.4 dB at ss_hot.
     - high
     - Budget from the model's operating point: Q1 at Nx = 8, 6.3 ohm of degeneration
       including the emitter switch, k = 0.71.
     - sparam bench at all five corners, S21 at 1 GHz 10.8 dB or more (worst ss_hot);
       20-sample mismatch row at tt, 11.2 dB or more. Run.
   * - R4
     - In power-down only leakage holds the cascode node; Q1 reaches 1.53 to 1.64 V.
     - high
     - Each cascode node is tied to vhold (vcc/2) through 50 kohm of rhigh and vcas is
       held at vdd_core. A 20 kohm divider holds vhold while enabled so that it is right
       at power-down entry, and the bias stays on 60 ns after the cells are switched off
       so that vcas is down before it lets go.
     - pd bench, X of each cell and ``vce_max_v`` at all corners and at 100 C: X at
       vcc/2, 1.31 V at most. The sleep bench wakes the macro and holds it in power-down
       for 2 us after en falls (quiet input; the wake bench carries the tone through the
       first 40 ns after en falls): ``vce_sleep`` row, 1.45 V at most (ff_cold). Run at
       all corners.
   * - R5
     - Bias HBTs (replica, helper, core) exceed 1.5 V.
     - high
     - Cascoded replica on vcasr, helper and follower collectors on a lowered rail, core
       npn behind 5 kohm and a series switch, pull-downs in power-down.
     - ``vce_max_v`` over every HBT (20, listed from the expanded netlist, worst named in
       the log) in the eye, pd, wake, startup and sleep benches at all corners. Run;
       worst 1.45 V (sleep, ff_cold).
   * - R6
     - A self-gated sequencer clock deadlocks or never powers down.
     - high
     - The synchroniser runs on the gated clock, and the gate is enabled by ``en`` or by
       the sequencer's own ``busy`` (synchroniser or bias still on), so it opens on a
       rising en and closes only after bias_en has dropped.
     - wake bench (en rises and falls, ready and the tone checked) and sleep bench
       (``sleep_current`` row: 4.1 uA from every rail 2 us after en falls, tt at 100 C,
       so the clock gate has closed; 5.3 uA at most over the corners). The sequencer's own bench at several en phases is
       not yet built.
   * - R7
     - Muting through vcas overstresses Q2; clamping vb eats the release budget.
     - medium
     - The cells are switched off at their emitters with the base left biased, and vcas
       joins the bias two cycles before the cells turn on.
     - wake bench ``vce_max_v`` and ``wake_ns`` at all corners: 1.39 V at most, 30 to
       31 ns. Run.
   * - S1
     - The driver's DC block discharges in power-down and cannot recharge in 40 ns.
     - high
     - The eye and wake benches use a 30 pF block, and the wake bench starts with it
       discharged (the line sits at 0 V in power-down). vterm recharges it during the
       settle count, before the cells turn on.
     - wake bench at all corners, 31 ns at most. Run.
   * - S2
     - ready asserts about 10 ns before the gain is within 1 dB.
     - medium
     - Ready comes two cycles after the cells turn on, which is after the 1 dB point.
     - ``ready_after_gain`` row (wake bench): 6.8 ns or more at all corners. Run.
   * - S3
     - The power-down figure leaves out the sequencer, which alone exceeds the limit.
     - high
     - The clock is gated at the macro's entry by a kit clock-gating cell, and vdd_seq
       is counted in ``ipd_ua`` with the clock running.
     - pd bench: vdd_seq draws about 3 uA (the gate and the inverters). The flip-flops
       run in co-simulation and draw no current there; their leakage from the flow's
       power report is not yet available.
   * - S4
     - Clamping vb opens the replica loop, so the bias cannot settle before release.
     - high
     - vb is never clamped: the cells turn off at their emitters and the loop regulates
       throughout.
     - wake bench: vb and vterm within 10 mV of their final values when the cells turn
       on (probed at tt, ss_cold and ff_hot). Run.
   * - S5
     - No bench shows that the bias feedback loops are stable.
     - high
     - Load steps on vb, vterm and vcas with the cells running; the dip below the settled
       level (about 20 % for 45 degrees of phase margin) and the ripple with no stimulus.
     - loop bench, rows ``bias_loop_damping`` and ``bias_loop_quiet`` at all corners:
       undershoot 2.7 % at most (ff_cold), no ripple without a stimulus. Run. A loop-gain
       run with the loop broken is not made; the step response stands in for it.
   * - S6
     - The cascode bases are at high impedance in power-down.
     - medium
     - vcas is held at vdd_core by an hv transmission gate of about 6 kohm, slow enough
       that the cascode nodes follow vcas down at power-down entry; the cascode nodes are
       tied to vhold through 50 kohm.
     - pd bench ``vcas_pd_ohm``: 6.0 kohm at tt, 6.3 kohm at tt and 100 C. Run.
