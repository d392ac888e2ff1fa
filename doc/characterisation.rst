Characterisation
================

The Liberty files of t12 come from our own characteriser, ``python -m t12.characterise``, which
runs ngspice on the netlists that ``signoff extract`` writes (build/extracted/CELL.spice) with the
kit's combined models. Every cell is characterised in static mode, with PC on VPWR and PCB on
VGND, at the two sign-off corners of signoff/t12.limits.toml (tt, 1.8 V, 25 C and ss, 1.6 V,
100 C). signoff's arcs check runs its own ngspice on the same netlist and holds each table to
5% or 2 ps.

ngspice must run in the kit's mode. The characteriser, like every ngspice run of the project,
copies the kit's start-up file (libs.tech/ngspice/spinit) into its run folder as ``.spiceinit``,
which sets ``ngbehavior=hsa`` as signoff's own start-up file does. ngspice reads the kit's ss
models differently without it, while tt is the same either way. In a point run without the file,
the ss leakage of qserl_inv_1 with A low comes out 10% high and its fall from an 8 ns input into
50 fF 57 ps early. tests/test_characterise_kit_mode.py holds the committed ss file to the kit's
mode at those two points.

.. code-block:: text

   make characterise                  # signoff extract, then every cell at every corner
   make liberty verilog               # build/lib/*.lib and build/verilog/*.v from the results
   python -m t12.characterise all [--cell C]... [--corner K]... [--jobs N] [--out build/charz]
   python -m t12.characterise point --cell C --corner K --related A --pin Y --edge fall \
       --slew NS --load PF --window NS [--state B=1]
   python -m t12.characterise capacitance --cell C --corner K --pin A --slew NS --load PF --window NS
   python -m t12.characterise leakage --cell C --corner K --state A=1

``all`` writes one JSON file a cell and corner under build/charz/CORNER/, and ``t12.liberty``
turns them into one Liberty file a corner. The three single-figure commands print one JSON
object and serve the tests.

What each cell needs
--------------------

lib/t12/cells.toml gives each cell's function, as Liberty writes it, and the name of its table
index. A cell marked ``physical`` (the tap) has no logic and gets only its area and pg_pins.
Directions come from the ``*.PININFO`` line of the CDL. The QSERL levels and the logic step come
from the ``[[cell]]`` entries of signoff/t12.toml, the same place signoff reads them, so the two
cannot drift apart.

.. list-table::
   :header-rows: 1

   * - Index
     - Input slew (ns, 30% to 70%)
     - Load (pF)
   * - cmos
     - 0.01, 0.03, 0.08, 0.2, 0.5, 1.2, 3.0
     - 0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15
   * - qserl
     - 0.05, 0.12, 0.3, 0.7, 1.5, 3.5, 8.0
     - 0.0005, 0.0015, 0.003, 0.006, 0.012, 0.025, 0.05

The QSERL index covers the outputs at ss. In ``python -m t12.characterise all`` at eccd45e the
slowest QSERL output edge there, the rise into 50 fF from an 8 ns input, has a slew of 3.7 ns, so
the slew of a QSERL output driving a QSERL input stays well inside the table's index. Into 50 fF at
the least slew the rise at ss calls for a window of 14.8 ns by the rule below, so every QSERL point
runs with the 20 ns step as its window. A QSERL cell is not meant to drive larger loads.

Each table's input is the straight ramp described below. A QSERL cell driven by a QSERL output,
whose edge creeps towards its level, is slower than its table, so static timing of a
QSERL-to-QSERL path from these files is optimistic until a derate is measured
(``study:qserl_chain_derate:both``). A CMOS output swings from rail to rail, not between the
stated levels, so the table does not time a QSERL cell driven by a CMOS output either, and no
bench of the project times that case.

How a point is measured
-----------------------

Each point starts at the DC operating point with the inputs at the state before the edge. The
moving input is a straight ramp between its levels (the stated QSERL levels, 0.23 and 0.905 vdd,
or the rails for a CMOS pin), whose 30% to 70% part lasts the index slew, so the whole ramp is
2.5 times the slew. Its midpoint is the time that delays are measured from. The run goes on for
one ramp and one window past that midpoint.

Delay and slew use the thresholds of the Liberty header (50%, 30% and 70%, slew derate 1.0).
For a CMOS output they are percentages of the rails. A QSERL output never reaches a rail, so its
percentages are of its own swing in that run, from its value before the edge to its value at the
end of the window. signoff accepts either reference for a pin with stated levels, and the swing
of the run is the one that a QSERL input downstream sees.

A point whose output does not pass both ends of its band within the window is an error that
stops the run, and no value is clipped. The band is the stated 30% to 70% of the output's levels
for a QSERL pin and of the rails for a CMOS pin.

The window is the cell's logic step (``step_ns``, 20 ns for QSERL, 2 ns for a CMOS cell), or four
delays and five slews of the cell's slowest arc at the least slew, where that is longer. This is
also the time that signoff gives each vector. It follows from results already in hand. The
least-slew column of every arc is run first, load by load, each load with the window of the load
before scaled by the ratio of the loads, and a load is run again where its own results call for a
window more than 1% away. The rest of the table then takes each load's window. A QSERL output
still creeps at the end of a window, so the delay of a QSERL point moves with its window. For
qserl_inv_1 at ss, slew 0.1 ns into 20 fF, ``python -m t12.characterise point`` at eccd45e gives
a fall delay of 0.215 ns with a 20 ns window and 0.224 ns with a 40 ns one. Matching signoff's
window keeps the tables within its bounds. At the larger input slews qserl_inv_1's fall delay is
negative (-1.89 ns at tt for an 8 ns slew into 50 fF in the tt Liberty file built at c6f45d8),
because its output passes the middle of its swing before a slow input does.

ngspice runs with gear integration, reltol 1e-4 and trtol 0.15, with at most a hundredth of the
window between time points. Without the tight trtol, the steps across a QSERL edge grow long
enough to put a delay 5% short.

Side states
-----------

For each input and output, every state of the other inputs in which the input moves the output is
a side state. Each is run at the four corners of the table. Where one state is within 1% of the
slowest at all four, it is used for the whole table and the arc has no ``when``. Where the
slowest state changes across the table, each side state gets its own timing and internal_power
groups with its ``when`` and ``sdf_cond``. The inverters have one side state, so this matters
first for qserl_nand2_1 and qserl_fa_1.

Energy, capacitance and leakage
-------------------------------

The energy of an edge is what the six supplies deliver from the start of the run to its end,
less the settled leakage of the final state over the same time. The settled leakage is an
operating point with the inputs held at the new state's levels, the same figure that the state's
leakage group holds, and each bench runs it once a state. The load's C vdd^2 is taken off the
output's rise, because power tools add C vdd^2 / 2 for every edge of the net themselves. The rise
and fall entries together then equal what the supplies give over a cycle less leakage and the
load's C vdd^2. A QSERL output swings only 0.675 vdd, so its supplies give less than C vdd^2 to
charge the load and its rise_power goes negative at the larger loads. This is the correction that
makes a power tool's total right.

A QSERL output still creeps towards its settled level when any usable window ends, and the
supply current then is switching current, not standing current. Taking each supply's current at
the end of the window as its standing current would leave that part of the rise out. The decks in
tests/cases/characterise/ print the energy by both rules (qserl_inv_1 at c6f45d8):

.. list-table::
   :header-rows: 1

   * - Point (tt, 0.1 ns)
     - Window
     - Settled leakage (fJ)
     - Current at the end (fJ)
   * - qserl_inv_1, Y rise, 5 fF
     - 20 ns
     - 7.871
     - 7.108
   * - qserl_inv_1, Y fall, 5 fF
     - 20 ns
     - 6.628
     - 6.316
   * - inv_1, Y rise, 5 fF
     - 2 ns
     - 7.792
     - 7.792

inv_1 settles well inside its window, so both rules agree, while the current at the end leaves
about a tenth of qserl_inv_1's rise out.

The creep goes on after the window. energy_qserl_inv_1_tt_y_rise_settled.sp runs the same rise
for 20 us, by which time every supply current is within 1% of its settled value. At c6f45d8 its
waveform shows PC, the last supply to settle, within 1% after about 0.3 us, with Y at 0.96 vdd.
The deck gives 9.04 fJ, and the characteriser gives 9.14 fJ for the same 20 us window. Over the
table's 20 ns window, at whose end Y is at 0.92 vdd, the characteriser gives 7.86 fJ. The Liberty
energy of a QSERL rise is therefore the energy of its window, which is also the time that signoff
gives a vector, and the rest of the creep (about 1.2 fJ here) is not in the tables. That case is
kept as a listed miss in tests/cases/energy/. The transient runs at ngspice's gmin of 1e-12 S and
the leakage groups at 1e-15 S, and in the same deck at c6f45d8 that difference alone comes to
0.25 fJ over 20 us. Over a table's window it is about 0.0003 fJ.

Pin capacitance is the charge that the input's own source delivers over an edge at the least slew
and load, less its standing current, divided by the input's swing. The rise and fall values are
written as rise_capacitance and fall_capacitance and their mean as capacitance.

Leakage is the DC power from every source, the inputs' own included, with the inputs held at each
state's levels. Each state is a leakage_power group with its ``when``, and cell_leakage_power is
their mean.

Work and time
-------------

``all`` splits the work over ``--jobs`` worker processes (the cores by default). A cell and corner
starts with one task for its side states, least-slew columns, capacitance and leakage, and then
one task an arc for the rest of its table. Each task has its own run folder under
build/charz/run/, loads the models once into one ngspice process in pipe mode, and runs ngspice
on one thread. No limit is set in seconds.

Loading a corner through the kit's ``.lib`` statement takes ngspice about 9 s, and the same
files included directly take under 1 s. The bench therefore writes out the includes of the
corner's section of libs.tech/combined/sky130.lib.spice.

The whole library at both corners, from ``python -m t12.characterise all`` at eccd45e on this
machine pinned to two cores (``taskset -c 2,3``), took 8.1 s. Each cell and corner took the
worker time below, three model loads included:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (s)
     - ss (s)
   * - inv_1
     - 3.5
     - 3.4
   * - qserl_inv_1
     - 4.5
     - 4.5

qserl_fa_1 is not drawn yet, so its time is estimated from a stand-in of its size, a chain of six
extracted qserl_inv_1 cells (36 transistors), timed by benches/characterisation/chain_time.py on
one core at ss at d2955cf. A whole arc of it, 56 points, took 21.7 s for the Y rise and 21.6 s
for the Y fall, about 0.39 s a point, and the model load 0.9 s. That run was outside the kit's
mode, and chain_time.py has stopped with an IndexError since 43b6e2b, so the estimate is not
remade. The adder has 12 arcs (A, B and CI to S
and COUT, each edge), with four side states of each S arc and two of each COUT arc to search at
the table's corners (144 points). With one side state an arc that is about 810 points a
corner, 320 s at ss, so both corners take at most 11 minutes of worker time, or between 5 and 6
minutes on two cores. Were every side state to need its own table, it would be about 1,900 points a corner and
12.5 minutes on two cores, inside the 15 minutes of the budget but with little to spare. The side
state search and the least-slew columns of a cell and corner run in one task, about 120 s for
the adder at ss, before its arcs can spread over the cores.

Checks
------

tests/test_characterise.py holds the side-state choice and the window rule with unequal values
in both orders, hand-timed straight edges, an output that stops 1 mV short of its band, missing
and garbled netlists, functions and levels, and a real point whose window is too short, which
must fail. A transistor-level aoi21 in tests/cases/characterise/ runs the side-state search for
real, once as it stands and once with every pair split into one group a state.

tests/test_characterise_decks.py runs one ngspice deck for each kind of figure, written for that
point alone with its own measurements, ``.lib`` models and a 5 ps step (20 ns in the 20 us run),
and holds the characteriser to it (delay and slew within 3%, energy and capacitance within 5%,
leakage within 3%, inv_1's energy within 1% and the 20 us run within 2%). The qserl_inv_1
figures at ss are from eccd45e and those at tt from c6f45d8, inv_1's energy from 1d0cceb and its
other figures from d2955cf:

.. list-table::
   :header-rows: 1

   * - Point
     - Deck
     - Characteriser
   * - qserl_inv_1 ss, Y fall, 0.5 ns, 10 fF: delay, slew (ns)
     - 0.2172, 0.2733
     - 0.2173, 0.2733
   * - inv_1 tt, Y rise, 0.1 ns, 5 fF: delay, slew (ps)
     - 97.29, 46.63
     - 97.30, 46.69
   * - qserl_inv_1 tt, 0.1 ns, 5 fF: rise, fall energy (fJ)
     - 7.871, 6.628
     - 7.856, 6.616
   * - qserl_inv_1 tt, 0.1 ns, 5 fF, 20 us window: rise energy (fJ)
     - 9.042
     - 9.138
   * - inv_1 tt, 0.1 ns, 5 fF: rise energy (fJ)
     - 7.792
     - 7.796
   * - qserl_inv_1 tt, A, 0.1 ns, 1 fF: rise, fall capacitance (fF)
     - 3.292, 3.275
     - 3.292, 3.275
   * - qserl_inv_1 ss, A = 1; inv_1 tt, A = 0: leakage (pW)
     - 12794, 0.205
     - 12794, 0.208

Two hand checks sit beside them: the supplies give inv_1 between C vdd^2 and 1.1 C vdd^2 on a
rise into 100 fF, and the leakage of qserl_inv_1 equals vdd times its supply current. The rise
and fall capacitances differ by only 0.5%, so that comparison cannot tell a swapped edge; the
delay and energy comparisons can. tests/test_liberty.py and tests/test_verilog.py cover the
writers, and signoff's arcs check re-simulates a point of every table at both corners.

Leakage is taken at a gmin of 1e-15 S. At ngspice's default of 1e-12 S the junction conductance
alone gives inv_1 3.4 pW with A low, against 0.21 pW of off current.
