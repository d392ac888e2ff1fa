Adiabatic-mode bench
====================

In adiabatic mode PC and PCB are trapezoidal power clocks from 0 to vdd. A cycle has four phases of
length T (PC rising, high, falling and low) and PCB is the complement of PC. A QSERL output charges
from PC as PC rises and discharges into PCB as PCB falls, so part of its charge goes back to the
clocks. This page describes the bench that signoff runs on each QSERL cell in this mode, and what it
measured on qserl_inv_1.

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

Limits
------

- The driver of the ``_driven`` copy is fed the same held levels, so at a T with no fixed point it
  fails with the cell, and the driven figures there say nothing more.
- The second energy measure runs at one point only, tt and 12.5 ns.
- The 0 V sources that set VGND and VNB deliver no energy, so current that returns through them is
  counted only where it leaves PC, PCB, VPWR or VPB.
