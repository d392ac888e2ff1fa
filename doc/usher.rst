usher
=====

usher answers one question about a standard-cell library before a block is routed: will these cells
abut, connect and abstract cleanly? It reads the GDS with klayout.db and the LEF with KLayout's LEF
reader, after the Si2 LEF parser has passed the same LEF, and takes everything it needs to know
about the library from a tech file. Today it has two checks, ``grid`` and ``lefdiff``, and ``all``
runs every check that exists.

.. code-block:: text

   usher grid LIB [--tech T] [--cell NAME]... [--report F]
   usher lefdiff LIB_OR_CELL_FOLDER [--tech T] [--cell NAME]... [--report F]
   usher all LIB [--tech T] [--cell NAME]... [--report F]

The tech file defaults to the checkout's tech/t12.toml. Each finding is one line with the check,
the cell, a point in um and a message, and ``--report F`` writes the same lines to ``F`` and a JSON
copy beside it. The exit status is 0 when nothing is found, 1 on any finding and 2 when the check
cannot run, with one line on stderr that says why. A missing, empty or unreadable GDS, LEF or
tech file, a LEF that the Si2 parser does not pass, a tech file whose kit is not installed under
``$PDK_ROOT``, a build record missing when ``all`` needs it, and a crash all exit 2. None of them
is ever reported as clean.

Libraries and tech files
------------------------

Two layouts of a library are read. t12 keeps a folder a cell, with ``CELL.gds``, ``CELL.lef`` and
the build record ``CELL.build.json`` in it, and ``usher lefdiff lib/t12/inv_1`` checks the one cell
of that folder. The kit keeps one merged GDS and one or more merged LEF files under
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd``, and ``--cell`` picks cells from it. The kit's
library is read where it lies and never copied.

The ``[usher]`` section of a tech file gives the layout, the file names, the supply pins, the
conductors that nets are traced through and the boundary sources. A cell's boundary is the first
source in the list that the cell draws (a layer such as ``235/4``, or ``lef`` for the LEF SIZE at
the origin). t12 draws prBoundary on 235/4. The kit draws none there: most of its cells draw
236/0, and its taps and fills draw only areaid.sc on 81/4, so tech/sky130_fd_sc_hd.toml lists
235/4, 236/0, 81/4 and then the LEF SIZE. A cell with none of its sources is a finding.

The kit's site (unithd, 0.46 by 2.72 um) and manufacturing grid come from its technology LEF, and
its li1 and met1 tracks from libs.tech/openlane/sky130_fd_sc_hd/tracks.info. Its supply pins
include the lpflow cells' KAPWR, LOWLVPWR and VPWRIN, which the LEF marks as power pins.

LEF syntax
----------

Every LEF that usher reads, each cell folder's LEF and the kit's merged LEF files, first goes
through the Si2 LEF parser from the lefdef package, the parser that OpenROAD reads LEF with.
KLayout's reader skips a statement that it does not know inside a MACRO without a warning, while
the Si2 parser stops on it and names the line and the token. A LEF passes when the parser reads
it to the end with no error, warning or info message and finds at least one MACRO. Anything else
exits 2, for example a probe LEF with ``FOO bar ;`` inside its macro:

.. code-block:: text

   usher: error: LEF lib/probe/probe.lef line 17, token FOO: Si2 LEF parser error LEFPARS-1: Lef parser has encountered an error

The parser aborts the whole process on its first error, so it runs in a child process
(``python -m usher.lefsyntax FILE``), which prints the macro names it read as one JSON line. The
child also works in a temporary folder of its own, because the parser writes its warnings to
lefRWarning.log in the working folder and deletes a log that is already there. A non-zero exit, a
signal, a message from the parser, a missing macro list and a child that has not finished after
300 s all exit 2. The 300 s is only a guard against a hang.

The pass costs little next to the checks. The times below include starting the child. Each is
the range of the best of 11 runs over several calls of ``python -m timeit -n 1 -r 11 -s "from
usher import lefsyntax" "lefsyntax.check(LEF)"`` on the kit's files where they lie, on a machine
that other jobs were using at the time.

=====================  ======  ==============
LEF                    Macros  Time
=====================  ======  ==============
sky130_fd_sc_hd.lef    437     0.14 to 0.25 s
sky130_ef_sc_hd.lef    8       0.09 to 0.10 s
=====================  ======  ==============

On the kit run, ``usher grid $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd --tech
tech/sky130_fd_sc_hd.toml``, the pass adds the times of the two files, 0.2 to 0.35 s. Five runs
at 486f323 and five with the pass, taken in turn and pinned to one processor, took 3.7 to 6.3 s
(median 4.6 s) and 4.1 to 6.7 s (median 5.4 s), so the load on the machine, not the pass, set
most of the spread. Both gave the same findings, and so did ``usher all`` on the kit. usher reads
neither the kit's technology LEF nor lib/t12/t12_site.lef, so neither goes through the pass.

grid
----

``usher grid`` checks three things in each cell.

* Every vertex of every GDS shape and every LEF shape lies on the manufacturing grid. One finding
  is given for each layer that has off-grid vertices, at the first of them by x and then y, with
  the count and the distance to the grid.
* The boundary and the LEF SIZE are a whole number of sites wide and high.
* Each signal pin's LEF port on the pin layer holds a strip of li1 width (li.1, 0.17 um), at least
  as tall as it is wide, centred on a vertical li1 track. When no track has one, the finding names
  the track nearest to a position where the strip would fit and how far away that position is.

The pin rule is the t12 template's. Most kit pins are not centred on an li1 track, because the
kit places its pins for OpenROAD's half-track access, so a kit run reports many of them.

lefdiff
-------

``usher lefdiff`` compares the abstract with the layout by net rather than by equal shapes,
because the kit writes its LEF pins wider than its GDS pin shapes and its well pins as the drawn
wells, while t12 writes the pin shapes and small label squares. Nets are traced through the
drawn conductors (diffusion less its gates, tap, poly, li1 and the metals, joined by their contacts
and vias) from the labels of the top cell. The check asks:

* whether the LEF SIZE at the origin equals the boundary;
* whether every LEF pin has a label in the layout, and every label a LEF pin;
* whether each port shape on a metal lies on drawn metal of its own net, each port of VPB on a
  well layer inside the drawn nwell, and each port of VNB outside it;
* whether each label lies inside its pin's port on the label's layer, or inside any of the pin's
  ports when the pin has none on that layer;
* whether every piece of drawn metal that no port covers lies under OBS. This includes metal of a
  pin's own net outside its port, such as the li1 under a met1 supply rail, because a router that
  does not see it may wire across it.

A pin with no label is reported at the centre of its first port rectangle, the one with the
least bottom edge and then the least left edge. KLayout does not keep the LEF order of a pin's
shapes (a POLYGON written after two RECTs comes back first), so the order of the file does not
decide. A layout with no LEF macro is reported at the lower left corner of its boundary, or of
everything it draws when it has none. A macro with no layout, and a layout with no boundary to set
the LEF SIZE against, are reported at the lower left corner of the LEF SIZE.

Limits
------

The syntax pass finds only what the Si2 parser checks. END LIBRARY is optional, so a LEF cut off
just after the END of a macro still passes, with fewer macros. ``grid`` reports a cell with none
of its boundary sources at (0, 0). The LEF is read at 0.001 um, so an offset finer than that is
rounded before the grid check sees it. ``lefdiff`` reads GDS at 0.001 um only and exits 2 on any
other database unit.
