QSERL cells
===========

A QSERL gate is a static CMOS gate whose pull-up network is fed from the power clock PC and whose
pull-down network returns to PCB, with a diode-connected pfet_01v8_lvt between the pull-up network
and the output and a diode-connected nfet_01v8_lvt between the output and the pull-down network.
The logic devices therefore switch with their sources on the clocks. In static mode PC sits on
VPWR and PCB on VGND, and the gate works as ordinary static logic whose output stops short of each
rail by about a diode drop. In adiabatic mode PC and PCB are trapezoidal clocks, so an output
charges from PC as PC rises and discharges into PCB as PCB falls.

This page covers the inverter, qserl_inv_1, and the study that sized it.

The inverter
------------

The schematic is lib/t12/qserl_inv_1/qserl_inv_1.cdl and the generator is qserl_inv_1.py beside
it. The diodes have L = 0.35 um and the logic devices the minimum L of 0.15 um. Every device is
written as ``w=<finger W> m=<fingers>``, as it is drawn.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Between
     - L (um)
     - W (um)
   * - XMP
     - pfet_01v8, gate A
     - PC and VP
     - 0.15
     - 1.0
   * - XDP
     - pfet_01v8_lvt, diode
     - VP and Y
     - 0.35
     - 2 x 1.0
   * - XDN
     - nfet_01v8_lvt, diode
     - Y and VN
     - 0.35
     - 2 x 0.9
   * - XMN
     - nfet_01v8, gate A
     - VN and PCB
     - 0.15
     - 1.0

All four bodies are the cell's VPB and VNB, which the tap cell ties to VPWR and VGND. In adiabatic
mode the pfets' sources follow PC below their body, so their thresholds rise by the body effect
while PC is low. The study below includes that.

Layout
------

The cell is 7 sites wide, 3.22 by 4.08 um. The logic pair sits at the left edge on one poly column,
the nfet just clear of the VGND rail's li1 and the pfet just clear of VPWR's. The diodes sit to its
right, the n diode in the lower half and the p diode above it, with their diode-connecting heads
facing the well boundary. The A pin is a strip on li1 track 0 between the two logic devices, which
covers met1 tracks 4 to 7 and ends in the gate contact. Both head bars run right to the Y strip on
li1 track 6, which covers met1 tracks 3 to 8.

PC and PCB reach the logic sources through one via1 and one mcon each, on met1 tracks 10 and 1
under their met2 rails. VP and VN, the nodes between each logic drain and its diode, run on met1
tracks 9 and 2 with an mcon on the logic drain and on both source columns of the diode, because
the diode's drain column lies between its sources. No device of this cell connects to VGND or
VPWR. The rails pass through for the tap cells, which tie the wells to them.

The logic diffusion starts 0.14 um from the left edge, which puts the gate contact's npc 0.135 um
inside it, half of npc.2, so that a flipped neighbour's contact keeps npc.2. The logic diffusion keeps 0.415 um
from the diode diffusion, Magic's lvtn.3b, because the KLayout deck checks lvtn against pfet source
and drain at 0.235 um, more than the 0.18 um that its message prints. Each diode's lvtn keeps
0.19 um from every edge. The A strip shares its x with the logic source columns and so covers four
via1-exit tracks rather than six. A strip clear of those columns would move the diodes 0.31 um to
the right, past the 0.19 um that their lvtn keeps from the right edge at 7 sites, and make the cell
8 sites wide.

The area beside the kit's static inverter and our own:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Against sky130_fd_sc_hd__inv_1
   * - qserl_inv_1
     - 3.22 x 4.08 (7 sites)
     - 13.14
     - 3.50
   * - inv_1 (t12, static CMOS)
     - 1.38 x 4.08 (3 sites)
     - 5.63
     - 1.50
   * - sky130_fd_sc_hd__inv_1
     - 1.38 x 2.72
     - 3.75
     - 1

``signoff run signoff/t12.toml`` passes drc, abutment, lvs, pex, lef and original for the cell,
with tapvpwrvgnd_1 and inv_1 in every pair and flip.

The sizing study
----------------

The study runs on the CDL. ``benches/sizing/qserl_sizing.py`` writes a copy of it in which each
device's ``w`` and ``m`` are deck parameters, and runs two ngspice decks on that copy,
``qserl_inv_1_static.sp`` and ``qserl_inv_1_adiabatic.sp``. Each worker keeps one ngspice process
with one model load and one thread, and moves from size to size with ``alterparam`` and
``reset``. Every run has 10 fF on Y. The whole study is one command::

    build/venv/bin/python benches/sizing/qserl_sizing.py study --jobs 4

At commit eccd45e it wrote ``benches/sizing/results/qserl_inv_1_static.csv`` and
``_adiabatic.csv`` in 440 s on 4 workers. Every figure in this section comes from that run,
except where another run is named.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 25 C
   * - ss
     - ss
     - 1.6 V
     - 100 C

The grid holds every combination of the p and n diodes at 0.42 um (one finger) and at one, two
and three 1 um fingers, the logic nfet at 0.65 and 1.0 um and the logic pfet at 0.42, 0.65 and
1.0 um. A second grid adds both logic devices at one or two 1 um fingers with diodes of two to
four fingers, and the sizes of the CDL are always added, 129 sizes in all.

The study's ``sites`` column comes from a width model (0.63 um a diode finger and 0.70 um a logic
device, the wider row setting the width) that ranks sizes but leaves out edge clearance and the
lvt spacing. The drawn cell is wider than the model says, 7 sites where it gives 5.

The study's CDL gives each width as a deck parameter inside the cell's subcircuit. A kit device
whose width is given that way gets the ss figures of ngspice's default mode, even though the run
folder holds the kit's start-up file (*Characterisation*). The extracted netlist gives widths as
numbers and gets those of the kit's mode. For the drawn size at ss, 100 C and the 10 ns step the
study gives a leakage of 8.06 nA with A low and 9.18 nA with A high, against 7.38 and 9.36 nA from
a deck with the same widths as numbers (listed below). Run with its widths as numbers through
``qserl_sizing.py static --netlist`` at eccd45e with the 20 ns step, the drawn size's levels move
by under 0.0005 vdd and its delays and slews by under 0.5%. At tt the two forms agree.

Static mode
~~~~~~~~~~~

A QSERL inverter is driven by another QSERL inverter, so its levels come from a fixed point. The
static bench drives A with 50 ps ramps low, high and low, one step each, and reads Y at the end of
the high step (the low level) and at the end of the last step (the high level). The first run
drives A from the rails. Each following run drives A at the levels of the run before, until both
move by less than 0.001 vdd. A size that does not settle within 15 runs fails. At the fixed point
the bench measures the delays, from A crossing 50% of the swing between the levels to Y crossing
it, the Y slews from 30% to 70% of that swing, and the DC current from VPWR and PC with A held at
each level.

A size passes when the low level is at most 0.30 vdd and the high level at least 0.70 vdd. The
margin asked of the sizing is 0.27 and 0.75 at ss with the 10 ns step.

Every size of the grid settles at both corners with both steps. Levels as fractions of vdd, low /
high, for the minimum size, the drawn size and its neighbours:

.. list-table::
   :header-rows: 1

   * - Diode p
     - Logic p
     - Logic n
     - Diode n
     - tt, 10 ns
     - tt, 20 ns
     - ss, 10 ns
     - ss, 20 ns
   * - 0.42
     - 0.42
     - 0.65
     - 0.42
     - 0.245 / 0.855
     - 0.228 / 0.885
     - 0.270 / 0.831
     - 0.247 / 0.871
   * - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 0.240 / 0.874
     - 0.224 / 0.898
     - 0.256 / 0.873
     - 0.234 / 0.902
   * - 2 x 1.0
     - 0.65
     - 0.65
     - 2 x 1.0
     - 0.228 / 0.893
     - 0.212 / 0.915
     - 0.237 / 0.896
     - 0.215 / 0.923
   * - **2 x 1.0**
     - **1.0**
     - **1.0**
     - **2 x 0.9**
     - 0.229 / 0.894
     - 0.213 / 0.915
     - 0.240 / 0.897
     - 0.218 / 0.924
   * - 3 x 1.0
     - 1.0
     - 1.0
     - 3 x 1.0
     - 0.222 / 0.903
     - 0.206 / 0.923
     - 0.229 / 0.908
     - 0.207 / 0.933
   * - 3 x 1.0
     - 1.0
     - 2 x 1.0
     - 3 x 1.0
     - 0.222 / 0.901
     - 0.206 / 0.922
     - 0.229 / 0.905
     - 0.207 / 0.931

The minimum size meets the margin at ss with the 10 ns step only just (0.270 vdd), and two
fingers on each side leave 0.03 vdd to spare.

Delays and slews in ns and leakage in nA, at the fixed point with the 20 ns step:

.. list-table::
   :header-rows: 1

   * - Diode p
     - Logic p
     - Logic n
     - Diode n
     - Corner
     - Fall
     - Rise
     - Fall slew
     - Rise slew
     - Leakage, A low
     - Leakage, A high
   * - 0.42
     - 0.42
     - 0.65
     - 0.42
     - ss
     - 0.32
     - 1.05
     - 0.53
     - 1.79
     - 7.30
     - 2.89
   * - 1.0
     - 1.0
     - 1.0
     - 1.0
     - ss
     - 0.14
     - 0.48
     - 0.26
     - 0.88
     - 6.35
     - 7.84
   * - **2 x 1.0**
     - **1.0**
     - **1.0**
     - **2 x 0.9**
     - tt
     - 0.07
     - 0.27
     - 0.10
     - 0.45
     - 2.54
     - 1.30
   * - **2 x 1.0**
     - **1.0**
     - **1.0**
     - **2 x 0.9**
     - ss
     - 0.11
     - 0.38
     - 0.20
     - 0.66
     - 3.89
     - 5.41
   * - 3 x 1.0
     - 1.0
     - 1.0
     - 3 x 1.0
     - ss
     - 0.10
     - 0.36
     - 0.17
     - 0.59
     - 2.74
     - 4.61

The rise is the slower edge, as in a static inverter with equal pfet and nfet widths.

Adiabatic mode
~~~~~~~~~~~~~~

The study's adiabatic deck drives PC with a trapezoid from 0 to vdd in four equal phases of length T
(rising, high, falling, low) and PCB with its complement. VPWR and VPB are at vdd, VGND and VNB at
0. A changes with a 50 ps ramp in the middle of the PC-low phase and follows 0 0 0 1 1 1 0 0 1 0,
one bit a cycle, so that after two warm-up cycles every move of the input (0 to 0, 0 to 1, 1 to 1
and 1 to 0) occurs.

The figures follow the specification. A held output, whose value equals the previous cycle's, is
scored over its whole cycle. errors counts held cycles in which Y crosses vdd/2 the wrong way,
high_min is the lowest held 1 and low_max the highest held 0, in % of vdd. A changing output is
not scored. Its worst level from the end of the PC rise to the end of its cycle is recorded in the
``change_`` columns for reference. The input starts at the rails and then follows the worst held
levels of the run before, until they agree within 0.5% of vdd, in at most 10 runs.

Every size passes static mode at both corners with the 20 ns step, so every size was run at T = 25
and 2.5 ns at both corners. Every one reaches a fixed point in two or three runs with no wrong held
output, at both T and both corners.

.. list-table::
   :header-rows: 1

   * - Size
     - Corner
     - T = 25 ns: high_min, low_max
     - T = 2.5 ns: high_min, low_max
     - T = 2.5 ns, changing output: lowest rising, highest falling
   * - minimum
     - tt
     - 89.4, 22.9
     - 76.3, 29.1
     - 42.4, 45.2
   * - minimum
     - ss
     - 88.0, 24.5
     - 70.3, 33.5
     - 38.0, 56.5
   * - **drawn**
     - tt
     - 91.8, 23.3
     - 83.9, 28.7
     - 55.9, 37.4
   * - **drawn**
     - ss
     - 91.5, 23.8
     - 82.4, 31.1
     - 49.2, 42.8
   * - diodes 3 x 1.0
     - ss
     - 91.8, 23.8
     - 83.7, 31.1
     - 48.5, 41.0

At T = 25 ns the held levels are near 90% and 24% for every size shown. At 2.5 ns they stay
inside the 30/70 levels at tt, and at ss the held 0 of every size shown sits at 31 to 34%, over
the 30% of the stretch row ``qserl_inv_1_low_T2p5``. A changing output at 2.5 ns is still near
the middle of the supply when its PC has finished rising, and reaches its level while PC is high.

The choice
~~~~~~~~~~

The drawn size is two 1.0 um fingers for the p diode, two 0.9 um fingers for the n diode and
1.0 um logic devices. It meets the static margin at ss with the 10 ns step (0.240 and 0.897) and
works at T = 2.5 and 25 ns at both corners. The sizes that the width model ranks smallest (a
0.42 um p diode and logic pfet with a 0.65 um logic nfet) meet every bound of the study as well,
but with 0.03 vdd less margin in static mode, a rise about three times slower and, for the
minimum size, a held 1 of 70.3% at ss and 2.5 ns, at the stretch row's edge. The generator places
the logic pfet for a 1.0 um device, whose source column reaches the PC landing on met1 track 10,
so those sizes are not drawn. Three-finger diodes take 9 sites in the generator, 29% more area,
for held levels within 1.3% of vdd of the drawn size's and delays 5 to 10% shorter, which we
did not think worth the area.

Static levels of the drawn cell
-------------------------------

signoff drives and judges QSERL pins at the ``levels`` of signoff/t12.toml, and characterisation
uses the same. They are the worst output of the extracted cell (``signoff extract``) driven at
its own levels with 50 ps input ramps, 20 ns after each edge with 10 fF on Y. The delays and slews
below come from the same ramps, and a cell driven by a QSERL cell into the same load is slower
(*Characterisation*). The runs are::

    build/venv/bin/python benches/sizing/qserl_sizing.py static --process tt --vdd 1.8 --temp 25 \
        --step 20 --netlist build/extracted/qserl_inv_1.spice
    build/venv/bin/python benches/sizing/qserl_sizing.py static --process ss --vdd 1.6 --temp 100 \
        --step 20 --netlist build/extracted/qserl_inv_1.spice

.. list-table::
   :header-rows: 1

   * - Corner
     - Low (vdd)
     - High (vdd)
     - Fall (ns)
     - Rise (ns)
     - Fall slew (ns)
     - Rise slew (ns)
   * - tt
     - 0.219
     - 0.909
     - 0.08
     - 0.33
     - 0.12
     - 0.53
   * - ss
     - 0.226
     - 0.915
     - 0.14
     - 0.48
     - 0.23
     - 0.80

The stated levels are the worse of the two corners, rounded outwards to 0.005 vdd: 0.23 vdd for
a 0 and 0.905 vdd for a 1, at both corners. The library's static logic step is 20 ns
(``step_ns``). The extracted cell is 0.005 to 0.009 vdd worse than the schematic at both corners.

Cascading in adiabatic mode
---------------------------

In adiabatic mode a QSERL cell that drives another is on the clock pair one phase before it, so a
chain takes four PC/PCB pairs, each a phase T after the pair before, as in a four-phase pipeline.
Each stage's input has then settled before its own PC rises. The adiabatic bench runs six
extracted qserl_inv_1 in a row both on that clocking and on one pair (*Adiabatic-mode bench*,
Cascading QSERL cells). In ``signoff run signoff/t12.toml`` at commit c6f45d8 the chain on successive
phases held at T = 0.5 ns and above at tt and 1 ns and above at ss. On one pair all six stages
held from 2.5 ns up at tt and from 5 ns up at ss. The Liberty files stay static-mode.

The least T
-----------

The specification asks the cell to work at T = 2.5 ns (``qserl_inv_1_function_T2p5``), and it
does at both corners, with held levels of 82.5 / 29.4% of vdd at tt and 80.6 / 31.9% at ss. The
least T of the sweep at which it works at its own levels is 0.5 ns at tt and 1 ns at ss (the same
run). Below that the held levels find no fixed point. At 2.5 ns the held 0 at ss misses the
stretch row's 30% (``stretch:qserl_inv_1_low_T2p5``).

A change finishes quickly because the logic devices switch with their sources on the clocks. A
rising output charges from PC through the logic pfet, whose gate sits at the driver's held 0 and
whose source is on PC, and then through the p diode, so the pfet has the whole of PC less the
held 0 as its gate drive. A falling output discharges the same way through the n diode and the
logic nfet into PCB.

The same holds on slow silicon when it is cold. At ss, 1.6 V and 25 C the cell alone at its held
levels and the chain of six both work from T = 1 ns up, from ``python -m t12.adiabatic qserl_inv_1``
with the kit's ss models at 25 C given through ``SIGNOFF_HEADER`` at eccd45e. With device mismatch
the chain fails there at 1 ns. The cases of tests/cases/adiabatic_cold/ hold the cell alone and the
chain at 1.6 and 1.8 V, T = 12.5 and 25 ns.

Listed misses
-------------

Each case below is a TOML file that ``tests/test_listed_cases.py`` runs, except the case of
tests/cases/sizing/, which ``tests/test_sizing_probe.py`` runs. The cases of tests/cases/cold/ and
tests/cases/adiabatic/ run the sizing study's decks on the drawn sizes, with the widths as deck
parameters. With the widths as numbers the fixed points at ss, 1.6 V, -40 C and 25 C stay the
same to 0.001 vdd (``qserl_sizing.py static --netlist`` at eccd45e). The cases of
tests/cases/adiabatic_cold/ run the adiabatic bench on the extracted cell, alone at its held
levels and in the chain of six on successive phases. The case of tests/cases/sizing/ holds the
static bench's leakage within 2% of an operating point of a deck written apart from it. A case
with a ``miss`` line must still fail its bounds, so one that starts passing fails the test until
the line is taken out, and a case without one must pass. The pytest summary prints every listed
miss with its reason.

.. list-table::
   :header-rows: 1

   * - Case
     - Where
     - What happens
   * - tests/cases/cold/ss_m40C.toml
     - ss, 1.6 V, -40 C, static, 20 ns step
     - A fixed point of 0.301 and 0.755 vdd, whose low level lies 0.001 vdd over the 0.30 bound
   * - tests/cases/sizing/static_leakage_ss.toml
     - ss, 1.6 V, 100 C, static, 10 ns step
     - The bench gives 8.06 and 9.18 nA with A low and high, the deck 7.38 and 9.36 nA, because
       the bench's widths are deck parameters (The sizing study)

Every other case passes: static at ss, 1.6 V and 25 C (0.261 and 0.838 vdd), adiabatic at tt and
ss at T = 2.5 and 25 ns, and adiabatic at ss and 25 C, at 1.6 and 1.8 V, T = 12.5 and 25 ns. The
cold cases belong to the static-mode cold study (R7), whose pending row ``study:static_cold:qserl``
stays. As the die cools the diode drops grow and the thresholds rise, so the two levels close in
towards the middle of the supply.
