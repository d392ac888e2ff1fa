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
stage that drives it. At short T its levels then fall short of those of the stage before, and only
the first few stages hold. The chain of six in the bench measures both ways. From
``signoff run signoff/t12.toml`` at commit c6f45d8:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least T of the chain on successive phases
     - Stages that hold on one pair, T = 5 / 12.5 / 25 / 250 ns
   * - tt, 1.8 V, 25 C
     - 0.5 ns
     - 6 / 6 / 6 / 6
   * - ss, 1.6 V, 100 C
     - 1 ns
     - 6 / 6 / 6 / 6

The sweep's points are 0.25, 0.5, 1, 2.5, 5, 12.5, 25 and 250 ns, so a least T of 0.5 ns means that
the chain holds at 0.5 ns and fails at 0.25 ns. On one pair all six stages hold from 2.5 ns up at
tt and from 5 ns up at ss, and at 1 ns only the first four (tt) and three (ss) hold.

At the least T the first stage, which is driven from the rails, holds best, and the other five lie
within about 2% of vdd of each other with no trend along the chain (63.9 to 66.1% and 36.2 to 37.2%
at tt and 0.5 ns, 69.5 to 71.0% and 36.9 to 37.8% at ss and 1 ns). A chain longer than six has not
been run. A block that must work at both corners is clocked at T = 1 ns or more, on four pairs a
phase apart. At ss, 1.6 V and 25 C the cell alone and the chain on successive phases also hold from
1 ns, in a run of ``python -m t12.adiabatic qserl_inv_1`` outside signoff at commit eccd45e with
the kit's ss models at 25 C given through ``SIGNOFF_HEADER`` and 1.6 V through ``SIGNOFF_VDD``.
These runs use nominal devices. With device mismatch the chain fails there at 1 ns, so a block
that must also work on slow silicon at 25 C is clocked at the specification's T = 2.5 ns or more.
The Liberty files describe static mode only and hold nothing of adiabatic timing.

The bench
---------

The bench is ``src/t12/adiabatic.py``. signoff runs it as the command of the ``adiabatic_qserl_inv_1``
bench in signoff/t12.toml, once at tt and once at ss, on the netlist that ``signoff extract`` wrote
for the cell::

    build/venv/bin/python -m t12.adiabatic qserl_inv_1 --reference sky130_fd_sc_hd__inv_1

Outside signoff the same command takes ``--corner tt`` or ``--corner ss`` and writes its runs under
build/adiabatic/. It sweeps T over 0.25, 0.5, 1, 2.5, 5, 12.5, 25 and 250 ns, one worker for each T,
and each worker runs ngspice with one thread in its own folder.

Each worker's folder holds a copy of the kit's ngspice start-up file as ``.spiceinit``, which
sets ``ngbehavior=hsa`` as signoff's own start-up file does (*Characterisation*). ngspice reads
that copy before any other start-up file, so the command runs in the kit's mode inside and outside
signoff. At eccd45e the command outside signoff printed the figures of signoff's run at both
corners to every digit.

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
supplies' figure within 5%, or the bench stops with an error. In the run at c6f45d8 they were
0.5% apart.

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

Every figure in this section comes from ``signoff run signoff/t12.toml`` at commit c6f45d8. At
eccd45e the bench's command outside signoff took 98 s for tt and ss together, run at once with one
worker each on two cores (``taskset -c 0,1``).
The budget for all six adiabatic benches is 8 minutes, and the adder's walk of 122 cycles will take
the largest share. The kit's inverter drew 19.50 to 19.53 fJ a cycle at every T.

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
     - 81.7 / 68.1
     - 27.2
     - 29.9
     - 0.93
     -
   * - 0.5
     - 0
     - yes (3)
     - 34.7 / 65.6
     - 65.4
     - 35.1
     - 8.94
     - 54.2
   * - 1
     - 0
     - yes (3)
     - 32.0 / 75.3
     - 75.2
     - 32.0
     - 10.74
     - 44.9
   * - 2.5
     - 0
     - yes (3)
     - 29.4 / 82.6
     - 82.5
     - 29.4
     - 11.41
     - 41.5
   * - 5
     - 0
     - yes (2)
     - 27.6 / 86.1
     - 85.9
     - 27.7
     - 11.30
     - 42.1
   * - 12.5
     - 0
     - yes (2)
     - 25.5 / 89.1
     - 89.0
     - 25.5
     - 10.91
     - 44.1
   * - 25
     - 0
     - yes (2)
     - 24.0 / 90.8
     - 90.8
     - 24.0
     - 10.60
     - 45.7
   * - 250
     - 0
     - yes (2)
     - 19.5 / 92.1
     - 92.2
     - 19.6
     - 10.11
     - 48.2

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
     - 3
     - no (10)
     - 78.4 / 60.3
     - 32.3
     - 36.3
     - 1.46
   * - 0.5
     - 1
     - no (10)
     - 44.4 / 57.7
     - 54.6
     - 42.5
     - 5.29
   * - 1
     - 0
     - yes (3)
     - 35.9 / 70.7
     - 70.3
     - 36.2
     - 7.91
   * - 2.5
     - 0
     - yes (3)
     - 31.9 / 80.7
     - 80.6
     - 31.9
     - 9.25
   * - 5
     - 0
     - yes (3)
     - 29.5 / 85.1
     - 85.0
     - 29.5
     - 9.46
   * - 12.5
     - 0
     - yes (2)
     - 26.2 / 89.2
     - 88.9
     - 26.6
     - 9.26
   * - 25
     - 0
     - yes (2)
     - 24.2 / 90.7
     - 90.6
     - 24.6
     - 9.09
   * - 250
     - 0
     - yes (3)
     - 24.3 / 85.1
     - 84.6
     - 23.9
     - 14.12

The input levels are the held 0 and the held 1 that went into the last run. The cell works from
T = 0.5 ns at tt and from 1 ns at ss, and from there up every T finds its fixed point in two or
three runs. Below that the iteration finds no fixed point in 10 runs. At 0.25 ns the last run's
input levels have crossed (the held 0 above the held 1) at both corners, and at ss and 0.5 ns they
have closed in to 44.4 and 57.7% of vdd. At the least T the levels are narrow, 65.4 / 35.1% at tt
and 70.3 / 36.2% at ss, and they widen as T grows, except that at ss and 250 ns the held 1 is lower
again (84.6%) and the energy higher (14.12 fJ). The binding rows on the levels are at 25 ns, where
the cell holds 90.8 / 24.0% at tt and 90.6 / 24.6% at ss. At 2.5 ns the held 0 at ss (31.9%)
misses the stretch row's 30%.

Driven by a real qserl_inv_1 the cell works at 2.5, 12.5 and 25 ns at both corners. Its held levels
are a little worse than at the model's levels, by at most 1.4% of vdd (88.7 / 26.0% at tt and
88.4 / 27.0% at ss for 12.5 ns, 81.7 / 30.1% and 79.2 / 33.0% for 2.5 ns). The driven copy takes
more energy, 15.51 fJ against 10.91 fJ at tt and 12.5 ns, and 13.22 fJ against 9.26 fJ at ss. We
have not separated the cause. The driver is on its own copy of the same clocks, so a real input
still moves during the PC rise, which would let both logic devices conduct for part of it.

.. list-table:: Against the notes, tt
   :header-rows: 1

   * - T (ns)
     - qserl_inv_1 (fJ)
     - sky130_fd_sc_hd__inv_1 (fJ)
     - Saving (%)
     - Saving driven (%)
     - The notes' QSERL multiplier
   * - 2.5
     - 11.41
     - 19.50
     - 41.5
     - 21.3
     - 35% at 100 MHz
   * - 12.5
     - 10.91
     - 19.50
     - 44.1
     - 20.4
     - 60% at 20 MHz
   * - 25
     - 10.60
     - 19.50
     - 45.7
     - 21.2
     -

The notes' figures are for a 2 x 2 multiplier in another process (*Summary of Simulation Results of
Adiabatic Logic Blocks*) and are context only. The saving rows of the specification are stretch
rows. Our saving is least at 2.5 ns (41.5%). From there it grows with T, to 48.2% at 250 ns, as the
energy falls from 11.41 to 10.11 fJ although the held levels widen. Below 2.5 ns it grows as the
levels narrow, to 54.2% at 0.5 ns.

The binding row ``qserl_inv_1_function_T2p5`` passes with no errors at both corners, as does every
other binding row of the cell that the bench runs. The only binding rows of the cell that do not
pass are the two-phase chain rows ``qserl_inv_1_chain2_*``, which the bench does not run yet. They
stay under the pending row ``t12:spec:qserl_inv_1_chain2_*``.

Stretch rows in the pending list
--------------------------------

signoff prints a missed stretch row as a note and gates nothing, and it refuses a pending row of
its own key under which nothing fails. A missed stretch row therefore stands in signoff/pending
under a key of our own, ``stretch:ROW``, whose reason gives the figure at each corner it was
measured at and the run that made it::

    stretch:qserl_inv_1_low_T2p5             29.37 % of vdd at tt and 31.95 at ss (at most 30); signoff run at c6f45d8

A stretch row that the cell's bench ran but printed no value for (a saving at a T where the cell has
errors, or the two-phase chain's savings before that chain is in the bench) has a row whose reason
begins ``not measured``. The stretch rows of a cell that has no bench yet stay under its
``t12:spec:CELL_*`` row.

``make test`` runs ``python -m t12.stretch`` after ``signoff run``. It reads
build/signoff/t12/report.json, signoff/t12.limits.toml and signoff/pending, judges nothing that
signoff checks, and prints one line and fails for each of these:

- a missed stretch row, or one not measured although its cell's bench ran, with no ``stretch:`` row
- a stretch row not measured because its cell has no bench, with no ``t12:spec`` row over it
- a stale ``stretch:`` row, whose row the run met
- a ``stretch:`` row whose row is binding, is not in the specification, or is neither noted nor
  given a figure in the report
- a ``stretch:`` row that names a pattern or stands twice
- a note for a row that is not a stretch row of the specification
- a reason that begins ``not measured`` for a row that was measured, or one that does not for a row
  that was not
- a figure in a reason that differs from the run's at its corner by more than the rounding of
  both numbers as printed, or a measured corner without a figure

signoff notes each met stretch row too (``stretch row ROW, met: ...``), and where a report has no
note for a row, the check takes the row as met if the report gives its figure. A missed row's note
gives the worst figure with its corner and the range over both corners, so the other corner holds
the other end of the range. A missing or unreadable input file, a report without its spec check, a
note that does not parse, or a row with more than two values is an error (exit 2), never a pass.
The cases are in tests/test_stretch.py.

The last line counts the run's notes and the ``stretch:`` rows, and ends with the number of wrong
lines where there are any. For the run at c6f45d8 it finds nothing wrong and reads::

    stretch rows: 2 missed, 6 met and 23 not measured in build/signoff/t12/report.json, 4 stretch: rows in signoff/pending

At c6f45d8 qserl_inv_1 has four ``stretch:`` rows, two missed and two not measured:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - Bound
   * - ``qserl_inv_1_low_T2p5``
     - 29.37
     - 31.95
     - at most 30 (% of vdd)
   * - ``qserl_inv_1_saving_T12p5``
     - 44.06
     -
     - at least 60 (%)
   * - ``qserl_inv_1_chain2_saving_T12p5``
     - not measured
     -
     - at least 50 (%)
   * - ``qserl_inv_1_chain2_saving_T2p5``
     - not measured
     -
     - at least 45 (%)

Each figure is from ``signoff run signoff/t12.toml`` at c6f45d8. The other six stretch rows of the
cell were met in that run.

Results of the chain
--------------------

The chain's figures come from the same run, ``signoff run signoff/t12.toml`` at commit c6f45d8.
Errors, levels and energy are those of the chain on successive phases.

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
     - 7
     - 1
     - 30.0
     - 76.4
     - 33.05
     -
   * - 0.5
     - 0
     - 2
     - 63.9
     - 37.2
     - 57.27
     - 57.8
   * - 1
     - 0
     - 4
     - 75.3
     - 33.1
     - 70.38
     - 48.1
   * - 2.5
     - 0
     - 6
     - 82.5
     - 30.2
     - 75.23
     - 44.5
   * - 5
     - 0
     - 6
     - 85.6
     - 28.3
     - 74.63
     - 45.0
   * - 12.5
     - 0
     - 6
     - 88.3
     - 26.1
     - 72.15
     - 46.8
   * - 25
     - 0
     - 6
     - 90.0
     - 24.5
     - 70.21
     - 48.2
   * - 250
     - 0
     - 6
     - 92.1
     - 19.6
     - 66.27
     - 51.1

.. list-table:: Chain of six, ss, 1.6 V, 100 C
   :header-rows: 1

   * - T (ns)
     - Errors
     - Depth on one pair
     - High min (%)
     - Low max (%)
     - Energy (fJ)
   * - 0.25
     - 11
     - 1
     - 28.0
     - 78.8
     - 14.77
   * - 0.5
     - 6
     - 1
     - 23.9
     - 82.2
     - 34.17
   * - 1
     - 0
     - 3
     - 69.5
     - 37.8
     - 50.92
   * - 2.5
     - 0
     - 5
     - 80.5
     - 32.9
     - 60.64
   * - 5
     - 0
     - 6
     - 84.9
     - 30.3
     - 62.21
   * - 12.5
     - 0
     - 6
     - 88.7
     - 27.2
     - 61.32
   * - 25
     - 0
     - 6
     - 90.4
     - 25.0
     - 60.09
   * - 250
     - 0
     - 6
     - 85.0
     - 20.1
     - 60.67

The kit's chain took 135.54 to 135.69 fJ a cycle at every T.

On successive phases the chain holds from 0.5 ns at tt and from 1 ns at ss. At 12.5 ns the stages'
levels lie within about 0.5% of vdd of each other (88.3 to 88.8% and 25.6 to 26.1% at tt, 88.7 to
89.1% and 26.7 to 27.2% at ss). The levels do not drift along the chain, as the review found for
the chain on successive phases (*Design review of the architecture*, Findings at the review after
the sixth landing, F12).
Where the chain fails, the first stages still hold. At tt and 0.25 ns the fourth stage is the first
with wrong held outputs, and at ss the fourth at 0.5 ns and the second at 0.25 ns.

On one pair each stage's input is still moving while its own PC rises, so the stage ends its change
short of its level, and the stage that it drives starts from there. Each stage ends shorter than
the one before. At 12.5 ns this costs little (the held 1 falls from 89.6% at the first stage to
88.1% at the sixth at tt, and to 87.3% at ss), but at ss and 2.5 ns it falls from 82.3% to 63.9% at
the fifth stage and the sixth fails with 58.6 / 51.5%. The stage-by-stage levels are in the bench's
comment lines.

At tt and 12.5 ns the chain takes 72.15 fJ a cycle, 12.03 fJ a stage, against 10.91 fJ for the
cell alone at its own levels and 15.51 fJ for the driven copy. The kit's chain takes 135.63 fJ,
22.6 fJ a stage against 19.50 fJ for the inverter alone, because each of its stages also charges
the input of the next. The chain saves 46.8%, a little more than the cell alone (44.1%).

The binding row ``qserl_inv_1_chain_T12p5`` passes with no errors at tt and ss. Its stretch rows are
met: ``qserl_inv_1_chain_T5`` with no errors at either corner, ``qserl_inv_1_chain_pair_depth_T12p5``
with 6 stages at both, ``qserl_inv_1_chain_pair_depth_T2p5`` with 6 at tt and 5 at ss (at least 4),
and ``qserl_inv_1_chain_saving_T12p5`` with 46.8% (at least 45%). None of them stands in
signoff/pending.

The chain runs in the same sweep as the cell alone, and its time is part of the bench's time given
under Results of qserl_inv_1. The whole spec check of the run at c6f45d8 took 42.6 s. Of the other
five cells only qserl_inv_2 has one input and will run a chain.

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
       over each held cycle of each stage in its own frame, within 0.2% of vdd. At c6f45d8 the
       test passes, and neither the deck nor the bench has an error.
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
