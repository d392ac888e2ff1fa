Adiabatic-mode bench
====================

In adiabatic mode PC and PCB are trapezoidal power clocks from 0 to vdd. A cycle has four phases of
length T (PC rising, high, falling and low) and PCB is the complement of PC. A QSERL output charges
from PC as PC rises and discharges into PCB as PCB falls, so part of its charge goes back to the
clocks. This page describes the bench that signoff runs on each QSERL cell in this mode, and what it
measured on qserl_inv_1.

Cascading QSERL cells
---------------------

A QSERL stage evaluates while its PC rises and holds its output while PC is high, so the stage that
it drives has to evaluate later. Successive stages therefore take successive clock phases. Four
PC/PCB pairs are used, each one phase T after the pair before, as in a four-phase pipeline, and the
fifth stage of a chain is back on the first pair one cycle later. On this clocking every stage's
input has settled before its own PC starts to rise.

When every stage is on one pair, each stage evaluates in the same ramp, a little later than the
stage that drives it, and only the first few stages hold their levels. The chain of six in the bench
measures both ways. From the run of ``signoff run signoff/t12.toml --only spec`` at commit d485bc7:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least T of the chain on successive phases
     - Stages that hold on one pair, T = 5 / 12.5 / 25 / 250 ns
   * - tt, 1.8 V, 25 C
     - 5 ns
     - 2 / 4 / 6 / 6
   * - ss, 1.6 V, 100 C
     - 12.5 ns
     - 1 / 3 / 5 / 6

The sweep's points are 0.25, 0.5, 1, 2.5, 5, 12.5, 25 and 250 ns, so a least T of 5 ns means that
the chain holds at 5 ns and fails at 2.5 ns. At 5 ns and tt the levels sink along the chain, and a
chain longer than six was not run there. A block that must work at both corners is clocked at
T = 12.5 ns or more, on four pairs a phase apart. The Liberty files describe static mode only and
hold nothing of adiabatic timing.

The bench
---------

The bench is ``src/t12/adiabatic.py``. signoff runs it as the command of the ``adiabatic_qserl_inv_1``
bench in signoff/t12.toml, once at tt and once at ss, on the netlist that ``signoff extract`` wrote
for the cell::

    build/venv/bin/python -m t12.adiabatic qserl_inv_1 --reference sky130_fd_sc_hd__inv_1

Outside signoff the same command takes ``--corner tt`` or ``--corner ss`` and writes its runs under
build/adiabatic/. It sweeps T over 0.25, 0.5, 1, 2.5, 5, 12.5, 25 and 250 ns, one worker for each T,
and each worker runs ngspice with one thread in its own folder.

Every run puts 10 fF on each output and holds VPWR and VPB at vdd and VGND and VNB at 0. An input
changes with a 50 ps ramp in the middle of the PC-low phase, and cycle k evaluates the vector set
in cycle k-1. The sequence of input vectors has three parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Cycles for qserl_inv_1
     - Purpose
   * - Warm-up
     - 2
     - Not scored.
   * - Scored walk
     - 9
     - Every ordered triple of vectors once (a de Bruijn walk), so that every pair of vectors is
       scored both after a hold and after a change. A cell with three inputs takes every ordered
       pair instead (64 cycles for the adder), because its triples would need 512.
   * - Energy cycles
     - 4
     - Every ordered pair of different vectors, repeated to at least four cycles. The inverter's
       output changes in every one of them.

The inputs sit at the worst held levels that the cell gave in its previous run. The first run drives
them from the rails, and each later run uses the highest held 0 and the lowest held 1 of the run
before, until both agree with the levels that went in within 0.005 vdd. A T takes at most 10 runs.
A T with no fixed point reports the errors of its last run, and at least one error, because no level
was found at which the cell works.

An output is held in a cycle when its value equals that of the cycle before. A held output is
scored over its whole cycle, including the half phase after the next input edge, in which a held 1
shares charge with the internal node of the pull-down as the next input arrives. The changing
outputs are not scored.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errors_T*``
     - Held outputs that cross vdd/2 the wrong way at any time in their cycle
   * - ``high_min_pct_T*``, ``low_max_pct_T*``
     - Lowest held 1 and highest held 0, in % of vdd
   * - ``energy_fj_T*``
     - Energy a cycle from PC, PCB, VPWR and VPB over the energy cycles, in fJ
   * - ``wells_fj_T*``
     - The part of it from VPWR and VPB
   * - ``kit_energy_fj_T*``
     - Energy a cycle of the kit's cell from VPWR and VPB, in the same run, at tt only
   * - ``saving_pct_T*``
     - 100 (1 - energy / kit energy), printed only at tt and only where errors are zero
   * - ``input_low_pct_T*``, ``input_high_pct_T*``, ``runs_T*``, ``fixed_point_T*``
     - The input levels of the last run, the number of runs, and whether they agreed
   * - ``*_driven``
     - At 2.5, 12.5 and 25 ns, the same figures for a second copy of the cell whose input is the
       output of an extracted qserl_inv_1 on its own copy of the clocks. That driver's input is
       at the same held levels.
   * - ``least_t_ns``, ``least_energy_fj``, ``least_saving_pct``
     - The least T of the sweep with no errors, with its energy and saving, and the same with the
       ``_driven`` suffix over the driven T
   * - ``energy_check_fj_T12p5``, ``energy_check_pct_T12p5``
     - The second energy measure at tt, described below

The energy window is made of whole cycles, each begun a quarter of the PC-low phase before its own
input edge. The kit's cell switches at that edge, and the QSERL cell only on the following PC rise,
so both are measured over the same moves of the input and the window starts and ends in the same
state. The energy that the input sources deliver is not counted. In a chain it comes from the
previous cell's clocks.

The chain of six
~~~~~~~~~~~~~~~~

For a cell of one input and one output the bench also runs, at every T, six copies of the extracted
cell in a row in one ngspice run, with 10 fF on each output. The first stage's input is driven from
the rails with the bench's sequence. In one chain stage k (counted from 0) has its PC and PCB
delayed by kT, and in the other every stage is on one pair. At tt a third chain of six
sky130_fd_sc_hd__inv_1 from the rails sits in the same run and gives the reference energy. Every
stage has its own VPWR and VPB sources, and on successive phases its own clock sources, so that
its energy can be read in its own frame.

Stage k is scored as the cell alone is, over whole cycles that begin kT after those of the first
stage, and its expected value is the input inverted k + 1 times. The run is 5T longer than the
sequence, so the last stage's last cycle fits. The chain's energy is the sum over the stages on
successive phases, each over the bench's energy window moved by the stage's own delay. The kit's
chain switches at the input edge, so its window is not moved.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``chain_errors_T*``
     - Wrong held outputs over the six stages on successive phases
   * - ``chain_pair_depth_T*``
     - Stages on one pair that hold with no wrong held output, counted from the first
   * - ``chain_high_min_pct_T*``, ``chain_low_max_pct_T*``
     - Lowest held 1 and highest held 0 over the six stages on successive phases, in % of vdd
   * - ``chain_energy_fj_T*``
     - Energy a cycle of the six stages on successive phases, from their clocks and wells, in fJ
   * - ``chain_kit_energy_fj_T*``
     - Energy a cycle of the kit's six inverters from VPWR and VPB, at tt only
   * - ``chain_saving_pct_T*``
     - 100 (1 - chain energy / kit chain energy), at tt and only where the chain has no errors
   * - ``chain_least_t_ns``
     - The least T of the sweep at which the chain on successive phases has no errors

After the figures the bench prints one comment line for each T and each chain with every stage's
held levels and errors.

The kit's cells
~~~~~~~~~~~~~~~

The reference for qserl_inv_1 is sky130_fd_sc_hd__inv_1 at tt and 1.8 V, driven from the rails with
the same sequence and load in the same run. Its netlist is the one ``signoff extract`` writes from
the kit's GDS (``make extract`` runs it for sky130_fd_sc_hd__inv_1, nand2_1 and fa_1). We use the
extracted netlist rather than the kit's SPICE netlist because our cell's energy includes its
extracted wiring capacitance, which the kit's SPICE netlist lacks. The inputs and functions of a kit
cell are read from the kit's tt Liberty file, and the bench stops if they differ from ours.

The ideal 50 ps input ramp keeps the kit cell's short-circuit current low, so its energy is, if
anything, on the low side, and so is our saving.

The second energy measure
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff takes the bench's energy as printed, so at T = 12.5 ns and tt the bench measures it a second
way. A copy of the cell is placed at the top level with a 0 V source in series with every device
terminal. The energy that the devices take through their terminals, plus the change in energy
stored on the extracted capacitors and the load, less what the input delivered, must agree with the
supplies' figure within 5%, or the bench stops with an error. In the last run they were 1.2% apart.

The ramp-charging loss
~~~~~~~~~~~~~~~~~~~~~~

``tests/test_ramp_loss.py`` recomputes the loss of charging C through R from a ramp of length T,
E = (RC/T)CV^2[1 - RC/T + (RC/T)e^(-T/RC)] (*Adiabatic Switching Concept*, equation 7.4). The
notes' rendering of the derivation is garbled in places. Derived afresh, the first term is
(RC/T)CV^2[1 - (3/2)(RC/T) + 2(RC/T)e^(-T/RC) - (1/2)(RC/T)e^(-2T/RC)], and the hold branch of
equation 7.2 is Vc = V - (RC/T)V(1 - e^(-T/RC))e^(-(t-T)/RC). The test holds the formula to a
numerical integral of its own derivation within 1e-6, checks both limits ((RC/T)CV^2 for T >> RC
and CV^2/2 for T << RC), and holds it within 2% of an ngspice R-C ramp at nine T from RC/100 to
100 RC. The loss is taken both from the resistor and through the bench's own integration of the
source's energy, less the stored energy. The largest difference was 0.02%.

Results of qserl_inv_1
----------------------

Every figure in this section comes from ``signoff run signoff/t12.toml --only spec`` at commit
c9bd93a, which ran the bench at tt and ss in 73 s on 2 cores. The budget for all six adiabatic
benches is 8 minutes, and the adder's walk of 122 cycles will take the largest share. The kit's
inverter drew 19.48 to 19.53 fJ a cycle at every T.

.. list-table:: tt, 1.8 V, 25 C
   :header-rows: 1

   * - T (ns)
     - Errors
     - Fixed point (runs)
     - Input levels (% vdd)
     - High min (%)
     - Low max (%)
     - Energy (fJ)
     - Saving (%)
   * - 0.25
     - 3
     - no (10)
     - 78.3 / 45.7
     - 17.2
     - 24.6
     - 0.30
     -
   * - 0.5
     - 4
     - inverted (7)
     - 78.2 / 17.2
     - 17.2
     - 78.4
     - 2.59
     -
   * - 1
     - 5
     - inverted (7)
     - 85.3 / 17.2
     - 17.2
     - 85.3
     - 6.78
     -
   * - 2.5
     - 3
     - no (10)
     - 91.0 / 83.7
     - 17.2
     - 21.3
     - 0.04
     -
   * - 5
     - 3
     - no (10)
     - 92.8 / 86.9
     - 16.9
     - 21.1
     - 0.05
     -
   * - 12.5
     - 0
     - yes (4)
     - 27.7 / 86.9
     - 86.9
     - 27.6
     - 11.62
     - 40.4
   * - 25
     - 0
     - yes (4)
     - 26.4 / 88.3
     - 88.4
     - 26.4
     - 12.10
     - 37.9
   * - 250
     - 0
     - yes (5)
     - 23.5 / 89.7
     - 89.8
     - 23.4
     - 12.62
     - 35.2

.. list-table:: ss, 1.6 V, 100 C
   :header-rows: 1

   * - T (ns)
     - Errors
     - Fixed point (runs)
     - Input levels (% vdd)
     - High min (%)
     - Low max (%)
     - Energy (fJ)
   * - 0.25
     - 4
     - no (10)
     - 61.2 / 21.9
     - 17.7
     - 50.1
     - 1.08
   * - 0.5
     - 4
     - no (10)
     - 74.1 / 18.3
     - 18.3
     - 73.5
     - 0.88
   * - 1
     - 4
     - inverted (6)
     - 84.0 / 18.3
     - 18.2
     - 83.8
     - 2.64
   * - 2.5
     - 5
     - inverted (7)
     - 90.1 / 18.3
     - 18.0
     - 90.1
     - 6.91
   * - 5
     - 3
     - no (10)
     - 93.4 / 86.7
     - 17.4
     - 21.6
     - 0.13
   * - 12.5
     - 0
     - yes (3)
     - 28.7 / 86.5
     - 86.9
     - 28.7
     - 9.35
   * - 25
     - 0
     - yes (4)
     - 26.8 / 88.5
     - 88.6
     - 27.0
     - 10.24
   * - 250
     - 0
     - yes (5)
     - 26.3 / 84.1
     - 84.1
     - 26.2
     - 13.05

Below 12.5 ns the held levels collapse. From the rails the cell still switches, but a change does not
finish within the cycle, and fed those short levels the next change finishes even less. The
iteration ends with every held output between 17% and 22% of vdd, or at a fixed point whose levels
are inverted. The least working T is 12.5 ns at both corners, where the held 0 sits at 27.6% (tt) and
28.7% (ss) of vdd, close to the 30% that the specification binds at 25 ns.

Driven by a real qserl_inv_1 the cell works at 12.5 and 25 ns at both corners, with better held levels
than at the model's levels (87.9 / 27.3% at tt and 87.1 / 29.1% at ss for 12.5 ns), and fails at
2.5 ns like its driver. The driven copy takes more energy, 13.62 fJ against 11.62 fJ at tt and
12.5 ns. We have not separated the cause. A real input still moves during the PC rise, which would
let both logic devices conduct for part of it.

.. list-table:: Against the notes, tt
   :header-rows: 1

   * - T (ns)
     - qserl_inv_1 (fJ)
     - sky130_fd_sc_hd__inv_1 (fJ)
     - Saving (%)
     - Saving driven (%)
     - The notes' QSERL multiplier
   * - 2.5
     - does not work
     - 19.51
     -
     -
     - 35% at 100 MHz
   * - 12.5
     - 11.62
     - 19.48
     - 40.4
     - 30.1
     - 60% at 20 MHz
   * - 25
     - 12.10
     - 19.48
     - 37.9
     - 25.2
     -

The notes' figures are for a 2 x 2 multiplier in another process (*Summary of Simulation Results of
Adiabatic Logic Blocks*) and are context only. The saving rows of the specification are stretch
rows. Our saving falls as T grows, because the held levels, and with them the swing, widen.

The binding row ``qserl_inv_1_function_T2p5`` fails at both corners (3 errors at tt, 5 at ss) and stays
in signoff/pending with those figures. Every other binding row of the cell passes.

Stretch rows in the pending list
--------------------------------

signoff prints a missed stretch row as a note and gates nothing, and it refuses a pending row of
its own key under which nothing fails. A missed stretch row therefore stands in signoff/pending
under a key of our own, ``stretch:ROW``, whose reason gives the figure at each corner it was
measured at and the run that made it::

    stretch:qserl_inv_1_chain_T5             0 outputs at tt and 9 at ss (at most 0); signoff run at 0521da1

A stretch row that the cell's bench ran but printed no value for (``saving_T2p5`` while the cell has
errors at 2.5 ns, or the two-phase chain's savings before that chain is built) has a row whose
reason begins ``not measured``. The stretch rows of a cell that has no bench yet stay under its
``t12:spec:CELL_*`` row.

``make test`` runs ``python -m t12.stretch`` after ``signoff run``. It reads
build/signoff/t12/report.json, signoff/t12.limits.toml and signoff/pending, judges nothing that
signoff checks, and prints one line and fails for each of these:

- a missed stretch row, or one not measured although its cell's bench ran, with no ``stretch:`` row
- a stretch row not measured because its cell has no bench, with no ``t12:spec`` row over it
- a ``stretch:`` row whose row is met, is binding, or is not in the specification
- a figure in a reason that differs from the run's at its corner by more than the rounding of
  both numbers as printed, or a measured corner without a figure

signoff's note gives the worst figure with its corner and the range over both corners, so the other
corner holds the other end of the range. A report without its spec check, a note that does not
parse, or a row with more than two values is an error (exit 2), never a pass. The cases are in
tests/test_stretch.py.

At 0521da1 qserl_inv_1 has ten ``stretch:`` rows, seven missed and three not measured:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - Bound
   * - ``qserl_inv_1_high_T2p5``
     - 17.16
     - 18.03
     - at least 70 (% of vdd)
   * - ``qserl_inv_1_low_T2p5``
     - 21.27
     - 90.13
     - at most 30 (% of vdd)
   * - ``qserl_inv_1_saving_T12p5``
     - 40.37
     -
     - at least 60 (%)
   * - ``qserl_inv_1_chain_T5``
     - 0
     - 9
     - at most 0 (outputs)
   * - ``qserl_inv_1_chain_pair_depth_T12p5``
     - 4
     - 3
     - at least 4 (stages)
   * - ``qserl_inv_1_chain_pair_depth_T2p5``
     - 1
     - 1
     - at least 4 (stages)
   * - ``qserl_inv_1_chain_saving_T12p5``
     - 41.95
     -
     - at least 45 (%)
   * - ``qserl_inv_1_saving_T2p5``
     - not measured
     -
     - at least 35 (%)
   * - ``qserl_inv_1_chain2_saving_T12p5``
     - not measured
     -
     - at least 50 (%)
   * - ``qserl_inv_1_chain2_saving_T2p5``
     - not measured
     -
     - at least 45 (%)

Each figure is from ``signoff run signoff/t12.toml`` at 0521da1.

Results of the chain
--------------------

The chain's figures come from the same kind of run, ``signoff run signoff/t12.toml --only spec``,
at commit d485bc7. Errors, levels and energy are those of the chain on successive phases.

.. list-table:: Chain of six, tt, 1.8 V, 25 C
   :header-rows: 1

   * - T (ns)
     - Errors
     - Depth on one pair
     - High min (%)
     - Low max (%)
     - Energy (fJ)
     - Saving (%)
   * - 0.25
     - 12
     - 1
     - 21.4
     - 75.5
     - 5.85
     -
   * - 0.5
     - 10
     - 1
     - 21.7
     - 83.4
     - 8.71
     -
   * - 1
     - 10
     - 1
     - 21.2
     - 87.3
     - 12.63
     -
   * - 2.5
     - 8
     - 1
     - 19.7
     - 90.7
     - 22.10
     -
   * - 5
     - 0
     - 2
     - 73.5
     - 40.9
     - 68.79
     - 49.3
   * - 12.5
     - 0
     - 4
     - 84.5
     - 30.2
     - 78.72
     - 42.0
   * - 25
     - 0
     - 6
     - 86.7
     - 28.4
     - 79.92
     - 41.1
   * - 250
     - 0
     - 6
     - 87.9
     - 23.5
     - 79.80
     - 41.2

.. list-table:: Chain of six, ss, 1.6 V, 100 C
   :header-rows: 1

   * - T (ns)
     - Errors
     - Depth on one pair
     - High min (%)
     - Low max (%)
     - Energy (fJ)
   * - 0.25
     - 15
     - 0
     - 22.6
     - 65.2
     - 4.04
   * - 0.5
     - 13
     - 1
     - 26.4
     - 80.8
     - 5.15
   * - 1
     - 11
     - 1
     - 24.9
     - 86.4
     - 7.87
   * - 2.5
     - 9
     - 1
     - 21.0
     - 91.1
     - 14.18
   * - 5
     - 9
     - 1
     - 18.8
     - 94.0
     - 28.00
   * - 12.5
     - 0
     - 3
     - 84.4
     - 31.2
     - 64.39
   * - 25
     - 0
     - 5
     - 87.0
     - 28.6
     - 68.33
   * - 250
     - 0
     - 6
     - 82.6
     - 22.6
     - 71.98

The kit's chain took 135.54 to 135.69 fJ a cycle at every T.

On successive phases the chain holds at 12.5 ns and above at both corners, and at 5 ns at tt. At
12.5 ns the stages' levels lie within 3% of vdd of each other (84.4 to 87.2% and 28.9 to 31.2% at
ss), and the last stage, which drives only its load, holds best. The levels do not drift along the
chain, as the schematic study in *Design review of the architecture* (Findings at the review after
the sixth landing) had found. At 5 ns and tt they do. The held 1 falls from 82.8% at the first
stage to 73.5% at the fifth, and the sixth stage's held 0 reaches 40.9%. Below 5 ns no more than the
first two stages hold.

On one pair each stage's input is still moving while its own PC rises, so the stage ends its change
short of its level, and the stage that it drives starts from there. Each stage ends shorter than
the one before. At ss and 12.5 ns the third stage holds 77.5 / 35.7% and the fourth fails. The
stage-by-stage levels are in the bench's comment lines.

At tt and 12.5 ns the chain takes 78.72 fJ a cycle, 13.12 fJ a stage, against 11.62 fJ for the
cell alone at its own levels and 13.62 fJ for the driven copy. The kit's chain takes 135.62 fJ,
22.6 fJ a stage against 19.48 fJ for the inverter alone, because each of its stages also charges
the input of the next. The chain saves 41.95%, a little more than the cell alone (40.4%).

The binding row ``qserl_inv_1_chain_T12p5`` passes with no errors at tt and ss. Of its stretch
rows, ``qserl_inv_1_chain_T5`` fails at ss with 9 errors (none at tt),
``qserl_inv_1_chain_pair_depth_T12p5`` gives 3 stages at ss against at least 4 (4 at tt), and
``qserl_inv_1_chain_saving_T12p5`` gives 41.95% against at least 45%. Each of them stands in
signoff/pending as a ``stretch:`` row (see below).

The chain makes the bench about 30 to 40 s longer. We ran the bench's command at tt and then at ss
on two cores (``taskset -c 0,1``) twice at each of two commits. It took 46.9 and 45.6 s at e214368,
before the chain, and 88.5 and 74.2 s at d485bc7. The whole spec check of the signoff run above
took 88 s on the same two cores. That is less than a fifth of the 8-minute budget of all six
adiabatic benches, and of the other five cells only qserl_inv_2 has one input and will run a chain.

The kit's two- and three-input cells
------------------------------------

qserl_nand2_1 and qserl_fa_1 are not drawn yet, so their kit references were run alone, with the
sequences that the bench gives a cell of their inputs (79 cycles with 12 energy cycles for the NAND,
122 with 56 for the adder)::

    build/venv/bin/python -m t12.adiabatic sky130_fd_sc_hd__nand2_1 --reference-only
    build/venv/bin/python -m t12.adiabatic sky130_fd_sc_hd__fa_1 --reference-only

At commit c9bd93a they gave, at tt and 1.8 V with 10 fF on each output:

.. list-table::
   :header-rows: 1

   * - T (ns)
     - 0.25
     - 0.5
     - 1
     - 2.5
     - 5
     - 12.5
     - 25
     - 250
   * - sky130_fd_sc_hd__nand2_1 (fJ)
     - 10.77
     - 10.78
     - 10.77
     - 10.77
     - 10.77
     - 10.78
     - 10.79
     - 10.85
   * - sky130_fd_sc_hd__fa_1 (fJ)
     - 37.86
     - 37.93
     - 37.94
     - 37.96
     - 37.97
     - 38.00
     - 38.04
     - 38.23

Checks of the figures
---------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Checked against
     - Test
   * - Held levels and errors
     - A hand-written deck at tt and 25 ns from the rails, with its own sources and ``meas`` over
       each held cycle, within 0.2% of vdd
     - ``tests/test_adiabatic_decks.py``
   * - Kit energy
     - An extra 10 fF on each output adds 10 fF vdd^2 for each output rise of the energy cycles
       (16.2 fJ a cycle for the inverter), within 3%, for inv_1, nand2_1 and fa_1
     - ``tests/test_adiabatic_decks.py``
   * - QSERL energy
     - The device-terminal measure within 5% in every bench run, and an extra 10 fF on Y adding
       between 0.3 and 1.0 of 10 fF vdd^2 / 2
     - the bench; ``tests/test_adiabatic_decks.py``
   * - Energy integration
     - The ramp-charging loss, within 2%
     - ``tests/test_ramp_loss.py``
   * - Sequence, scoring, iteration, saving and least T
     - Cases past each limit, unequal values in both orders, and garbled or missing inputs
     - ``tests/test_adiabatic.py``
   * - Chain levels and errors
     - A hand-written deck of the six stages at tt and 12.5 ns on successive phases
       (tests/cases/adiabatic/qserl_inv_1_chain_tt_T12p5.sp), with its own sources and ``meas``
       over each held cycle of each stage in its own frame, within 0.2% of vdd. At d485bc7 the
       deck gave 84.47 / 30.11% and the bench 84.46 / 30.19%, both with no errors.
     - ``tests/test_adiabatic_chain_deck.py``
   * - Chain energy
     - Six 10 fF loads switched from the rails by ideal switches, once through clocked stages on
       successive phases and once through stages that switch at the input edge, within 3% of
       6 x 10 fF x vdd^2 / 2 a cycle (97.2 fJ). At d485bc7 they gave 96.63 and 96.54 fJ.
     - ``tests/test_adiabatic_chain.py``
   * - Chain frames, depth, worst levels, saving and least T
     - A hand-made stage wave delayed by one phase against the same wave undelayed, and one a
       phase late, depths and worst levels in both orders
     - ``tests/test_adiabatic_chain.py``

Limits
------

- The driver of the ``_driven`` copy is fed the same held levels, so at a T with no fixed point it
  fails with the cell, and the driven figures there say nothing more.
- The second energy measure runs at one point only, tt and 12.5 ns.
- The 0 V sources that set VGND and VNB deliver no energy, so current that returns through them is
  counted only where it leaves PC, PCB, VPWR or VPB.
