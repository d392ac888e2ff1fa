usher
=====

usher answers one question about a standard-cell library before a block is routed: will these cells
abut, connect and abstract cleanly? It reads the GDS with klayout.db and the LEF with KLayout's LEF
reader, after the Si2 LEF parser has passed the same LEF, and takes everything it needs to know
about the library from a tech file. Today it has four checks, ``grid``, ``lefdiff``, ``wells`` and
``rails``, and ``all`` runs every check that exists.

.. code-block:: text

   usher grid LIB [--tech T] [--cell NAME]... [--report F]
   usher lefdiff LIB_OR_CELL_FOLDER [--tech T] [--cell NAME]... [--report F]
   usher wells LIB [--tech T] [--cell NAME]... [--report F]
   usher rails LIB [--tech T] [--cell NAME]... [--report F]
   usher all LIB [--tech T] [--cell NAME]... [--report F]

The tech file defaults to the checkout's tech/t12.toml. Each finding is one line with the check,
the cell, a point in um and a message, and ``--report F`` writes the same lines to ``F`` and a JSON
copy beside it. A few lines that are not findings may come first, such as the library's farthest
tap distance, and the report keeps them as comment lines. The exit status is 0 when nothing is found, 1 on any finding and 2 when the check
cannot run, with one line on stderr that says why. A missing, empty or unreadable GDS, LEF or
tech file, a LEF that the Si2 parser does not pass, a tech file whose kit is not installed under
``$PDK_ROOT``, a build record missing when ``all`` needs it, and a crash all exit 2. None of them
is ever reported as clean.

Libraries and tech files
------------------------

Two layouts of a library are read. t12 keeps a folder a cell, with ``CELL.gds``, ``CELL.lef`` and
the build record ``CELL.build.json`` in it, and ``usher lefdiff lib/t12/inv_1`` checks the one cell
of that folder. The kit keeps one merged GDS and one or more merged LEF files, and ``--cell``
picks cells from them. tech/sky130_fd_sc_hd.toml reads the kit's sky130_fd_sc_hd under
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd`` and tech/sky130_fd_sc_hdll.toml reads
sky130_fd_sc_hdll under ``$PDK_ROOT/sky130_fd_sc_hdll``. A kit library is read where it lies and
never copied.

.. code-block:: text

   usher all $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd --tech tech/sky130_fd_sc_hd.toml
   usher all $PDK_ROOT/sky130_fd_sc_hdll --tech tech/sky130_fd_sc_hdll.toml

The cells of a merged library are the macros of its LEF files whose CLASS is CORE or ENDCAP, with
any subclass (WELLTAP, SPACER, ANTENNACELL and so on). The merged GDS holds more than that. The
hdll GDS has two top-level layouts, sky130_fd_sc_hdll__tap, a 2,064 um gallery of 657 instances,
and sky130_fd_sc_hdll__muxb, and the hd GDS has sky130_ef_sc_hd__fill_2, none of them with a macro.
Such layouts are left out, and one note line names them:

.. code-block:: text

   cells: 2 top-level layouts of gds/sky130_fd_sc_hdll.gds have no LEF macro and were left out: sky130_fd_sc_hdll__muxb, sky130_fd_sc_hdll__tap

Macros of another class are left out with a note of the same kind. A cell macro that has no layout
in the GDS is a finding of its own, ``library NAME (x, y) the LEF macro has no layout in GDS``,
printed by every command. Both notes are printed only when no ``--cell`` is given. A tap cell is a
macro of class CORE WELLTAP, or the cell that ``taps.cell`` names.

The ``[usher]`` section of a tech file gives the layout, the file names, the supply pins by the USE
that their LEF pins must carry (``power`` and ``ground``), the conductors that nets are traced
through and the boundary sources (a layer such as ``235/4``, or ``lef`` for the LEF SIZE at the
origin). A cell's boundary is the first source in the list that the cell draws and that covers the
whole cell. A drawn source whose box lies inside the larger box of another drawn source covers
only part of the cell and is passed over. The kit's seven two-row lpflow isowell cells draw 236/0
over their bottom row alone and areaid.sc on 81/4 over both, so their boundary is the 81/4 box.
The LEF SIZE serves only where the layout draws none of the sources. t12 draws prBoundary on
235/4. The kit draws none there: most of its cells draw 236/0, and the hd taps and fills draw only
81/4. A cell with none of its sources is a finding.

The kit's site (unithd, 0.46 by 2.72 um) and manufacturing grid come from its technology LEF, and
its li1 and met1 tracks from libs.tech/openlane/sky130_fd_sc_hd/tracks.info (hdll's tracks.info
gives the same tracks). Its supply pins include the lpflow cells' KAPWR, LOWLVPWR and VPWRIN,
which the LEF marks as power pins. hdll has VPWR, VPB, VGND and VNB only.

Cells of more than one row
~~~~~~~~~~~~~~~~~~~~~~~~~~

A cell is as many rows tall as its boundary holds whole site heights. Its bottom row stands as
the forms are recorded, with VGND at the bottom edge, and each row above it is mirrored about the
edge that it shares with the row below, so the rail at each row edge alternates between VGND and
VPWR. The kit's two-row cells (the seven hd isowell cells, and hdll's muxb8to1_4 and three
muxb16to1 cells) all have VGND at both outer edges and VPWR in the middle. ``wells`` builds the
nwell and implant forms in the bottom row and places them in every row, ``rails`` checks the rails
of every row edge, and the tap distance measures each row's diffusion in its own row. A message
about a form of such a cell ends with "in each of the cell's 2 rows, mirrored in turn".

Each library's conventions
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A check holds a library only to what its own tech file records, and every number there names its
source. Where a tech file records nothing for a check, the run says so in one note line, and the
check is never counted as passed.

==========================  =====================================  =====================================
Recorded in                 t12                                    the kit's hd and hdll
==========================  =====================================  =====================================
``[pins]``                  signal pins on li1 tracks              nothing: pins are reached from met1,
                                                                   which is ``usher pins``' question
``[taps]`` ``implants``     ``swapped``: nsdm and psdm swap        the bands that the kit's one-row
                            under the taps, a 0.38 um strip kept   tap cells draw, read from those cells
                            at each band end
``[taps]`` ``row_shift``    not recorded (every cell is one row)   half the pitch, as OpenROAD's
                                                                   tapcell staggers alternate rows
``[gates]``                 gate clearance, clamp-diode lvtn       nothing
``[power_clock]``           PC and PCB on met2                     nothing
==========================  =====================================  =====================================

The note lines of a kit run are these, each printed once:

.. code-block:: text

   grid: the tech file records no pin tracks, so signal pins were not checked on tracks
   wells: the tech file records no gate clearance, so gates were not checked
   wells: the tech file records no threshold layer for clamp diodes, so diode-connected gates were not checked
   rails: this library has no power clocks to check

A tech file without ``taps.implants`` leaves the nsdm and psdm of its tap cells unchecked and names
them in a note, and one without ``taps.row_shift`` says that the rows of a taller cell were set
against taps at the same places.

LEF syntax
----------

Every LEF that usher reads, each cell folder's LEF and the kit's merged LEF files, first goes
through the Si2 LEF parser from the lefdef package, the parser that OpenROAD reads LEF with.
KLayout's reader skips a statement that it does not know inside a MACRO without a warning, while
the Si2 parser stops on it and names the line and the token. A LEF passes when the parser reads
it to the end with no error, warning or info message and finds at least one MACRO. Anything else
exits 2, for example a probe LEF with ``FOO bar ;`` inside its macro:

.. code-block:: text

   usher: error: LEF lib/probe/probe.lef line 18, token FOO: Si2 LEF parser error LEFPARS-1: Lef parser has encountered an error

The parser aborts the whole process on its first error, so it runs in a child process
(``python -m usher.lefsyntax FILE``), which prints the macros it read, with each pin's DIRECTION and
USE, as one JSON line. The child also works in a temporary folder of its own, because the parser
writes its warnings to lefRWarning.log in the working folder and deletes a log that is already
there. A non-zero exit, a signal, a message from the parser, a missing macro list and a garbled pin
record all exit 2. No time limit is set on the child.

KLayout's LEF reader drops a pin's DIRECTION and USE, so usher takes both from the parser's records
in the same child. The lefdef package keeps those records in the reader's memory and frees them
with the reader, so a record read after the reader is dropped, as in ``C_LefReader().read(path)``,
ends in a segmentation fault. With the reader kept until the last pin is read, it gives every pin
of the t12 LEF files, the kit's two hd LEF files and its sky130_fd_sc_hdll LEF exactly as their text
states it. We kept lefdef for that, so one parse of each LEF gives both the syntax verdict and the
pins. OpenROAD's odb reads the same two fields (``openroad -python``, ``odb.read_lef``), but needs
the OpenROAD binary and a second child, which took about 1.2 s for the tap cell's LEF against about
0.1 s for the lefdef child. sc-leflib on PyPI wraps the same Si2 parser and would add a compiled
dependency. Note that lefdef has had no release since 0.6.0 (October 2023).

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
* The boundary and the LEF SIZE are a whole number of sites wide and high, and as many rows tall
  as ``usher.rows`` allows where the tech file gives it (one row in t12).
* Where the tech file records ``[pins]``, each signal pin's LEF port on the pin layer holds a strip
  of li1 width (li.1, 0.17 um), at least as tall as it is wide, centred on a vertical li1 track.
  When no track has one, the finding names the track nearest to a position where the strip would
  fit and how far away that position is.

The pin rule is the t12 template's, and only tech/t12.toml records it. The kit reaches its pins
from met1 at OpenROAD's access points, and some of its pins have only met1 ports, so its tech files
record no pin tracks and a kit run prints the note instead of holding its pins to t12's tracks.

lefdiff
-------

``usher lefdiff`` compares the abstract with the layout by net rather than by equal shapes,
because the kit writes its LEF pins wider than its GDS pin shapes and its well pins as the drawn
wells, while t12 writes the pin shapes and small label squares. Nets are traced through the
drawn conductors (diffusion less its gates, tap, poly, li1 and the metals, joined by their contacts
and vias) from the labels of the top cell. The check asks:

* whether the LEF SIZE at the origin equals the boundary;
* whether each supply pin carries the USE that the tech file records for it (``usher.power`` and
  ``usher.ground``), and no other pin is marked USE POWER or USE GROUND. Power clocks are left to
  ``rails``;
* whether each pin carries the DIRECTION that the cell's function gives it, as described below;
* whether every LEF pin has a label in the layout, and every label a LEF pin;
* whether each port shape on a metal lies on drawn metal of its own net;
* whether each well port of a pin that ``usher.inside_nwell`` names (VPB) is on LAYER nwell and
  inside the drawn nwell, and each well port of a pin that ``usher.outside_nwell`` names (VNB) is
  on LAYER pwell and outside the drawn nwell. A VPB port moved to LAYER pwell at the same place is
  caught by its layer, and one moved out of the nwell by where it lies;
* whether each label lies inside its pin's port on the label's layer, or inside any of the pin's
  ports when the pin has none on that layer;
* whether every piece of drawn metal that no port covers lies under OBS. This includes metal of a
  pin's own net outside its port, such as the li1 under a met1 supply rail, because a router that
  does not see it may wire across it.

A pin with no label is reported at the centre of its first port rectangle, the one with the
least bottom edge and then the least left edge. KLayout does not keep the LEF order of a pin's
shapes (a POLYGON written after two RECTs comes back first), so the order of the file does not
decide. A layout with no boundary to set the LEF SIZE against is reported at the lower left corner
of the LEF SIZE. A macro with no layout is left to the library's own finding, so that it is
reported once.

Pin directions
~~~~~~~~~~~~~~

A pin's DIRECTION is judged against the library's Liberty, which ``usher.liberty`` names relative
to the library folder, as the GDS and LEF are named. t12 uses its committed typical corner,
t12__tt_025C_1v80.lib. The kit's tech files name the kit's own typical corner,
lib/sky130_fd_sc_hd__tt_025C_1v80.lib for hd and nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz for
hdll, which usher reads gzipped. Every supply pin, power clocks included, must carry the DIRECTION
that ``usher.supply_direction`` records, which is INOUT in all three tech files. Every other pin
must carry the DIRECTION of its pin in the Liberty's cell:

=====================  ==============================================================
Liberty direction      LEF DIRECTION
=====================  ==============================================================
input                  INPUT
output                 OUTPUT, or also OUTPUT TRISTATE when the pin has a three_state
inout                  INOUT
internal               none, since the pin must have no LEF pin
=====================  ==============================================================

A bus of the Liberty, as in hdll's muxb cells, stands for one pin a bit, named by the library's
``bus_naming_style`` (``D[0]`` to ``D[15]``). Each of these is a finding too:

* a LEF signal pin that the Liberty's cell does not name, or names only as a pg_pin;
* a pin or pg_pin of the Liberty's cell that the LEF lacks, reported at the lower left corner of
  the LEF SIZE. An internal pin is left out, because it is no port;
* a pin to which the Liberty gives no direction;
* a cell that the Liberty does not hold but that has signal pins, in one line that names them. The
  supplies of such a cell are still held to ``usher.supply_direction``.

We chose these rules from what the kit's typical Liberty and LEF hold. Every one of hd's 1,311
input and 454 output pins carries the matching DIRECTION, and so do hdll's 1,104 input pins (168
of them bus bits) and 325 output pins. The three-state outputs (13 in hd and 12 in hdll) are all
plain OUTPUT. No pin of either Liberty is inout. The only internal pins are the M0 of the six hd
and three hdll clock gates, and none of them has a LEF pin. The 17 hd and 8 hdll cell macros that
the Liberty does not hold are the fill, tap and ef decap cells, and none has a signal pin. The kit
departs from the rules in its supplies, which gives these findings:

* hd, 16: the VPWR and VGND of the eight ef decap and fill cells state no DIRECTION;
* hdll, 18: VPWR and VGND are INPUT in diode_2, diode_4, diode_6, diode_8, probe_p_8,
  probec_p_8, tapvgnd_1 and tapvgnd2_1, and so is VPB in clkbuf_1, whose Liberty also has a pg_pin
  VNB that its LEF lacks.

A tech file without ``usher.liberty`` gives one note line and no DIRECTION finding:

.. code-block:: text

   lefdiff: the tech file records no Liberty, so pin directions were not checked

``usher.liberty`` and ``usher.supply_direction`` are recorded together or not at all. A Liberty
that the tech file names but that is missing, empty or unreadable exits 2, and so does a Liberty
with a bundle, or with pin groups inside a bus, which usher does not read. The Liberty is read
through liberty-parser once a run, after the timing, internal_power and leakage_power groups are
left out of its text (each kept as its newlines, so a syntax error keeps its line number). Those
groups are nine tenths of the kit's files and hold no direction. The read of hd's 12.8 MB file
takes about 3 s that way against 11 s whole, and gives the same cells, pins and directions for
hd, hdll and both t12 files. With ``--cell``, only the groups of those cells are kept.

wells
-----

``usher wells`` holds every cell to the forms that the tech file records for the wells and the
implant and threshold layers. These are the shapes that meet a neighbour at the side edges and the
flipped row across the top and bottom rails, so they decide whether two cells abut cleanly.

A form is held only within its reach of the cell's edges. The reach of a layer is the largest
value among the rules that the tech file lists as its ``reach``, read from the kit's KLayout decks
(sky130A_mr.drc and sky130A.lydrc). They are the layer's own width and spacing rules and the rules
by which it must enclose or clear another layer:

=============  ======================================================================  ========
Layer          Rules                                                                   Reach
=============  ======================================================================  ========
nwell          nwell.1 and nwell.2a (width, spacing), difftap.8 and difftap.10         1.27 um
               (enclosure of p+ diffusion and n+ tap), difftap.9 and difftap.11
               (clearance of n+ diffusion and p+ tap)
nsdm, psdm     nsdm.1, nsdm.2 or psdm.1, psdm.2, and n/psdm.1 (width, spacing),        0.38 um
               n/psdm.5a and n/psdm.5b (enclosure of diffusion and tap), n/psdm.7
               (clearance of the other implant's diffusion)
hvtp (kit)     hvtp.1 and hvtp.2 (width, spacing), hvtp.3 and hvtp.4 (enclosure of     0.38 um
               and spacing to a pfet gate)
=============  ======================================================================  ========

The reach is measured in from both side edges and from the top and bottom edges of the cell's
boundary. In a cell of more than one row that is the outer boundary, because the row edges inside
the cell meet no neighbour. A missing or extra rectangle is a finding when some part of it lies
less than the reach from an edge, or beyond the edge, and its message ends with the edges that it
meets, for example "; within the 0.38 um reach of the left edge". The rectangle itself is
reported whole. A rectangle whose nearest edge is exactly the reach away is not a finding, since
the strip that it leaves at the edge is as wide as the rule. In a kit cell, 2.72 um tall, the
nwell is thus held everywhere but between y = 1.27 and 1.45 um more than 1.27 um from both side
edges. A reach rule that the decks do not hold, a value that cannot be read, a rule that is not a
length, or a band or ``[wells]`` without ``reach`` exits 2.

A departure wholly farther inside meets no neighbour and is left to DRC, which usher does not run.
The kit's empty psdm notches in the middle of its flip-flops and the nsdm around hdll's antenna
diodes are such departures and are not reported.

* nwell must be exactly one rectangle from the well boundary (``wells.well_boundary_um``) to
  ``wells.nwell_extension`` past the top edge, and the same extension past both side edges. It is
  compared exactly within its reach, because an nwell pulled back 0.1 um from an edge still
  merges with the neighbour's 0.19 um overhang, so neither DRC nor a continuity test sees it. A
  pull-back of 5 nm at an edge is a finding.
* A layer of the ``band`` form (nsdm and psdm in t12) must cover exactly ``[bottom, top]`` from
  side edge to side edge, and ``end_extension`` past a top or bottom edge that the band reaches
  (the kit's bands run 0.19 um past).
* A tap cell is held over its whole width to the tap form that ``taps.implants`` records for the
  layers that it names, and to the ordinary bands for the others. In t12 (``swapped``) nsdm and
  psdm swap under the taps but keep a strip at each end of each band, as tall as the larger of
  nsdm.2 and psdm.2 (0.38 um).
  The kit's one-row tap cells draw nsdm from -0.19 to 0.19 um and from 1.395 to 2.53 um, and psdm
  from 0.19 to 0.975 um and from 2.53 to 2.91 um, and its tech files record those bands.
* A layer of the ``inset`` form (lvtn in t12) must stay ``side_clearance`` inside both side edges
  and ``end_clearance`` inside the top and bottom edges. Two neighbours are then 0.38 um apart,
  which is lvtn.2, beside each other and across a shared rail.
* Every gate (poly over diff) must be at least ``gates.edge_clearance`` (0.21 um) from both side
  edges, so that two neighbours clear Magic's lvtn.3a and lvtn.3b between FETs.
* Every gate of a diode-connected transistor must lie wholly under the layer that
  ``gates.diode_threshold`` records (lvtn in t12). These transistors are the clamp diodes of the
  QSERL cells, which are low-threshold devices. A transistor counts as diode-connected when its
  gate is on the same net as a source or drain piece beside it, with nets traced as in ``lefdiff``
  and diffusion cut by poly, so the cell's name plays no part. Each gate that reaches outside the
  layer is reported at its middle, for example a qserl_inv_1 whose n clamp diode has lost its lvtn:

  .. code-block:: text

     wells qserl_inv_1 (1.675, 0.82) gate (1.5, 0.37)-(1.85, 1.27) of a diode-connected transistor is not wholly under lvtn, the threshold layer recorded for clamp diodes

  A tech file that sets the key but does not cut diff by poly exits 2.

The kit's tech file records neither a gate clearance nor a threshold layer for clamp diodes, and a
kit run says so in one line for each.

Differences are reported as the pieces that are missing or that lie outside the form, each at its
middle, for example:

.. code-block:: text

   wells inv_1 (1.425, 3.155) nwell is missing over (1.28, 2.04)-(1.57, 4.27); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the right and top edges

A piece that is not a rectangle is cut into horizontal slabs, and each slab is a finding of its
own that says which part of the piece it is, so the box is exactly what is missing and the point
lies inside the piece. An L-shaped piece gives two lines that end their box with ", rectangle 1 of
2 of one piece" and ", rectangle 2 of 2 of one piece". Each rectangle is set against the reach on
its own, so a piece that reaches an edge may be reported by only those of its rectangles that do.

Continuity is checked on junctions. For each row of each cell we cut the nwell within one site
width of each side edge, with a mirrored row mirrored back, and along the cell's bottom and top
edges we cut it within one site width of the edge in site columns. A right strip and a left strip
are set side by side. An edge column is set against a column of another edge on the same rail,
mirrored about that rail, for every distinct pair in the library, so that a library whose edges
repeat runs only a few junctions. The rail of an edge follows from the cell's rows: the bottom edge
is VGND, and the top edge is VPWR in a one-row cell and VGND in a two-row cell, so
muxb16to1_1's top edge meets other cells' bottom edges and the flipped tops of two-row cells, never
the top of a one-row cell. A piece of the joined nwell that holds the nwell of only one of the two
cells is a break, reported at the first cell of the library that has that column:

.. code-block:: text

   wells inv_1 (0.23, 4.08) nwell does not join across the top rail (VPWR) under a flipped qserl_inv_1, over (0, -0.46)-(0.46, -0.195) of a site column

Tap distance uses the latchup rules LU.2 (N-diff to P-tap) and LU.3 (P-diff to N-tap), whose
distance is read from their messages in the kit's Magic tech file (15.0 um). Magic grows the
tap's licon by square steps, so the distance is measured in the same way, as the larger of the x
and y distances from the centre of a licon on tap. The row that we model has a tap cell
(``taps.cell``) at x = 0 and another at ``taps.pitch``, and the cell is placed at every site
between them. For each placement, each nsdm diffusion is measured to the nearer p-tap contact
column and each psdm diffusion to the nearer n-tap column, and the worst over all placements is
the cell's distance. A cell whose distance passes the rule is not reported, and the farthest
distance in the library is printed once:

.. code-block:: text

   tap distance: the farthest diffusion lies 13.8 um from a tap contact, in inv_1 (LU.2, taps every 27.6 um)

The t12 pitch is 27.6 um (60 sites), so in an inner row no diffusion lies farther than half a pitch
from a contact column. The kit's pitch comes from its own OpenLane tap distance (``FP_TAPCELL_DIST``
13 in libs.tech/openlane/config.tcl). With it, ``tapcell`` of OpenROAD 26Q2 on this machine puts
the taps of an inner row 25.76 um (56 sites) apart, alternate rows shifted by 12.88 um, both with
hd's tapvpwrvgnd_1 and with hdll's, and both tech files record those values. The flow scripts'
sky130hd platform sets ``-distance 14`` instead, which gives 27.6 um. A cell of more than one row must clear the taps of every row that it
spans, those of alternate rows shifted by ``taps.row_shift``, and each row's diffusion is measured
to the taps of its own row. A cell that fits nowhere between the taps is a finding. Only the taps
of the row count. Taps in the rows above and below, which the
checkerboard relies on near the ends of a row, would only make the distance shorter. The model
also assumes that the pwell and nwell bands run unbroken from the tap to the cell, which the form
checks above hold. A tap cell with no licon on its p tap or its n tap is a finding, and no
distance is measured then. Each kind is reported at the middle of its tap diffusion, the lowest
piece where there are several, and only a tap cell that draws no tap under that implant at all is
reported at the lower left corner of its boundary. A tap that keeps one of its two licon is
measured from the one left. With the upper n-tap licon of the t12 tap cell removed, the farthest
diffusion still lies 13.8 um from a contact, so that tap cell passes. A missing tap cell, a tap
cell whose contacts of one kind lie in more than one column, and a Magic tech file whose LU.2 or
LU.3 message is missing or gives no distance all exit 2. A diffusion under neither nsdm nor psdm has no latchup rule and is a finding too.

rails
-----

``usher rails`` checks the rails that run through every cell and join along a row by abutment.

* Each supply rail of the tech file (``rails.VGND`` and ``rails.VPWR``, met1, 0.48 um) must be
  drawn across the whole cell at its recorded height, and the full-width met1 around its centre
  must be exactly the recorded width. Each rail needs a label of its name on its layer over the
  rail. In a cell of more than one row this holds at every row edge, each row in its orientation.
* Each power clock (``power_clock.PC`` and ``power_clock.PCB``, met2, 0.28 um) must be drawn the
  same way on its own met1 track (10 and 1), with a met2 label on it, and its LEF pin must have a
  met2 port that covers the whole rail. The pin must be a power or ground pin, of the USE that the
  tech file records (PC USE POWER, PCB USE GROUND), or a router takes it for a signal.
* No label of a power clock may lie off its rail, and no label of any rail may lie on another
  rail. No shape of a power-clock net may lie over a supply rail, and a power clock must not be
  the same net as a supply. Nets are traced as in ``lefdiff``.

On a library with no power clocks, such as the kit's, the supply rails are checked and the run
says in one line that there are no power clocks to check.

Limits
------

The syntax pass finds only what the Si2 parser checks. END LIBRARY is optional, so a LEF cut off
just after the END of a macro still passes, with fewer macros. ``grid`` reports a cell with none
of its boundary sources at (0, 0). The LEF is read at 0.001 um, so an offset finer than that is
rounded before the grid check sees it. ``lefdiff`` and ``rails`` read GDS at 0.001 um only and
exit 2 on any other database unit. Every supply is held to the one DIRECTION that the tech file
records, and pin directions are compared with one Liberty corner only. A pin whose well ports are
on a well layer but that neither ``usher.inside_nwell`` nor ``usher.outside_nwell`` names is judged
only by where its ports lie.

Rows alternate from an upright bottom row. A library whose taller cells start with a mirrored row
would need its own record of that, which no tech file has yet. The tap distance of a taller cell
assumes the taps of alternate rows are shifted by exactly ``taps.row_shift``. The kit's hd isowell
cells are held to the forms of an ordinary cell, and the six of them that the LEF marks as CORE
WELLTAP to the tap form of the one-row tap cells, although their wells are isolated on purpose, so
their findings are counted apart in the kit reports.

A clamp diode is found by its connection, so a diode whose gate no longer reaches its drain is not
held to the threshold layer, and any other diode-connected transistor would be held to it too. Like ``lefdiff``, the clamp-diode rule reads GDS at 0.001 um only and
exits 2 on any other database unit.
