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


Cell current spread over mismatch
   Twenty mismatch samples at tt spread the active power over 63 to 84 mW (sigma 6.2 mW),
   about 8.5 % sigma in the cells' current, and S21 at 1 GHz over 1.3 dB. The kit draws
   each HBT's area mismatch (10 %) once an instance whatever its Nx, so the PTAT pair, one
   device against one, moved the core's current by about 7 % sigma on its own, and the
   replica's single Q1 by about 5 %. The pair is now two unit devices against four of
   Nx = 8 at a ratio of 16, and the replica's Q1 is two instances. The power spread fell to
   sigma 2.5 mW and S21's to sigma 0.20 dB (sparam, 20 samples at tt, schematic).

Gain margin at the crossings
   With slow devices and low resistors and capacitors, S21 at 1 GHz was 9.85 dB, three sigma
   of mismatch from 9 dB. The input divider's ratio k was the cause: at 0.71 it gave away
   3 dB and moved with Q1's input capacitance. Cs went from 141 to 232 fF and Rs from 390 to
   240 ohm (k = 0.80), which added 1 dB at every corner and crossing; the input tap pad
   shrank to keep the line's section capacitance.

Low-frequency tilt after the divider change
   The smaller Rs left the base network's low-frequency step (Rb against Rb || Rc) a smaller
   share of the divider, and the self-heating droop below 30 MHz took the flatness at
   ff_cold to 0.39 dB. Rb went to 1.51 kohm and Rc to 2.9 kohm; 0.30 dB at ff_cold on the
   schematic and 0.27 dB on the extraction (sparam).

Divider tilt on the extraction
   The first drawn cell had the base on the input capacitor's bottom plate. Its 16 fF of
   wiring, most of it that plate's capacitance to the substrate, lowered k above a few
   hundred MHz and tilted S21 by 0.4 dB from 1 to 5 GHz (flatness 0.52 dB at tt). The base
   is now the top plate, and the bottom plate's capacitance loads the input line instead,
   where the tap pad absorbs it (0.14 dB at tt).

Tap capacitance of the drawn cells
   With the drawn cells, S11 rose from -22 to -14 dB at tt. Each tap carries about 11 fF
   (input) and 4 fF (output) of drawn wiring beyond the old estimate. The input pads went
   from 3.9 to 2.9 um and the output pads from 6.2 to 5.4 um, the latter also for mu above
   90 GHz (1.04 at tt, sparam on the extraction).

In-band dip with high resistors
   With the whole core drawn, S21 at ss_hot fell from 11.77 dB at 1 GHz to 9.33 dB at
   20 GHz and came back to 10.2 dB at 35 GHz: 2.54 dB of ripple from 0.1 to 35 GHz and
   7.9 ps of group-delay spread (1.14 dB and 3.5 ps at tt, sparam on the extraction). We
   split S21 on copies of that run into the taps' voltages along the input line, each
   cell's current into an AC short over its tap voltage, and the output line's
   transimpedance from each tap. The cells are not the cause: their transadmittance is flat
   within 0.05 dB from 1 to 35 GHz at ss_hot, tt and ff_cold (38, 46 and 54 mS, about 2 ps
   of delay). The taps' voltages rippled by 3 dB, so the lines were mismatched, for three
   reasons.

   - The input termination returns to vterm, whose buffer turns inductive above 1 GHz and
     rings with the rail's own capacitance. Seen from iend, the termination read 55.7 ohm
     at 0.1 GHz and 73.6 ohm at 15 GHz; with an ideal 1 nF on vterm, 55.4 ohm throughout.
   - The 40 um wide terminations carry 26 fF of their own.
   - The terminations follow the rppd corner (55.4 ohm at ss_hot, 45 ohm at ff_cold), and
     the lines' capacitance follows the HBTs and the MIMs (a cell's input reads 57, 62 and
     68 fF at ff_cold, tt and ss_hot). At low frequency the gain goes with the terminations
     and at high frequency with the lines, and at the locked corners the two move apart.
     With ideal 50 ohm terminations and an ideal vterm the ripple at ss_hot came to
     0.65 dB; with ideal 55.4 ohm ones, 1.58 dB.

   The input termination is now 4 um wide and 0.5 um long. It carries no DC, so it can be
   small (4 fF instead of 26 fF), and at that length the contact heads, which the kit's
   corners hold fixed, make a third of its value, so it spreads by 6 % instead of 10 %.
   The back-termination is four such short segments, 16.5 um wide for its 14 mA. vterm is
   decoupled at the termination by 10 pF through 8 ohm, which damps the ring instead of
   moving it down. The input tap pads are gone (the cell alone brings the section's
   capacitance), and the output pads are 4.6 um with 13 ohm under each (see the ripple
   note below). Ripple at ss_hot went from 2.54 to 0.97 dB, at tt from 1.14 to 0.20 dB,
   and the group-delay spread to 2.9 ps at most (sparam on the extraction, five corners).
   Note that the terminations' spread now leans on the contact heads' resistance, which
   the process specification gives as a target with no limits.

Back-termination contacts
   The first segmented back-termination (three segments 13.5 um wide) met the poly's
   1.2 mA/um, but each head holds one row of 39 contacts, 11.7 mA at the process
   specification's 0.3 mA a contact, against the 12.4 mA that the load draws at ff_hot
   (sparam) and up to 14 mA with mismatch. Four segments 16.5 um wide then gave 48
   contacts (14.4 mA) a head. That rating holds at 105 C, though, and there the worst of
   20 mismatch samples at ff drew 15.33 mA, 6 % over it (13.46 mA without mismatch;
   sparam at ff_hot with its temperature raised to 105 C, extracted core).

   The current sets the contacts a head and so the segments' width, and for the same value
   and share of head the number of segments grows with the width, so the heads'
   capacitance goes as the square of the current. Five segments 20.9 by 0.53 um (61
   contacts, 18.3 mA) kept only 16 % over the worst sample of their own draw, 15.75 mA.
   Note that the samples' draw moves with the netlist's devices, so each design was judged
   on its own run. The back-termination is now six segments 24.75 by 0.52 um, 72 contacts
   and 60 Via1 a head (21.6 mA), 47 % over its worst sample of 14.73 mA.

   The six segments put 27 fF more of extracted wiring on the back-termination's inner
   nodes and on oend than the four did, most of it the heads' poly and metal. With the
   output pads unchanged, the ripple rose to 1.24 dB at ss_cold and 1.15 dB at ss_hot and
   fell to 0.92 dB at ff_hot, and S22 rose by up to 3.1 dB. A larger first half-section
   inductor (100 to 130 pH instead of 88.5 pH) only moved the balance: the slow and fast
   extremes kept adding to about 2.15 dB (sparam on copies of the runs). The first output
   pad is now 3.45 um instead of 4.6 um, so that it gives back what the heads add near the
   line's end. On the extraction the ripple is 1.04 dB at ff_hot and 1.03 dB at ss_cold
   (1.05 and 1.04 dB before), 0.25 dB at tt (0.20 dB), and flatness is within 0.005 dB of
   its old figures at the five corners. S22 stays 0.7 to 1.1 dB higher at every corner,
   -11.07 dB at ff_hot against -11.79 dB, and the flatness at the slow, cold, high-supply
   crossing went from 0.279 to 0.292 dB (sparam, five corners and three crossings).
   A larger last pad as well (4.8 um) won 0.2 dB of S22 but took the ripple to 1.06 dB.

S21 ripple at the locked corners, three attempts
   The project's row holds S21 within 1 dB from 0.1 to 35 GHz. On the extraction it reads
   0.20 dB at tt, 0.97 dB at ss_hot, 0.99 dB at ff_cold, 1.04 dB at ss_cold and 1.05 dB
   at ff_hot (sparam), with S21 falling towards 35 GHz at the slow corners and rising at
   the fast ones.

   1. The cause above (terminations, vterm, pads): 2.54 to 0.95 dB at ss_hot, but with the
      output pads at 5.0 um ff_cold rose from 0.90 to 1.31 dB.
   2. 13 ohm of rppd under each output pad, which takes the peaking off near the Bragg
      frequency: 0.98 dB at ss_hot and 1.06 dB at ff_cold, and the least mu over the
      corners went from 1.04 to 2.5.
   3. The balance of pad size (4.3 to 4.9 um), pad resistor (13 to 24 ohm) and Cs over
      the eight corners and crossings: the worst corner never came below 1.04 dB, and the
      slow and the fast extremes add to about 2.05 dB whatever the balance. A probe with
      ideal capacitors across the emitter resistors (peaking that would follow the
      capacitor corner if drawn in MIM) took ss_cold to 0.91 dB and ff_hot to 1.25 dB.

   By hand: the gain goes as Rt / (Rt + 50 ohm) on each line at low frequency and as the
   lines' image impedance, the square root of L / C, above about 10 GHz. The locked corners
   move resistors and capacitors together, so at ss the terminations stand 5 to 7 % high
   while the lines stand about 4.5 % low, and at ff the reverse. That is about 11 % between
   them, or 0.9 dB between the low and the high end of the band, before any ripple of its
   own. The terminations are at the least spread that rppd allows, and the lines'
   capacitance is the HBTs' and the MIMs', both 9 to 10 %.

   No fourth route was found without a trim. Every resistor of the kit goes high at the
   wcs corner with the MIMs (rppd 260 to 286, rsil 7 to 7.98, rhigh 1360 to 1700 ohm/sq,
   the kit's corner library), so no termination can be made to move against them. Peaking
   in the cells does not track the lines either: MIMs across Q1's four emitter resistors,
   on the schematic, lifted S21 at 35 GHz by 0.21 dB at ss_cold and 0.36 dB at ff_hot with
   10 um plates, and by 0.98 and 1.24 dB with 20 um plates (design review, fourth review,
   E2), because the boost follows the cells' current, which is highest at ff, so it widens
   the spread between the extremes instead of closing it. A termination trimmed once at
   test would be the route below 1 dB. The row carries ``out_of_reach`` with the three
   attempts' records (``doc/attempts``) in ``signoff/pulda.toml`` and stands in
   ``signoff/pending`` with its best figures, 1.04 dB at ff_hot and 1.03 dB at ss_cold with
   the six-segment back-termination (signoff run signoff/pulda.toml).

Parallel HBTs merged by the extraction
   The first split of Q1, four devices of Nx = 2 on one emitter resistor, came back from
   the sign-off extraction as one device of Nx = 8: it merges HBT instances whose three
   terminals are the same net, so each such group draws one self-heating network and one
   mismatch sample. Each device now has its own quarter of Re (which also ballasts them),
   and the extraction keeps the four apart. The bias block's pairs are still merged (the
   PTAT core's two unit devices and the replica's two Q1 come back as Nx = 2 each), so the
   extracted mismatch runs give those one sample where the schematic gives two; its four
   Nx = 8 devices stay apart.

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


Replica ahead of its current at wake-up
   With the 1:16 core, the replica's Q1 reached 1.575 V at ss, wcs HBTs, 0 C and 2.625 V
   (sleep bench). Its cascode base sat on vcasr, which rises as soon as the header turns on,
   while the replica draws its current only once vb is up; until then its cascode node sat
   one small VBE under vcasr. Four fixes were tried. A 4 kohm gate resistor on the header
   moved the stress to the replica's Q2 (1.46 V, start-up with vcc first), and 2 kohm held
   both on the schematic but not on the extraction, where the core starts later (Q1 of the
   replica 1.52 V in the wake bench at tt, 1.50 V with 4 kohm at ss_cold). A header gated by
   the sinks' own gate held the replica on the extraction, but during a supply ramp with
   the amplifier enabled the cells ran before vcas came up and their Q2 saw 1.60 V (ss_cold).
   The replica's cascode base now takes the cells' own vcas, so it follows the cells through
   the sequencer's steps, and a diode from its collector to its cascode node carries the
   mirror's current past the cascode while vcas is still held low. The header is driven
   from en_hv_n directly again. Worst on the schematic: 1.44 V (wake, ff_cold, a cell's Q1)
   and 1.42 V (sleep, slow and cold at 2.625 V).

MIM area
   The 10 pF vcasr capacitor, one 82 um square, is over the kit's largest MIM (5625 um2,
   DRC). It is two 58 um squares.

Supply rejection
   A small signal on vcc reaches the modulator (out less vcc) at -29.4 dB at 1 MHz,
   -8.8 dB at 100 MHz, -14.9 dB at 1 GHz and -0.3 dB at 40 GHz at tt, and at -7.4 to
   -10.3 dB at 100 MHz over the five corners (supply bench, extracted core). We split it on
   copies of the tt run, holding vb, vterm and vcas with ideal 1 F capacitors to ground and
   moving parts of the bias block onto a quiet copy of vcc. Four paths set it.

   - Below about 20 MHz the bias current follows vcc. The loop holds the replica's
     collector node n, so the drain-source voltage of its PMOS source xmpr follows vcc one
     for one. At 1 MHz the replica's current moves by 7.9 % a volt, the PTAT core's by
     1.9 %, and the cells follow the replica (7.5 %). With the PTAT core and every PMOS on
     its gate g on a quiet vcc, the figure falls to -54 dB at 1 MHz and -35 dB at 10 MHz.
   - From about 10 MHz to 1 GHz the gate g lags vcc. It sees its devices' capacitance to
     ground against the 1/gm of the diode xmp1, and the 13 units of xmpr turn the lag into
     current at n. vb and vterm follow n through their followers (-19.6 and -21.7 dB at
     100 MHz), and the cells amplify what reaches their bases. An ideal 100 pF from g to
     vcc takes 10 MHz to -29.8 dB and 100 MHz to -24.1 dB. Near 1 GHz n also couples to vcc
     directly: moving its 82 fF of wiring to vcc over to ground gives -21.1 dB at 1 GHz,
     but -11.5 dB instead of -16.4 dB at 10 GHz, where the rails' share partly cancels the
     output line's.
   - vcas follows vcc within 1 dB up to 10 MHz by design, since vcasr is vcc less a PTAT
     drop. Through Q1's collector-emitter voltage it gives -31 dB at 1 MHz with vb and
     vterm held; with them free the replica, which shares vcas, takes most of it out.
   - Above a few GHz the output line's capacitance to ground turns the 25 ohm of load and
     back-termination into a divider from vcc. With all three rails held, the figure is
     -9.3 dB at 10 GHz and -0.8 dB at 40 GHz, so near the line's cut-off the modulator sees
     vcc's ripple nearly whole, and only decoupling at the pins helps.

   From gnd, with the driver returned to the chiplet's ground, the difference between the
   two grounds enters as input signal: +7.0 dB at 100 MHz at tt. With the driver on the
   macro's gnd it is -8.3 dB, close to the vcc figure.

   Three attempts to raise vb's and vterm's rejection were made, each on copies of the tt
   runs with the part added to the extraction. None holds the wake-up or the loop's damping,
   so the bias block is unchanged.

   1. A capacitor from g to vcc, as the vterm buffer's mirror has on tgate. 0.3 pF took
      100 MHz from -8.8 to -10.3 dB, but the first burst's tone gain fell from 12.43 to
      12.36 dB, because the PTAT core was still settling at the end of the burst (the
      second burst, with the bias already on, read 12.435 dB as before). With 1 pF
      (-13.1 dB) vb was 88 mV short at the cells' release, the tone came within 1 dB at
      46 ns and an HBT saw 1.73 V. With 3 pF (-17.4 dB at 100 MHz, -12.6 dB at 1 GHz) the
      first burst lost its gain (wake, tt). The start pulse and the core's own current
      charge g, and any capacitance there slows the wake-up.
   2. The replica loop's Miller capacitor from 1.5 to 1.0 pF, for more loop gain from 10 to
      100 MHz: -8.5 dB at 100 MHz, and 12.5 % of undershoot against 10.4 % (loop, tt). The
      loop's bandwidth is not what limits.
   3. g's wiring capacitance to every net but vcc taken out, the most that a new drawing of
      its trunk could give: -10.3 dB at 100 MHz.

   A cascode on xmpr would remove the first path, but at ss_cold n sits 0.59 V under vcc
   against a gate drive of 1.08 V, which leaves no room for one.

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


Back-powering vcc from vdd_core
   The vcas hold's PMOS had its source on vdd_core and its well on vcc. With vdd_core up
   first, that junction conducted 0.24 mA into the unpowered vcc. The hold is an NMOS alone
   (4 um), 5.3 kohm at tt and 7.4 kohm at the slowest crossing (pd bench); vdd_core now
   drives 0.04 uA into vcc while vcc is down (start-up bench, vdd_core first).

vcc with vdd_core down
   Brought up with vdd_core at 0 V, the level shifters' PMOS pairs held only their high
   side: the low side floated to 1.14 V, the cascode switch opened, and the cells' Q2 saw
   2.27 V (start-up bench, vcc first). Weak NMOS keepers make each shifter a full latch,
   and a capacitor to vcc settles it in power-down as vcc rises. Q2 then reached 1.98 V,
   because vhold followed the 2 us vcc ramp through its 1.5 Mohm divider with a 1.4 us
   time constant; a second capacitor, vcc to vhold, now divides vcc as fast as it moves.
   The bench's second run first enabled the cells without the sequencer's start pulse, so
   the bias came up late and Q1 saw 1.71 V; the bench now gives the pulse.

Power-down entry at the slow, cold, high-supply crossing
   The sleep bench took the cells' Q2 to 1.494 V there. At ss and 0 C the NMOS hold brings
   vcas down slowly from 2.2 V, so it is still near 1.9 V when the bias lets go 60 ns after
   en falls; the replica's switch then opens, the helper lifts vb by 0.2 V and drops it,
   and through Q1 the cascode nodes dip 0.08 V under vhold. vhold now sits at 0.52 vcc
   (1.37 V at 2.625 V) instead of half, so Q2 keeps 0.08 V more and Q1, whose emitter sits
   near 0.3 V in power-down, loses it: 1.42 V worst at that crossing (sleep).

vhold capacitors inverted
   The two vhold capacitors were first given the resistors' ratio the wrong way round, which
   would have divided vcc to 0.48 instead of 0.52 at every step. Found while drawing them,
   before any run; they are swapped.

Level shifter delay on the extraction
   Drawn, the bias_en shifter took 5.9 ns at ss_hot, more than a 4 ns clock cycle: the
   preference capacitors and 30 fF of wiring on each latch node, charged by a 0.6 um PMOS and
   pulled down by 6 um NMOS at 1.08 V of gate drive. One capacitor a shifter (to vcc), input
   NMOS of 12 um, latch PMOS of 0.9 um and buffers of twice the width give 3.3 ns
   (shifter_delay, core configuration).

Sequencer
---------

en back during the power-down count
   With en low for 12 ns between bursts, the sequencer ran its whole power-down count, went
   to OFF for a cycle and started again from SETTLE with a start pulse: about 83 ns from en
   to gain. A rising en in STOP now goes straight to CASCODE with the bias still on; the
   second burst of the wake bench is within 1 dB 18 to 19 ns after en (wake, five corners,
   schematic).

en back in the power-down count's last cycle
   The wake bench with its second burst moved into the last cycles of the power-down count
   (61.0 to 62.0 ns after en fell) took the beta helper ``xqh`` to 1.493 V at tt and 1.596 V
   at ss with wcs HBTs, bcs passives, 0 C and 2.625 V, and ready to 40.0 to 40.8 ns after
   en. The synchroniser's two cycles let an en that rose in the count's last cycles reach
   the state machine only after the count had dropped bias_en, so bias_en went low for one
   cycle and a full wake-up followed. In one cycle the bias_en shifter brings en_hv down
   but en_hv_n only to 1.1 V: the PTAT mirror, and with it the replica's supply, turned off
   while the lowered rail's header stayed on. The replica then pulled n and vb down while
   vlow rose towards vcc, and its clamp to vterm, which stays up on the input line's charge,
   could not hold the helper (copies of the wake run with the bias nodes saved, extracted
   core). With bias_en off for two or more cycles both shifter outputs finish their swing,
   and the same copies gave 1.38 V at most at that crossing. Ready itself came 36 to 40 ns
   after en on every wake-up, by the clock phase, before the shifters' and inverters' delays.

   The end of the count now also looks at the synchroniser's first stage: an en already
   through it keeps bias_en up for one more cycle and takes the short path, so a re-enable
   in the count's last cycle never pulses the bias, and one that comes later finds bias_en
   off for at least two cycles. The ready count is one cycle, not two, so ready comes 32 to
   36 ns after en in logic. The wake bench now sends every en 0.2 ns after the clock edge
   that samples it last, and carries two more bursts, back in the count's second-to-last
   and last cycles; the sequencer bench sweeps the re-enable over every cycle of the count
   and eight past it at fourteen clock phases.

   Two cycles were not enough at every crossing. With slow MOS at 1.08 V and 100 C (ss,
   wcs HBTs, bcs passives, 2.375 V) en_hv_n still rose only to 1.8 V in 8 ns, and the burst
   back in the count's last cycle took the helper to 1.445 V (against 1.14 V on the
   regular wake-up, copies of the wake run with the helper's VCE taken burst by burst).
   The replica's emitter switch took its gate from bias_en on vdd_core, so at the restart it
   conducted about 3 ns before the shifter turned the mirror back on, and pulled n and vb
   down while the lowered rail came back. en_lv now comes from en_a, the input of en_hv's
   buffer, through hv devices, so the replica conducts only while the mirror feeds it. On
   a copy of the run with that change the same burst gave 1.234 V and every wake-up figure
   stayed as it was.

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
   holds ready after the 1 dB point, which it is by at least 6.8 ns at every corner. The
   ready count is now one cycle (en back in the power-down count's last cycle).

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
   5 GHz and raised its impedance there. vterm had no capacitor after that; it now has a
   damped one at the input termination (see the in-band dip).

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

The eye read by level, not by bit
   The eye measurement called each sample a one or a zero by its own level against the
   mean, so a one that sagged under the mean counted as a zero and a closed eye read open
   (a true -0.146 V read +0.007 V). Each unit interval is now classified by the bit sent,
   taken from the source waveform written beside the output, aligned by the latency and
   polarity at which the two correlate best. Closed-eye test cases are first-order lags
   (50 and 80 ps); an eye with two-tap memory that is closed has its previous bit
   dominate, so the correlation would align it one bit late.

alterparam after a sourced deck
   The start-up bench's second supply order failed with "parameter not found": the HBT
   collector-emitter script it sources after the first run is a deck of its own, which
   replaces the circuit. Both runs are made first and the script is read last, once for
   each run's plot.

Timestep too small in the eye bench
   On the extraction at ff_hot the eye run stopped at 3.9 ns with a timestep too small at a
   cell's Q2 (sign-off run). The eye bench now runs like the wake bench, at the default
   reltol with a 1 Tohm shunt on every node.

Sign-off over its time aim
   The clean-clone CI took 55 to 61 minutes, against 30. Three causes. ngspice drops trtol
   from 7 to 1 for the whole circuit when XSPICE devices are present, which the
   sequencer's bridges are, so the power-down and sleep runs took several times the steps
   they need; the bridges keep no analog state, and ``set xtrtol=7`` restores the usual
   truncation control (sleep at tt from 33,500 to 20,800 steps). The wake bench's 10 ps
   step limit held it at 17,500 steps; 20 ps moves the tone gain by 0.003 dB. The default
   sparse solver spent half the time of the long transients factoring; KLU halves it with
   the same figures (pd and eye at tt). The three configurations now run side by side.

Wake run at trtol 7
   With ``xtrtol=7`` in the wake bench as well, the runs at ss_cold and ss_hot stopped at
   155 ns with a timestep too small at the PTAT core's HBT (clean-clone CI). At 20 ps the
   wake run is bound by its step limit, not by trtol, so it keeps the 1 that ngspice sets;
   both corners then read 30 and 19 ns again.

Operating point under KLU
   With KLU in every run, two operating points diverged where the default solver found
   them: the sleep run at tt and 100 C (a NaN in an HBT's self-heating during gmin
   stepping, with a 1 Tohm shunt; 0.1 and 10 Tohm converge), and the sparam run with the
   termination fault planted. KLU is now set in the five long transient benches alone,
   where every corner converged, and the sleep bench's shunt is 10 Tohm. The S-parameter,
   loop and model runs keep the default solver.

Operating point of the sparam run at ss_hot
   With the new terminations and pads, the sparam run's operating point at ss_hot failed:
   gmin and source stepping stalled in an HBT's self-heating, which returned a NaN. Taking
   the pads' resistors out let it through, but an ideal resistor in their place failed
   again, so the cause was the iteration's path and not a part. The bench now has the
   1 Tohm shunt on every node that the eye and wake benches have. The pd run at ff_cold
   and 100 C failed the same way under KLU on the whole core's extraction, and has the
   sleep bench's 10 Tohm shunt now (5.64 uA there, against 10 uA). In the first clean-clone
   CI on the whole core, the wake run's operating point failed at ff_hot under KLU with its
   1 Tohm shunt; 10 Gohm, 100 Gohm and 10 Tohm all let it through there, and 100 Gohm did at every
   corner, so the wake bench, which reads no current, had 100 Gohm. Run at the crossings
   for the first time, with the re-enable bursts, its operating point failed again with
   100 Gohm at the slow, low-passives crossing (ss, wcs HBTs, bcs passives, 2.375 V,
   100 C); 10 Gohm and 10 Tohm both converged at the five corners and three crossings
   (operating point alone, on copies of the run), and the bench took 10 Tohm. The next
   netlist change (the replica switch's driver, in the re-enable note above) made ff_hot
   fail with 10 Tohm while 1 Tohm and 100 Gohm passed there, so the shunt only moves the
   failure among corners.
   KLU's first iterations meet singular matrices at the models' internal noise nodes and
   then a NaN in an HBT's self-heating. With gmin raised from 1e-12 to 1e-10 S the operating
   point converged at all five corners and three crossings (operating point alone, copies
   of the run), and the wake bench runs with it; 100 pA a volt across each junction moves
   nothing that the bench reads.

Planted faults that were tried and left out
   The gain cell's degeneration at twice its length (1 um) takes S21 at 1 GHz to 10.6 dB
   at ss_hot, still over 9 dB, so no row fails and the slip is not a fault of the
   design's figures. Drawn 6 um wide instead of 60 um, the layout script's plates short vb
   to the substrate and the block can't be extracted, which is no catch. The faults in
   use return the input termination to vb (caught by S21 flatness, and moving the model's
   gain) and join the output taps in reverse order (caught by the bandwidth).

S21 flatness at the crossings, four attempts
   With slow devices and low resistors and capacitors at 100 C, S21 at 10 MHz stands
   0.23 dB above its level at 100 MHz, and the flatness reads 0.321 dB on the extraction
   (crossed configuration). At ff_cold the same step goes the other way, 0.22 dB low, so
   the base network's low-frequency boost is centred between the two temperature ends, and
   what is left is how much Q1's self-heating droop changes with temperature. Three changes
   were tried on the schematic (sparam at the three crossings and the five corners, where
   the schematic reads 0.357 dB at the crossing, 0.36 dB with fast devices and high
   passives at 0 C, and 0.28 dB at the slow, cold, high-supply crossing):

   1. Rc from 2.9 to 3.3 kohm, less boost: 0.297 dB at the crossing, but 0.395 dB with fast
      devices and high passives.
   2. Cc from 27 to 32 um square, the boost's corner lower: 0.328 and 0.395 dB.
   3. A third of Rb in rhigh, whose -2300 ppm/K shrinks the boost when hot: 0.352 dB at the
      crossing, 0.327 dB at the slow, cold, high-supply crossing, 0.217 dB fast and high.

   Each moves the excess from one temperature end to the other. By hand, the boost (about
   0.4 dB) would have to fall from some 0.6 dB at 0 C to 0.15 dB at 100 C to follow the
   droop, where all of Rb in rhigh would move it by about a quarter.

   4. With the core drawn whole the row got worse (0.35 dB at this crossing and 0.33 dB at
      the slow, cold, high-supply one), so we went at the droop itself. Q1 is four devices
      of Nx = 2, each with its own quarter of Re, which in the kit's model heat 13 % less
      than one of Nx = 8; Rc went from 2.9 to 3.7 kohm for the smaller droop, and Cs from
      12.4 um square to 12.4 by 13.2 um for the divider's balance with the wider base
      wiring. On copies of the run that split alone took the worst of the six corners and
      crossings from 0.34 to 0.29 dB where no Rc had brought the single device below
      0.34 dB. On the extraction the row reads 0.26 dB at this crossing and 0.28 dB at most
      over the five corners and three crossings (sparam), and it is met.

   On the schematic the bandwidth at ff_cold once lay beyond the sweep's 100 GHz; the sweep
   now reaches 200 GHz.
