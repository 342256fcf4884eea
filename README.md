# pulda

pulda is a 2.5 V distributed amplifier macro in IHP SG13G2 that drives one segment of a
silicon Mach-Zehnder modulator. It gives 9 dB of flat gain to 35 GHz into 50 ohm and sleeps
between link bursts, waking within 40 ns of `en`. Four cascode gain cells sit between two
lumped artificial lines. Each cell takes its input through a series MIM capacitor, which
shrinks the input line's loading so that both lines carry the same phase per section up to
the Bragg frequency. A PTAT bias with a cascoded beta-helper replica sets the cells' base
level, and a small sequencer on the chiplet's 250 MHz clock brings the macro out of
power-down.

```
        input line (lumped, 50 ohm, fc ~ 90 GHz)
 in ──┬──L/2──┬───L───┬───L───┬───L───┬──L/2──┬── Rt 50 ──┬── vterm
      │     Cs||Rs  Cs||Rs  Cs||Rs  Cs||Rs    │         8 ohm + 10 pF
      │     ┌─┴─┐   ┌─┴─┐   ┌─┴─┐   ┌─┴─┐     │      cell: Q1 (4 x Nx 2, each on its own Re),
      │     │ 1 │   │ 2 │   │ 3 │   │ 4 │     │            emitter switch, Q2 cascode on vcas
      │     └─┬─┘   └─┬─┘   └─┬─┘   └─┬─┘     │
 vcc ─Rt 50──L/2──┴───L───┴───L───┴───L───┴──L/2──── out ── modulator 50 ohm to vcc
        output line, pads with 13 ohm under each

 en, clk, rst_n ── clock gate ── seq ── bias_en, start, cascode, clamp, ready
                                          │
                          level shifters, emitter switches, vcas hold ── bias (PTAT, replica,
                                                                          helper, vterm, vcasr)
```

The blocks are hand-written SPICE subcircuits in `cells/`, one a file, and the sequencer is
`rtl/seq.sv`. The macro runs in ngspice as transistors, with the sequencer compiled by
Icarus and co-simulated through `d_cosim`; its outputs reach the analog blocks through kit
standard-cell inverters. The core is drawn whole: one short Magic Tcl script a leaf block
and one more, `layout/core.tcl`, that places them and draws the rails between them. The
core is checked by DRC and LVS, and every bench simulates its extraction (capacitance
only). The lines with their inductors and pads stay schematic, outside the core.

The terminations are short rppd resistors, so that the contact heads, which the kit's
corners hold fixed, make a third of their value: they move by about 6 % over the corners
instead of 10 %, which keeps the gain flat across the band. The input termination returns
to vterm and decouples it through 8 ohm and 10 pF, because the vterm buffer turns
inductive above 1 GHz.

| Block | File | Contents |
|---|---|---|
| `gain_cell` | `cells/gain_cell.sp`, `layout/gain_cell.tcl` | Cs, Rs, Rb, Rc/Cc, Q1 as four devices each with its own Re, emitter switch, Q2, vcas decoupling, cascode-node tie |
| `bias` | `cells/bias.sp`, `layout/bias.tcl` | PTAT core (1:16) and start-up, replica and beta helper (vb), vterm buffer, vcasr leg |
| `power_down` | `cells/power_down.sp`, `layout/power_down.tcl` | level shifters, emitter-switch driver, vcas join and hold, vhold dividers |
| `termination` | `cells/termination.sp`, `layout/termination.tcl` | input line's rppd 50 ohm to vterm, vterm's damped decoupling |
| `back_termination` | `cells/back_termination.sp`, `layout/back_termination.tcl` | output line's rppd 50 ohm to vcc, four short segments |
| `core` | `cells/core.sp`, `layout/core.tcl` | four gain cells, both terminations, bias and power-down, and the rails between them |
| `line_in`, `line_out` | `cells/line_*.sp` | lumped lines, inductors with Q of 15 at 20 GHz, output tap pads |
| `amp`, `pulda` | `cells/*.sp` | the levels above |
| `seq` | `rtl/seq.sv` | synchroniser, settle, cascode and ready counts, power-down order |
| model | `model/pulda.sv`, `model/run.py` | real-number model with the sequencer inside, fitted at each corner to its own transistor runs |
| sequencer bench | `tb/seq_tb.sv`, `tb/seq_reset_tb.sv` | self-checking bench around the model, and the reset test |
| sequencer flow | `flow/` | the stock OpenROAD flow at 250 MHz, slow and fast corners with a 5 % derate |

## Results at typical

Figures at the typical corner (tt, 2.5 V, 27 C), with the worst over the five corners
beside them, from a run of `.ci/run` on a clean clone (`signoff run signoff/pulda.toml`),
which `make typ` repeats at tt. Every bench simulates the whole drawn core's extraction
(capacitance only); the run folders' netlists hold the core as Magic extracted it, with its
1,365 wiring capacitors.

| Figure | tt | Worst (corner) | Limit | Bench |
|---|---|---|---|---|
| S21 at 1 GHz | 12.83 dB | 11.49 dB (ss_hot) | at least 9 dB | sparam |
| least S21, 0.1 to 35 GHz | 12.67 dB | 10.62 dB (ss_hot) | at least 9 dB (project row) | sparam |
| S21 ripple, 0.1 to 35 GHz | 0.20 dB | 1.05 dB (ff_hot) | at most 1 dB (project row, pending) | sparam |
| group-delay spread, 1 to 35 GHz | 1.8 ps | 2.9 ps (ff_hot) | at most 5 ps (project row) | sparam |
| S21 flatness, 10 MHz to 5 GHz | 0.09 dB | 0.22 dB (ff_cold) | at most 0.3 dB (project row) | sparam |
| -3 dB bandwidth | 74.6 GHz | 64.0 GHz (ss_hot) | at least 35 GHz | sparam |
| least mu, 0.1 to 100 GHz | 3.25 | 2.56 (ss_hot) | above 1 | sparam |
| S11 / S22, highest to 30 GHz | -22.8 / -14.5 dB | -18.7 / -11.8 dB | -10 dB (stretch) | sparam |
| active power | 71.5 mW | | at most 110 mW | sparam |
| S21 over 20 mismatch samples | 12.48 to 13.40 dB | | at least 9 dB | sparam |
| ripple over 20 mismatch samples | 0.16 to 0.38 dB | | at most 1 dB (project row) | sparam |
| eye opening, 40 Gbit/s PRBS7 | 0.785 V | 0.684 V (ss_hot) | at least 0.35 V | eye |
| en to tone within 1 dB | 30 ns | 31 ns (ff_hot) | at most 40 ns | wake |
| the same, en back 12 ns after falling | 18 ns | RE31 ns (ff_hot) | at most 40 ns (project row) | wake |
| tone gain after ready | 12.43 dB | 10.99 dB (ss_hot) | at least 9 dB | wake |
| ready after the 1 dB point | 7.8 ns | 6.8 ns (ff_hot) | at least 0 | wake |
| power-down current at 100 C | 4.19 uA | 5.64 uA (ff_cold) | at most 10 uA | pd |
| current 2 us after en falls, 100 C | 3.78 uA | 5.17 uA (ff_cold) | at most 10 uA (project row) | sleep |
| highest HBT VCE (eye, power-down, wake) | 1.25 / 1.30 / 1.34 V | 1.39 / 1.37 / 1.40 V (ff_cold, ff_hot, ff_cold) | at most 1.5 V | eye, pd, wake |
| highest HBT VCE, both supply orders | 1.15 V | 1.38 V (ff_hot) | at most 1.5 V (project row) | startup |
| cell current after a supply ramp | 18.1 mA | 14.7 mA (ss_cold) | at least 10 mA | startup |
| bias loop undershoot after a load step | 10.4 % | 11.3 % (ff_cold) | at most 20 % | loop |

The datasheet (`doc/datasheet.rst`) gives every row at its worst corner, the curves over
the five corners, the noise and the model's figures, each with the run that made it;
`make datasheet` redraws its plots and results table from a whole sign-off run. The power-down
current counts vcc, vdd_core and vdd_seq with the clock running; the sequencer's flip-flops
run in co-simulation and add nothing to it, and their leakage is given beside it as an
estimate from the routed sequencer's Liberty.

The other corners and the 20 mismatch samples run in CI (`signoff run`) and with
`make corners` and `make mc`. Rows that are not met stand in `signoff/pending`. The design
review's cases and their covering runs are in `doc/design_review.rst`, and the failures met
on the way in `doc/failures.rst`.

## Drawn core

Each leaf block is one Magic Tcl script in `layout/` with explicit placement and wires. The
kit's generators draw the MOS devices, resistors and MIM capacitors; the HBTs are the kit's
KLayout PCells (`layout/npn.py`), and `layout/extblock.py` adds the resistor markers that
Magic leaves out. `layout/core.tcl` reads the blocks' GDS, places them as the floor plan has
them and draws the rails between them: vb, vcas, vhold and `on` along the cells, vterm to
the input termination, the level shifters' outputs into the bias block, and the supplies
and ground as wide straps. `make gds` draws everything into `build/layout/`, and
`make layout` runs `signoff run signoff/blocks.toml` (each leaf block alone: DRC, LVS and
one row on it) and `signoff run signoff/core.toml` (the whole core: DRC, LVS and one row on
the core alone), each row simulated from the extraction at tt, ss_hot and ff_cold.

| Block | Size (um) | Drawn for |
|---|---|---|
| `core` | 734.8 x 224.1 | the gain cells in a row along the top edge, output taps on that edge and input taps on the row's bottom edge, facing the lines' inductors; bias and power-down beside the row's input end, with a channel of Metal4 columns between them; supplies and ground on TopMetal2 |
| `gain_cell` | 70.0 x 44.8 | one cell placed four times on a 75 um pitch in one orientation; rails that run on through the gaps; Q1's four devices 15.3 um apart, each straight over its own Re; Q2's base decoupling beside Q2 |
| `bias` | 344.0 x 179.7 | PTAT pair common-centroid (qb qb qa qa qb qb); mirror as 19 interdigitated units with a dummy at each end; replica in the cells' orientation |
| `power_down` | 225.0 x 38.0 | each level shifter with its buffers, lv and hv wells apart |
| `termination` | 119.4 x 144.4 | the 4 um resistor beside the row's end with iend short and narrow; the decoupling capacitors below, clear of the input line's inductors |
| `back_termination` | 18.0 x 12.4 | four 16.5 um segments stacked on shared guard rings, straps as wide as their heads |

| Row | Worst, extracted | Limit | Where |
|---|---|---|---|
| the four cells' current with the core enabled | 18.1 mA | 17 to 23 mA | tt (core) |
| one cell's transconductance at 5 mA, 1 GHz | 39.1 mS | at least 30 mS | ss_hot (blocks) |
| input termination resistance | 47.0 ohm | 41 to 61 ohm | ff_cold (blocks) |
| back-termination resistance at 10 mA | 46.8 ohm | 41 to 61 ohm | ff_cold (blocks) |
| vterm less vb after enable | 0.68 mV | within 15 mV | tt (blocks) |
| bias_en to en_hv through a level shifter | 3.31 ns | at most 4 ns | ss_hot (blocks) |

A planted layout fault (`tests/faults/emitter_strap.patch`, a Metal1 strap across one of a
cell's emitter resistors) is caught by the core's LVS. `doc/core_layout.png` (drawn by
`layout/render.py`) shows the whole drawn core.

![The drawn core](doc/core_layout.png)

## Set-up

The machine needs ngspice (45, with XSPICE, `d_cosim` and KLU), Icarus Verilog, Magic,
netgen, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with NumPy
and pytest, KLayout's Python module (`PYTHON_EXE` names a Python that has it), the IHP
SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff` is the
project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` it ends in `SIGNOFF OPEN`.

```
make typ     # draws the core, then every bench at typical on its extraction
make test    # the project's own tests
```

`make model` fits and runs the model at typical, `make seq` runs the sequencer's bench and
reset test, `make flow` takes the sequencer through the flow, and `make noise` runs the
noise bench at the five corners.

CI runs `.ci/run`, which installs what it needs, builds the sequencer and the drawn core,
runs `make test`, and then runs `signoff run` whole on `signoff/blocks.toml`,
`signoff/core.toml`, `signoff/pulda.toml` and `signoff/crossed.toml` (the crossings of the
specification's ranges that once failed a row), side by side, the three smaller ones at a
lower priority. The last two clean-clone runs took 19 and 20.5 minutes on 8 cores (the first
of them 120 CPU-minutes); the two before them, without the lower priority, took 26.5 and
30.1 minutes (169 and 182 CPU-minutes), so part of the difference is the machine's load,
not the priority.

The differential version with its 2:1 selector, the specification's later work, is not
built yet; it stands in `signoff/pending`.
