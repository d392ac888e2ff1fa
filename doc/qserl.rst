QSERL cells
===========

A QSERL gate is a static CMOS gate whose pull-up network is fed from the power clock PC through a
diode-connected pfet_01v8_lvt, and whose pull-down network returns to PCB through a
diode-connected nfet_01v8_lvt. In static mode PC sits on VPWR and PCB on VGND, and the gate works
as ordinary static logic whose output stops short of each rail by about a diode drop. In
adiabatic mode PC and PCB are trapezoidal clocks, so an output charges from PC as PC rises and
discharges into PCB as PCB falls.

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
   * - XDP
     - pfet_01v8_lvt, diode
     - PC and VP
     - 0.35
     - 2 x 1.0
   * - XMP
     - pfet_01v8, gate A
     - VP and Y
     - 0.15
     - 1.0
   * - XMN
     - nfet_01v8, gate A
     - Y and VN
     - 0.15
     - 1.0
   * - XDN
     - nfet_01v8_lvt, diode
     - VN and PCB
     - 0.35
     - 2 x 0.9

All four bodies are the cell's VPB and VNB, which the tap cell ties to VPWR and VGND. In adiabatic
mode the pfet diode's source swings with PC below its body, so its threshold rises by the body
effect while PC is low. The study below includes that.

Layout
------

The cell is 7 sites wide, 3.22 by 4.08 um. Both diodes sit on the left, the n diode in the lower
half and the p diode above it, with their diode-connecting heads facing the well boundary. The
logic pair sits on the right on one poly column. Each diode's head bar in li1 runs right to the
source of its logic device, which makes the VN and VP nodes. Between the two head bars, at the
well boundary, the gate contact of A and its li1 run lead left to the A pin, a strip on li1
track 0 that covers met1 tracks 3 to 8. Y joins the two logic drains and holds a strip on li1
track 6 over the same tracks.

PCB and PC reach the diode sources through met1 landings on met1 tracks 1 and 10, directly under
their met2 rails, with one via1 and one mcon over each source column. No device of this cell
connects to VGND or VPWR. The rails pass through for the tap cells, which tie the wells to them.

The height sets the widest diode fingers. The n diode's lvtn keeps 0.19 um from the bottom edge,
its head bar, the A run and the p diode's head bar are stacked at li.3 spacing across the well
boundary, and the p diode's lvtn keeps 0.19 um from the top edge. The two finger widths can
therefore add up to 1.905 um at most, and the generator raises an error past that. The 1.0 um
fingers went to the p diode, on the pull-up side, whose edge is the slower one. The logic diffusion keeps
0.415 um from the diode diffusion, Magic's lvtn.3b, because the KLayout deck checks lvtn against
pfet source and drain at 0.235 um, more than the 0.18 um that its message prints.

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
with tapvpwrvgnd_1 and inv_1 in every pair and flip. The first abutment run of this cell failed
nsdm.1, nsdm.2, psdm.1 and psdm.2 in KLayout: a tap across the VGND rail from another tap one
cell along made a checkerboard of the swapped implants at the rail. The tap cell now keeps a
0.38 um strip of each normal implant at its rail edges too (*Design review findings*, R9).

The same generator was built with three-finger diodes once, in a scratch copy, and passed drc,
lvs, lef and abutment at 9 sites.

The sizing study
----------------

The study runs on the CDL. ``benches/sizing/qserl_sizing.py`` writes a copy of it in which each
device's ``w`` and ``m`` are deck parameters, and runs two ngspice decks on that copy,
``qserl_inv_1_static.sp`` and ``qserl_inv_1_adiabatic.sp``. Each worker keeps one ngspice process
with one model load and one thread, and moves from size to size with ``alterparam`` and
``reset``. Every run has 10 fF on Y. The whole study is one command::

    build/venv/bin/python benches/sizing/qserl_sizing.py study --jobs 6

It wrote ``benches/sizing/results/qserl_inv_1_static.csv`` and ``_adiabatic.csv`` in 886 s on
6 workers. Every figure in this section comes from that run.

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

Levels as fractions of vdd, low / high, for the minimum size, the drawn size and its neighbours:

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
     - no fixed point
     - 0.234 / 0.872
     - no fixed point
     - no fixed point
   * - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 0.248 / 0.858
     - 0.229 / 0.892
     - 0.302 / 0.836
     - 0.241 / 0.894
   * - 2 x 1.0
     - 0.65
     - 0.65
     - 2 x 1.0
     - 0.231 / 0.887
     - 0.214 / 0.913
     - 0.250 / 0.884
     - 0.219 / 0.921
   * - **2 x 1.0**
     - **1.0**
     - **1.0**
     - **2 x 0.9**
     - 0.234 / 0.887
     - 0.217 / 0.912
     - 0.252 / 0.886
     - 0.223 / 0.920
   * - 3 x 1.0
     - 1.0
     - 1.0
     - 3 x 1.0
     - 0.224 / 0.899
     - 0.211 / 0.920
     - 0.235 / 0.903
     - 0.212 / 0.930
   * - 3 x 1.0
     - 1.0
     - 2 x 1.0
     - 3 x 1.0
     - 0.229 / 0.897
     - 0.212 / 0.919
     - 0.239 / 0.900
     - 0.215 / 0.929

The minimum size settles only at tt with the 20 ns step. Elsewhere its levels wander for a few
runs and then stick, which is R5 seen from the static side. One-finger diodes miss the margin at
ss, and two fingers on each side meet it.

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
   * - 1.0
     - 1.0
     - 1.0
     - 1.0
     - ss
     - 2.53
     - 2.71
     - 1.68
     - 2.37
     - 0.22
     - 4.31
   * - **2 x 1.0**
     - **1.0**
     - **1.0**
     - **2 x 0.9**
     - tt
     - 0.49
     - 1.24
     - 0.36
     - 1.19
     - 0.04
     - 1.03
   * - **2 x 1.0**
     - **1.0**
     - **1.0**
     - **2 x 0.9**
     - ss
     - 1.32
     - 1.64
     - 0.98
     - 1.53
     - 0.22
     - 3.93
   * - 3 x 1.0
     - 1.0
     - 1.0
     - 3 x 1.0
     - ss
     - 0.97
     - 0.93
     - 0.74
     - 0.93
     - 0.25
     - 6.15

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

Every size that passes static mode at both corners with the 20 ns step was run at T = 25 and
2.5 ns at both corners, and so was the minimum size.

.. list-table::
   :header-rows: 1

   * - Size
     - Corner
     - T = 25 ns errors
     - high_min
     - low_max
     - T = 2.5 ns, own levels
     - T = 2.5 ns from the rails: errors, high_min, low_max
   * - minimum
     - tt
     - 0
     - 88.5
     - 23.4
     - no fixed point
     - 0, 74.5, 30.2
   * - minimum
     - ss
     - 0
     - 85.9
     - 26.0
     - no fixed point
     - 0, 67.7, 37.0
   * - **drawn**
     - tt
     - 0
     - 91.2
     - 24.4
     - no fixed point
     - 0, 83.8, 31.0
   * - **drawn**
     - ss
     - 0
     - 90.7
     - 24.8
     - inverted fixed point, 4 errors
     - 0, 82.7, 33.2
   * - diodes 3 x 1.0
     - ss
     - 0
     - 90.8
     - 28.2
     - no fixed point
     - 0, 84.4, 37.6

At T = 25 ns the held levels are comfortable for every size that passes static mode, near 90%
and 25%. A changing output lags well behind them at the end of the PC rise, at 58% for a rising
and 49% for a falling output of the drawn size at ss, and only settles later in the cycle. The
specification does not score that lag. It matters for a cascade that shares one PC, whose next
stage evaluates while its input still moves, and is a question for the adiabatic benches, which
may drive a cell from an extracted QSERL driver (S2).

At T = 2.5 ns no size in the study works at its own levels. Driven from the rails every size has
no errors, but a 2.5 ns cycle leaves a change short of its level (the drawn size holds 83% and
33% at ss), and fed those levels the next change does not finish either. The iteration then ends
between stuck states or at a fixed point whose levels are inverted. Wider devices do not help,
and the 30% held-0 stretch row fails even from the rails. This is kept as two listed misses (see
below). The adiabatic bench of the extracted cell, which signoff runs, finds the same at 2.5 ns, and
its least working T is 12.5 ns at both corners (*Adiabatic-mode bench*).

The choice
~~~~~~~~~~

The drawn size is two 1.0 um fingers for the p diode, two 0.9 um fingers for the n diode and
1.0 um logic devices. It meets the static margin at ss with the 10 ns step (0.252 and 0.886) and
every binding adiabatic row at T = 25 ns, with no errors at either corner. Its width is set by the
two-finger diodes, so a one-finger diode on one side would not narrow the cell. The sizes that
the width model ranks smallest (a one-finger p diode with 0.65 um logic) meet the margin only
narrowly, with a low level of 0.265 vdd at ss, and would be no narrower when drawn. Three-finger
diodes give 9 sites, 29% more area, for a low level 0.017 vdd lower at ss and delays a quarter to
two fifths shorter, which we did not think worth the area.

Static levels of the drawn cell
-------------------------------

signoff drives and judges QSERL pins at the ``levels`` of signoff/t12.toml, and characterisation
will use the same. They are the worst output of the extracted cell (``signoff extract``) driven at
its own levels, 20 ns after each edge with 10 fF on Y, from::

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
     - 0.220
     - 0.908
     - 0.55
     - 1.31
     - 0.41
     - 1.32
   * - ss
     - 0.229
     - 0.914
     - 1.48
     - 1.77
     - 1.13
     - 1.72

The stated levels are the worse of the two corners, rounded outwards to 0.005 vdd: 0.23 vdd for
a 0 and 0.905 vdd for a 1, at both corners. The library's static logic step is 20 ns
(``step_ns``). The extracted cell is about 0.006 vdd worse than the schematic at ss.

Cascading in adiabatic mode
---------------------------

In adiabatic mode a QSERL cell that drives another is on the clock pair one phase before it, so a
chain takes four PC/PCB pairs, each a phase T after the pair before, as in a four-phase pipeline.
Each stage's input has then settled before its own PC rises. The adiabatic bench runs six
extracted qserl_inv_1 in a row both on that clocking and on one pair (*Adiabatic-mode bench*,
Cascading QSERL cells). In ``signoff run signoff/t12.toml --only spec`` at commit d485bc7 the chain
on successive phases held at T = 12.5 ns and above at both corners, and at 5 ns at tt. On one pair
four stages held at tt and three at ss at 12.5 ns, and all six only at 25 ns at tt and at 250 ns
at ss. The Liberty files stay static-mode.

The least T
-----------

The specification asks the cell to work at T = 2.5 ns (``qserl_inv_1_function_T2p5``). The least T
at which it works at its own levels is 12.5 ns at both corners, and the row stays in
signoff/pending with its figures, 3 wrong held outputs at tt and 5 at ss. We tried the following.

.. list-table::
   :header-rows: 1

   * - What
     - Run
     - Result
   * - The 129 sizes of the sizing study, at T = 25 and 2.5 ns
     - ``benches/sizing/qserl_sizing.py study`` (above)
     - No size works at 2.5 ns at its own levels. From the rails every size holds.
   * - The sweep of T on the extracted cell, from 0.25 to 250 ns
     - ``signoff run signoff/t12.toml --only spec`` at d485bc7
     - Works at 12.5 ns and above. At 5 ns and below the levels find no fixed point or an
       inverted one.
   * - Five clock shapes at T = 2.5 and 5 ns, at tt and ss
     - ``benches/clock_shapes/clock_shapes.py`` at 5aae166
     - Only short ramps (1/8 of the cycle rising, 3/8 high) work, and only at 5 ns and tt
   * - The cell driven by an extracted qserl_inv_1
     - The bench's ``_driven`` copy at d485bc7
     - Works at 12.5 and 25 ns and fails at 2.5 ns, as the cell at its own levels does
   * - Six cells on successive phases, the first from the rails
     - The bench's chain at d485bc7
     - Holds at 5 ns at tt and 12.5 ns at ss, at neither corner at 2.5 ns

Driven from the rails every size works at 2.5 ns, so the cell can switch in that time when its
input swings fully. Its own outputs stop about a diode drop short of each clock, and driven at
those levels the logic devices conduct too little to finish a change within the cycle. Even at
12.5 ns a rising output of the drawn cell is at 41% of vdd when its PC has finished rising (the
probe's trapezoid at tt), and it completes its change only while PC is high. The clock shapes point
the same way. The one shape that works at 5 ns gives a change the longest time at the full clock,
3/8 of the cycle, while long ramps and the sinusoid, with less time there, end at inverted levels
or at none. Wider devices did not help in the sizing study either (three-finger diodes found no
fixed point at 2.5 ns), which the review reads as the charge sharing that a wider diode or pull-up
adds at the input edge. The review also finds that the loss a cycle is the charge through each
diode times its drop rather than the ramp's (RC/T)CV^2, so a longer T gains little energy. Our
figures agree: the cell's energy grows from 11.62 fJ at 12.5 ns to 12.62 fJ at 250 ns at tt, as its
held levels widen (*Adiabatic-mode bench*).

The study in *Design review of the architecture* (Findings at the review after the sixth landing,
F10) tried 14 sizings and 5 clock shapes on a schematic calibrated to the extracted cell and
reached the same limit. We did not repeat it, and the runs above are our own.

Listed misses
-------------

Each case below is a TOML file that ``tests/test_listed_cases.py`` runs on the drawn sizes. A case
with a ``miss`` line must still fail its bounds, so one that starts passing fails the test until
the line is taken out, and a case without one must pass. The pytest summary prints every listed
miss with its reason.

.. list-table::
   :header-rows: 1

   * - Case
     - Where
     - What happens
   * - tests/cases/cold/ss_25C.toml
     - ss, 1.6 V, 25 C, static, 20 ns step
     - From the rails 0.26 and 0.84 vdd, then 0.29 and 0.75, and the third stage no longer
       switches
   * - tests/cases/cold/ss_m40C.toml
     - ss, 1.6 V, -40 C, static, 20 ns step
     - From the rails 0.303 and 0.749 vdd, and the next stage does not switch
   * - tests/cases/adiabatic/tt_T2p5.toml
     - tt, T = 2.5 ns
     - No fixed point of the held levels
   * - tests/cases/adiabatic/ss_T2p5.toml
     - ss, T = 2.5 ns
     - A fixed point with inverted levels and 4 errors

The cold cases belong to the static-mode cold study (R7), whose pending row
``study:static_cold:qserl`` stays. At ss and 1.6 V the logic nfet's overdrive is about vdd less
the n diode's drop less its own threshold, and the thresholds rise as the die cools, so static
QSERL stops working below about 60 C whatever the width. The T = 25 ns cases at tt and ss are in
the same folder without a ``miss`` line and pass.
