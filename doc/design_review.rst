Design review findings
======================

*Design review of the architecture* numbers its findings R1 to R10. This table is our own record
of each one: the case that failed, how serious it is, what changed in the design, and the test or
sign-off run that now covers it. Where the part that a finding concerns is not built yet, the locked row of
signoff/pending that holds that part is named instead, and the finding stays open with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Tracks taken from the template table put met3 at a 0.34 um pitch and met4 at 0.46 um,
       below the deck's width plus spacing (m3.1 + m3.2, m4.1 + m4.2). A via1 pad on met1
       track 2 or 9 sits 0.07 um from a power-clock met2 rail, against m2.2.
     - high
     - met3 at 0.34 + 0.68k, met4 at 0.46 + 0.92k and met5 at 1.70 + 3.40k in tech/t12.toml.
       The template loader reads m3.1, m3.2, m4.1, m4.2, m5.1 and m5.2 from the kit's KLayout
       decks and refuses a pitch below their sum. Only met1 tracks 3 to 8 are recorded as via1
       exits (``pins.via1_exit_tracks``).
     - ``tests/test_template.py::test_pitch_against_deck`` (a pitch 0.005 um below the sum fails,
       one equal to it passes, for met3 and met4). The via1-exit verdict waits for usher pins
       (``usher:command:pins``) and the routed block's DRC (``t12:routed``).
   * - R2
     - pdngen stops on the cells' met2 PC and PCB pins, and without them each row's rail stays a
       separate piece that the stock flow never checks.
     - high
     - Our own power-grid step will draw the via2, met3 and via3 stacks, add block pins for PC and
       PCB and run check_power_grid on all four nets.
     - Not built: the block flow is held by ``t12:routed``.
   * - R3
     - The stock flow's resizer, port buffering and clock-tree steps stop on the central group, and
       global placement later removes buf_2.
     - high
     - Our own OpenROAD stage scripts, with no such step and every instance dont_touch.
     - Not built: held by ``t12:routed``.
   * - R4
     - signoff drives inputs at the stated levels in arcs, capacitance and leakage too, so a
       rail-driven Liberty misses QSERL arcs by over 1000%.
     - high
     - The characteriser drives exactly the stated levels with signoff's ramp, whose 30% to 70%
       part is the index slew, and measures a QSERL output on its own swing in that run
       (*Characterisation*, How a point is measured). The header states delay at 50%, slew from
       30% to 70% and a derate of 1.0, from the ``[liberty]`` section of tech/t12.toml.
     - signoff's arcs, logic and liberty checks at tt and ss for inv_1 and qserl_inv_1, which
       pass. Header: ``tests/test_liberty.py::test_header_states_the_thresholds_and_supplies``.
       Independent decks: ``tests/test_characterise_decks.py``.
   * - R5
     - Minimum diodes miss the 30% held-0 level at ss, and energies at short ramps come from gates
       that never reach their levels.
     - high
     - Sizes come from a probe at ss before layout. The locked spec rows judge errors at 2.5, 12.5
       and 25 ns and bind the levels at 25 ns. qserl_inv_1 was sized by
       ``benches/sizing/qserl_sizing.py`` (*QSERL cells*, The sizing study): two diode fingers on
       each side meet the static margin at ss, where the minimum size has no fixed point, and
       every binding row at T = 25 ns.
     - The sizing study of qserl_inv_1, its results in ``benches/sizing/results/``, and
       ``tests/test_listed_cases.py`` (the drawn size at T = 25 ns at tt and ss). At T = 2.5 ns no
       size works at its own held levels, kept as the listed misses
       ``tests/cases/adiabatic/*_T2p5.toml``. The adiabatic bench of the extracted cell
       (``adiabatic_qserl_inv_1`` in ``signoff run``, *Adiabatic-mode bench*) scores held outputs
       over the whole cycle at both corners and prints a saving only where errors are zero. It
       passes every binding row of the cell but ``qserl_inv_1_function_T2p5``, which stays pending
       with its figures. Still open: ``study:qserl_sizing:ss`` for qserl_nand2_1 and qserl_fa_1,
       and the ``t12:spec:qserl_*`` rows of the other cells.
   * - R6
     - Full 7 by 7 tables of qserl_fa_1 with both side states take about 30 minutes in one
       process.
     - medium
     - Work split by cell, corner and arc over the cores, one model load and one ngspice thread
       a task, side states chosen at the table corners, windows from the results at the load
       before. The models are included from the corner's section of the kit's library rather than
       through ``.lib``, which cut a model load from about 9 s to under 1 s.
     - ``tests/test_characterise.py::test_the_slowest_side_state_is_chosen_and_tabled`` and the
       side-state and window tests beside it. The timed runs and the qserl_fa_1 estimate are in
       *Characterisation*, Work and time. qserl_fa_1 itself is held by ``library:cell:qserl_fa_1``.
   * - R7
     - At ss below about 60 C a QSERL chain driven at 0.3/0.7 vdd stops switching.
     - high
     - The diodes sit at the output (F13), so the logic devices switch with their sources on the
       clocks. The corners stay tt and ss at 100 C, and a cold study measures the boundary.
     - The cold cases of qserl_inv_1 at ss and 1.6 V in ``tests/cases/cold/``, run by
       ``tests/test_listed_cases.py``: 25 C passes and -40 C is a listed miss. The adiabatic cases
       at ss and 25 C in ``tests/cases/adiabatic_cold/`` pass. The study itself is open:
       ``study:static_cold:qserl``.
   * - R8
     - usher abut on sky130_fd_sc_hd has about 382,000 distinct junctions, near an hour of DRC.
     - medium
     - Sharded arrays, mirror images run once, per-rule interaction distances, and a timed kit run
       outside the gated CI.
     - Not built: ``usher:command:abut`` and ``usher:kit_report:sky130_fd_sc_hd``.
   * - R9
     - An lvtn shape at one cell's edge beside another's lvtn 0.19 um inside gave a 0.19 um gap
       (lvtn.2), and no gate distance from the edge was set.
     - high
     - Each implant layer has one form in tech/t12.toml: nsdm and psdm are full-width bands at
       recorded heights, lvtn stays 0.19 um inside both side edges, and every gate is at least
       0.21 um from the side edges. The tap cell swaps its bands under the taps but keeps a
       0.38 um strip of each normal band at the well boundary and at the rail edge, so that no
       corner of a swapped implant touches the same implant of a neighbour, beside it or across
       the shared rail. The rail-edge strips were added when the 7-site qserl_inv_1 put a tap
       across the VGND rail from another tap one cell along, and KLayout's nsdm.1, nsdm.2,
       psdm.1 and psdm.2 fired at that corner in signoff's abutment rows.
     - ``usher wells``, through the cases of ``tests/test_usher_template.py`` (bands, lvtn
       clearances and gate clearance, each with a case just past its limit and one at it, and
       ``tap_rail_strip_short`` for the rail-edge strip), and signoff's drc and abutment on every
       pair and flip of tapvpwrvgnd_1, inv_1 and qserl_inv_1.
   * - R10
     - A best saving of 72% did not follow from the C times swing times diode drop loss model, a
       simulated minimum inverter lost about twice that model's energy, and signoff does not check
       how a bench measures energy.
     - medium
     - No saving is promised ahead of measurement. Each bench measures energy twice at one T.
     - The bench's second measure at tt and 12.5 ns (device terminals and stored energy, within 5%
       of the supplies, 0.5% apart in the run at c6f45d8), ``tests/test_ramp_loss.py`` (the notes'
       formula against its derivation and an ngspice R-C ramp), and the load-energy cases of
       ``tests/test_adiabatic_decks.py``. The measured saving of qserl_inv_1 is 44.1% at 12.5 ns
       and tt (*Adiabatic-mode bench*).

Cases from a second review
--------------------------

A second review of *usher-rows architecture* and the locked specification found five more cases, S1
to S5. Each rule below is part of the description of the part it concerns. Where that part is built,
the test or run that covers it is named, and otherwise the locked pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - In the full adder, going from 000 to 011 while PC is low lets SUM_N discharge through the
       stale COUT_N device, so the held 0 on SUM rises as PC rises. An every-vector bench in
       counting order never makes that move.
     - high
     - The adder's adiabatic bench applies every ordered pair of input vectors (56 moves) and
       scores every output whose value must not change, through the PC rise as well.
     - ``t12:spec:qserl_fa_1_*``. The bench that the adder will use (``src/t12/adiabatic.py``)
       scores every held output over its whole cycle, and for a cell of one or two inputs walks
       every ordered triple, so each pair is scored after a hold and after a change. For
       qserl_inv_1 that walk finds wrong held outputs at 0.25 ns at tt and at 0.25 and 0.5 ns at ss
       in the run at c6f45d8.
   * - S2
     - Adiabatic benches driven by 0 to vdd sources pass a cell whose held 1 is 0.55 vdd at
       ss and 12.5 ns, which the next QSERL stage cannot use.
     - high
     - Each adiabatic bench drives its inputs from an extracted QSERL cell, or at the worst held
       levels measured at that T and corner, repeated until the levels agree.
     - For qserl_inv_1: ``adiabatic_qserl_inv_1`` in ``signoff run`` (held-level iteration at every
       T and both corners, and a copy driven by an extracted qserl_inv_1 at 2.5, 12.5 and 25 ns),
       and the iteration cases of ``tests/test_adiabatic.py``. The other cells: their
       ``t12:spec:qserl_*`` rows.
   * - S3
     - Liberty delays between QSERL cells come from an ideal ramp between the stated levels,
       while a real QSERL output creeps over its last few hundred millivolts, so chains are timed
       too fast, and the arcs check repeats the same ramp.
     - medium
     - An extracted QSERL chain is to be simulated at both corners and its path delay set against
       its summed Liberty arcs. The measured derate goes into the datasheets and the block's
       timing. Until then *Characterisation* states that QSERL-to-QSERL timing from the Liberty
       files is optimistic.
     - Not measured: held by ``study:qserl_chain_derate:both`` and the ``doc:datasheet:*`` rows
   * - S4
     - Only side edges were paired for abutment. An lvtn shape 0.10 um below a cell's top edge
       is 0.20 um from its mirror in the row above, against lvtn.2 (0.38 um).
     - high
     - The template now records lvtn's clearance from the top and bottom edges too
       (``implants.lvtn.end_clearance``, 0.19 um), which usher wells holds every cell to.
       signoff's abutment already builds rows that share rails, each cell meeting itself and a
       sample of others above and below. usher abut and wells must pair flipped rows across both
       rails at every distinct site offset.
     - usher wells: ``tests/test_usher_template.py``, with qserl_inv_1's own lvtn just past and
       at the limit on every edge (``qserl_lvtn_*``) and inv_1 with lvtn 0.185 and 0.19 um inside
       the top edge (``lvtn_top_past``, ``lvtn_top_at_limit``). usher abut: ``usher:command:abut``.
   * - S5
     - usher pins counts met1 tracks 1 and 2 towards a pin's two tracks, though neither can take
       a via1 past the power-clock rail.
     - medium
     - Only tracks with a via1 exit (3 to 8) count towards the two-track minimum, and a test case
       with a pin on tracks 1 and 2 must be flagged.
     - ``usher:command:pins``

Cases from the review of the usher part
---------------------------------------

A review of the usher part of *usher-rows architecture* found five more cases, P1 to P5, with probes
on inv_1, the tap cell and the kit's GDS and LEF. P2, P4 and P5 concern usher grid, lefdiff and
wells, which are built, and the others are held by the locked rows of the commands that they
concern.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or rule for the part
     - Covered by
   * - P1
     - abut's reference run put each cell alone between taps, so a defect against the tap, such
       as pdiff 0.10 um from inv_1's right edge, is in the reference too and is discarded.
     - high
     - The reference run uses plain spacers, and the tap is paired like any other cell.
     - ``usher:command:abut``
   * - P2
     - No kit cell draws prBoundary on 235/4. Most draw 236/0, and the taps and fills only
       areaid.sc on 81/4, so a boundary read from 235/4 alone stops usher on the whole kit.
     - high
     - The tech file lists the boundary sources in order. tech/t12.toml names 235/4, and
       tech/sky130_fd_sc_hd.toml names 235/4, 236/0, 81/4 and then the LEF SIZE. A cell with none
       of its sources is a finding, not an error.
     - ``tests/test_usher_kit.py``: inv_1 through 236/0, the tap through 81/4, inv_1 through 81/4
       and through the LEF SIZE with shorter lists, and a cell with no source found by usher grid.
       The kit run in doc/reports/ read 433 cells through 236/0 and 13 through 81/4.
   * - P3
     - usher pins counted vias only at track crossings, so the kit's inv_1 pin A reached no track,
       though OpenROAD reaches it at a half track.
     - medium
     - Access candidates as OpenROAD takes them, with access only off the vertical tracks as a
       finding of its own.
     - ``usher:command:pins`` and ``fault:usher_pins:pin_half_track``
   * - P4
     - The kit writes LEF pins wider than its GDS pin shapes and its well pins as the drawn wells,
       while t12 writes the pin shapes and label squares, so neither an equal-shape nor a
       drawn-layer comparison is right for both.
     - medium
     - usher lefdiff compares by net. A port on a metal must lie on drawn metal of its own net,
       traced from the labels, a VPB well port inside nwell and a VNB well port outside it.
     - ``tests/test_usher_lefdiff.py`` with the cases ``port_edge_past`` (0.005 um past the net's
       edge, flagged), ``port_edge_at``, ``vpb_outside``, ``vpb_past``, ``vpb_at``, ``vnb_past``
       and ``vnb_at``. ``usher lefdiff`` passes every t12 cell, and on the kit none of its
       findings is a port off its net.
   * - P5
     - t12's nwell overhangs both side edges by 0.19 um. Pulled back 0.1 um inside the right edge,
       it still merges with the neighbour's overhang, so neither continuity nor DRC sees it.
     - medium
     - nwell gets its own recorded form, from ``wells.well_boundary_um`` to 0.19 um past the top
       edge and 0.19 um past both side edges, compared exactly by usher wells.
     - The fault ``nwell_pulled_back`` in signoff's faults check (inv_1's nwell 0.1 um inside its
       right edge, reported as missing nwell). In ``tests/test_usher_template.py``: nwell 0.005 um
       short of its extension past the right edge and past the top edge, 0.005 um above the well
       boundary (``nwell_short_of_right_extension``, ``nwell_short_of_top_extension``,
       ``nwell_bottom_raised``), and pulled back 0.19 and 0.195 um inside the right edge, where
       the second no longer joins a neighbour's overhang and is also reported as a break
       (``nwell_right_at_overlap``, ``nwell_right_past_overlap``).

Findings at the review of the first three cells
-----------------------------------------------

The review after qserl_inv_1, its characterisation and usher grid and lefdiff had landed ran the
project from a clean clone, planted random faults in copies of the three cells, placed and routed
inv_1 and qserl_inv_1, and read the sizing study and *Characterisation*. It found F1 to F5. The
last row is not a finding of that review: the hand-written Liberty reader of the Verilog writer
was replaced by a maintained package at the same time.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or rule for the part
     - Covered by
   * - F1
     - qserl_inv_1's Y rise at tt into 5 fF took each supply's current at the end of its window
       as standing current (29.5 nA from PC, against 55 pA settled), so part of the switching
       energy was left out of the Liberty.
     - medium
     - An edge's energy is what the supplies give less the settled leakage of the final state,
       the figure of its leakage group (*Characterisation*, Energy, capacitance and leakage). The
       Liberty and Verilog views were rebuilt, and signoff's arcs and rebuilt checks pass on them.
     - ``tests/test_characterise_decks.py``: ``test_energy_matches_the_characteriser`` (the deck
       gives 7.871 fJ by the settled leakage and 7.108 fJ by the current at the end, the
       characteriser 7.856 fJ, at c6f45d8),
       ``test_creep_counts_as_switching_energy``, ``test_settled_cell_energy_keeps_its_definition``
       (inv_1 within 1% by both rules) and ``test_energy_against_a_settled_run`` (a 20 us window
       within 2% of a run in which every supply current has settled). The same rise over the
       table's 20 ns window against the settled run is a listed miss in tests/cases/energy/,
       because the creep after the window is not in the tables.
   * - F2
     - A tap copy with its PC label removed gave "pin PC has no label" at (0, 0), far from the pin.
     - low
     - A missing label is reported at the centre of the pin's first port rectangle, the one with
       the least bottom and then left edge. lefdiff's other findings with no layout point are
       placed at a corner of the boundary or of the LEF SIZE.
     - ``tests/test_usher_lefdiff.py::test_pc_label_dropped_from_tap`` (the finding lies inside
       PC's met2 port), the cases ``pin_unlabelled``, ``pin_unlabelled_lowest`` and
       ``pin_unlabelled_leftmost`` in either rectangle order, and ``test_layout_without_macro``,
       ``test_macro_without_layout`` and ``test_no_boundary_to_set_size_against``. usher grid
       still reports a cell with none of its boundary sources at (0, 0).
   * - F3
     - pdngen builds no PC or PCB rail, so PC and PCB are open wherever placement leaves a gap.
     - high
     - The block flow draws each row's PC and PCB rails itself, and the tap fills the gaps.
     - Not built: held by ``t12:routed``.
   * - F4
     - At T = 2.5 ns no size of qserl_inv_1 holds its levels when fed its own held levels.
     - high
     - Each bench reports the least T at which the cell works. With its diodes at the output
       (F13) every size of the sizing study holds at 2.5 ns.
     - The cases ``tt_T2p5`` and ``ss_T2p5`` in tests/cases/adiabatic/, and the bench
       ``adiabatic_qserl_inv_1``, which prints ``least_t_ns`` (0.5 ns at tt and 1 ns at ss at
       c6f45d8) with its energy and saving, and the binding row ``qserl_inv_1_function_T2p5``.
   * - F5
     - KLayout's LEF reader reads a MACRO with an unknown statement as if the line were absent, so
       usher exited 0 where it must exit 2.
     - medium
     - A syntax pass through the Si2 LEF parser (the lefdef package) in a child process, before
       KLayout reads any LEF, in every command. Any message from the parser, a signal or a missing
       macro list exits 2 (*usher*, LEF syntax).
     - tests/cases/usher/unknown_statement.toml, no longer a listed miss (exit 2 naming line 18
       and the token FOO), ``tests/test_usher_lefsyntax.py`` (every t12 LEF passes, truncated,
       empty and warning LEFs fail) and ``tests/test_usher_kit.py::test_lef_syntax`` and
       ``test_truncated_kit_lef`` on the kit's own LEF files.
   * - Liberty reader
     - The Verilog writer read Liberty through our own small parser, which knew only the syntax
       that our writer produces.
     - low
     - liberty-parser 0.0.29 reads the files. The table shapes against their index or template,
       a comment left open and the one library group stay our own checks in
       ``t12.liberty_tables``. The package gives no line numbers for groups, and it reports an
       unclosed group and a stray brace alike, as a file that ends too early.
     - ``tests/test_verilog.py``: ``test_garbled_liberty_fails`` (unclosed group, stray brace,
       unparsed line, unclosed head, short table, long row, bad number, open comment, no or two
       libraries), ``test_unparsed_line_is_located``, ``test_missing_liberty_files_fail``,
       ``test_tables_take_their_index_from_the_template`` and ``test_a_cell_missing_from_one_corner_fails``.
       A simple attribute without its ``;`` is read as whole, a listed miss in tests/cases/liberty/.
   * - ngspice mode
     - Without the kit's ngspice start-up file (``ngbehavior=hsa``), 12 ss cell_fall points of
       qserl_inv_1 missed 5% or 2 ps.
     - medium
     - Every run folder gets the kit's spinit as ``.spiceinit``.
     - ``tests/test_characterise_kit_mode.py``. The sizing bench's gap is listed in
       tests/cases/sizing/.

Findings at the review after the sixth landing
----------------------------------------------

The review after usher wells and rails, the repairs and the adiabatic bench had landed planted 40
random faults in copies of lib/t12, read sampled kit findings against the kit's GDS and LEF, ran
usher on sky130_fd_sc_hdll and studied what limits qserl_inv_1's ramp time. It found F6 to F12.
Every finding now has its row. F10 stays open with the locked row
``t12:spec:qserl_inv_1_function_T2p5``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or rule for the part
     - Covered by
   * - F6
     - usher all on sky130_fd_sc_hd: of 30 findings drawn at random (seed 4411) every point was
       where usher said, but 19 held the kit to a convention that it never had. 12 grid findings
       held its pins to t12's li1 tracks, and 7 came from the two-row isowell cells measured
       against the 236/0 box of their bottom row. Three of 13 wells boxes were larger than the
       missing piece, an L-shaped piece printed as its bounding box.
     - high
     - A check holds a library only to what its own tech file records, and says in one note line
       what it records nothing for. The kit's tech files record no pin tracks (grid prints the
       note) and the tap-cell implants that the kit's own one-row tap cells draw
       (``taps.implants``). A piece that is not a rectangle is reported as its rectangles, each at
       its own middle.
     - The kit reports' sampled tables at d290b0b: hd, seed 4411, 24 true, 6 held to a form that
       the isowell tap cells do not mean, none false; hdll, seed 4412, 20 true. In
       ``tests/test_usher_library.py``: ``test_no_pin_tracks``,
       ``test_no_pin_tracks_off_track_pin``, ``test_garbled_pins``, ``test_tap_form_table``,
       ``test_garbled_tap_form``, ``test_tap_band_at_the_grid``, ``test_tap_band_off_the_grid``,
       ``test_tap_form_not_recorded`` and ``test_welltap_class_takes_the_tap_form``. The template
       cases ``nwell_l_shaped_missing`` and ``nwell_l_shaped_extra`` with
       ``test_l_shaped_piece_is_its_rectangles`` of ``tests/test_usher_rows.py``, and
       ``test_readme_kit_command`` of ``tests/test_usher_kit.py`` on both kit libraries.
   * - F7
     - usher on sky130_fd_sc_hdll, with a tech file written from the hd one: 2,680 of 2,985
       findings came from two top-level GDS layouts that are not cells, a 2,064 um gallery of 657
       instances (sky130_fd_sc_hdll__tap) and sky130_fd_sc_hdll__muxb.
     - high
     - A merged library's cells are its LEF macros of class CORE or ENDCAP. Other top-level layouts
       are left out and named in one note line, and a macro without a layout is a finding of the
       library, reported once. tech/sky130_fd_sc_hdll.toml records the library's own site,
       tracks, forms and tap pitch, each with its source.
     - In ``tests/test_usher_library.py``: ``test_merged_cells_are_the_cell_macros`` (a gallery
       layout, a BLOCK macro and a macro without layout), ``test_merged_without_ghost``,
       ``test_merged_one_cell``, ``test_merged_gallery_is_no_cell`` and
       ``test_ghost_reported_once``. ``test_layout_without_macro_left_out`` and
       ``test_readme_kit_command`` of ``tests/test_usher_kit.py`` on the kit's own files. The hdll
       kit report: 350 findings, none from a gallery.
   * - F8
     - Two-row cells were held to a one-row form, and a junction against muxb16to1_1's top edge,
       a VGND rail, was checked as VPWR.
     - medium
     - A cell's boundary is the first source that covers the whole cell (81/4 for the isowell
       cells), and it is as many rows tall as it holds site heights. Forms, rails and tap
       distance are taken row by row, each row mirrored from the one below, and a junction across
       a rail pairs edges on the same rail. Taps of alternate rows are shifted by
       ``taps.row_shift``, and a taller cell must clear the taps of each of its rows.
     - The cases of ``tests/test_usher_rows.py`` on a two-row cell built from inv_1 (``clean``,
       ``nwell_upper_short``, ``psdm_upper_cut``, ``pcb_upper_short``, ``nwell_on_top_edge``,
       ``tap_distance_narrow`` and ``tap_distance_wide``), with ``test_edge_rails``,
       ``test_top_edge_is_a_ground_rail`` and ``test_upper_row_finding_lies_in_upper_row``.
       ``test_two_row_boundary`` of ``tests/test_usher_kit.py`` on the kit's isowell cell.
       ``test_taller_cell_clears_the_taps_of_each_row`` and
       ``test_row_shift_moves_the_upper_row_taps`` of ``tests/test_usher_wells.py``, checked
       against a hand calculation.
   * - F9
     - A draw of 40 random faults over copies of lib/t12 caught 37 at the fault's point. The tap
       cell with both p-tap contacts removed was reported at its corner (0, 0), 0.75 um or more
       from them. qserl_inv_1 with the lvtn of its n clamp diode removed passed every command. The
       tap cell with one of its two n-tap contacts removed passed every command, and breaks no rule.
     - medium
     - A tap kind without licon is reported at the middle of its own tap diffusion, and only a tap
       cell with no such diffusion at its corner. usher wells holds every gate of a diode-connected
       transistor to the threshold layer that the tech file records for clamp diodes
       (``gates.diode_threshold``, lvtn in t12), found from the traced nets and never from the
       cell's name. The one-contact tap stays a case that must pass.
     - Cases of ``tests/test_usher_template.py``, each a copy of a built cell run through grid,
       lefdiff, wells, rails and all: ``tap_ptap_contacts_removed`` (the finding at (0.23, 0.885)
       on the p tap), ``qserl_diode_lvtn_removed`` (both fingers of the n diode),
       ``tap_ntap_contact_removed`` (no finding, farthest diffusion 13.8 um), lvtn 0.005 um short of
       a diode gate and exactly at it (``qserl_diode_lvtn_left_past``, ``_left_at_gate``,
       ``_bottom_past``, ``_bottom_at_gate``), ``test_diode_gates_of_built_cells`` (the four clamp
       fingers and no logic gate) and ``test_diode_threshold_unusable``. In
       ``tests/test_usher_wells.py``: ``test_tap_cell_without_contacts`` and
       ``test_uncontacted_taps_lowest_first`` in both shape orders.
   * - F10
     - qserl_inv_1's least working T is 12.5 ns in the bench at both corners, and T = 5 and 2.5 ns
       have no fixed point. The review's study of 14 sizings and 5 clock shapes on a schematic
       calibrated to the extracted cell found none that works at 2.5 ns, or at 5 ns at ss.
     - high
     - No gate is eased. The diodes moved to the output (F13), and the redrawn cell holds at
       2.5 ns at both corners.
     - The binding row ``qserl_inv_1_function_T2p5`` (no wrong held output at tt or ss at
       c6f45d8). The probe ``benches/clock_shapes/clock_shapes.py`` with
       ``tests/test_clock_shapes.py``, and the cases tests/cases/adiabatic/tt_T2p5 and ss_T2p5.
   * - F11
     - Tests and the Si2 LEF child stopped a run after a number of seconds (120 s in the usher CLI
       and kit tests, 300 s in the LEF child, 600 s in the deck runner, 1800 s in the characteriser
       test), so a slow shared machine could fail a run that the next one passes.
     - low
     - Every time-out in seconds is gone from src/ and tests/. The runs that remain are finite by
       count (one parse, one ngspice deck, one characterisation), and the adiabatic bench already
       stops its held-level iteration after 10 runs. CI's own limit covers a hang.
     - ``tests/test_time_limits.py``: no ``timeout=``, ``TimeoutExpired``, ``signal.alarm`` or shell
       ``timeout N`` under src/ or tests/, and each of those forms planted in a file is found.
   * - F12
     - Six qserl_inv_1 in a chain on one clock pair: four stages hold at tt and two at ss at
       T = 12.5 ns, four at ss even at 25 ns, because each stage starts later in the same ramp.
       With each stage's clocks one phase after the last, all six hold at 12.5 ns at ss.
     - high
     - Cascaded QSERL stages take successive clock phases, four PC/PCB pairs a phase apart
       (*Adiabatic-mode bench*, Cascading QSERL cells, and *QSERL cells*). The bench runs a chain of
       six extracted cells on successive phases and on one pair at every T, and prints the chain's
       errors, the depth that one pair carries, its worst levels, energy, saving and least T. On the
       extracted cell at c6f45d8 one pair carries all six stages at 12.5 ns at both corners.
     - The rows ``qserl_inv_1_chain_T12p5`` (binding, no errors at tt and ss at c6f45d8),
       ``qserl_inv_1_chain_T5``, ``qserl_inv_1_chain_pair_depth_T12p5`` and
       ``qserl_inv_1_chain_saving_T12p5`` (stretch, met at c6f45d8). ``tests/test_adiabatic_chain_deck.py`` (a
       hand-written deck of the chain at tt and 12.5 ns) and ``tests/test_adiabatic_chain.py``
       (frames, depth, worst levels and the energy of six ideal loads).

Findings at the review after the ninth landing
----------------------------------------------

The review after the repairs, usher on the kit's libraries and the chain of qserl_inv_1 had
landed planted 40 random faults in copies of lib/t12 (seed 20261223), drew 30 findings each from
usher's runs on sky130_fd_sc_hd and sky130_fd_sc_hdll and read them against the kit, and screened
diode arrangements and clockings of the chain. It found F13 to F22. F14 and F18 to F21 (two-phase
clocking, the block's two parities, the adder's time, the driven copies on the exchanged pair and
the adder's site count) change a bench or cells that are not built or drawn yet, and stay open with
the locked rows ``t12:spec:qserl_inv_1_chain2_*``, ``t12:spec:qserl_fa_1_*`` and ``t12:routed``.
The rows below are the four that the repairs close and F13, which the redrawn qserl_inv_1 closes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or rule for the part
     - Covered by
   * - F15
     - Of 30 findings drawn from each kit library none was false, but 17 (hd) and 19 (hdll) were
       implant or well departures wholly inside a cell, which no neighbour meets, printed in the
       same words as a departure at an edge.
     - high
     - usher wells holds the nwell form and every implant band only within its reach of the cell's
       outer edges: the largest of the width, spacing and enclosure rules that the tech file lists
       for the layer (``reach``), read from the kit's KLayout decks (1.27 um for nwell, 0.38 um for
       nsdm, psdm and hvtp). A departure wholly farther inside is left to DRC, and a finding names
       the edges that it meets. The nwell form is still compared exactly at the edges, and the tap
       forms, lvtn insets, gate clearance and tap distance are unchanged.
     - The cases of ``tests/test_usher_wells_reach.py`` (tests/cases/wells_reach/): interior
       notches and holes that are clean, notches 0.005 um inside the reach of each edge that are
       findings, notches exactly at the reach that are clean, a notch that reaches the edge,
       ``test_reach_takes_the_largest_rule`` in both orders, ``test_garbled_deck_value`` and
       ``test_reach_rule_unusable`` (exit 2). The fault ``nwell_pulled_back`` in signoff. The kit
       reports at 611b178, whose draws were labelled against each layer's reach: hd, seed 6621, 25
       true and 5 held to a form that the isowell cells do not mean; hdll, seed 6622, 29 true and
       1 held to the ordinary bands at muxb16to1_4's tap column; none false in either. The 289 hd
       and 245 hdll wells findings that the reach removed all lie wholly farther inside than it.
   * - F16
     - A draw of 40 random faults caught 38 at the fault's point. A pin's DIRECTION flipped in the
       LEF passed every command, and so did a VPB port moved to LAYER pwell or a VNB port to LAYER
       nwell.
     - medium
     - usher lefdiff holds each signal pin's DIRECTION to its direction in the library's Liberty
       (``usher.liberty``: t12's committed tt file, the kit's own tt files), and each supply and
       power clock to ``usher.supply_direction`` (INOUT). A pin that the tech file records inside
       nwell must have its well ports on nwell, and one recorded outside on pwell. A tech file
       without a Liberty gives one note, and a named Liberty that cannot be read exits 2.
     - ``test_fault_in_inv_1`` of ``tests/test_usher_lefdiff.py`` (A and Y flipped, VPB on pwell, VNB
       on nwell, each planted in inv_1's committed LEF), the cases ``direction_*``, ``liberty_*``,
       ``vpb_on_pwell`` and ``vnb_on_nwell`` in tests/cases/usher/, ``test_t12_directions`` (no
       finding on t12) and ``test_kit_directions`` (the kit's own departures, listed),
       ``test_no_liberty_recorded`` and ``test_pruned_reads_as_whole``.
   * - F17
     - signoff prints a missed stretch row as a note and refuses a pending row of its own key under
       which nothing fails, so seven measured misses of qserl_inv_1 stood in no pending row.
     - medium
     - Each missed stretch row stands in signoff/pending as ``stretch:ROW`` with its figure at each
       corner and the run that made it, and each stretch row that the cell's bench ran without a
       value has a ``stretch:`` row whose reason begins ``not measured`` (*Adiabatic-mode bench*,
       Stretch rows in the pending list).
     - The ``stretch:qserl_inv_1_*`` rows of signoff/pending, held by the check of F22.
   * - F22
     - Once a cell meets a stretch row, its ``stretch:`` row would stay, and a new cell's missed
       stretch row could go unlisted, because nothing required the row.
     - medium
     - ``python -m t12.stretch``, run by ``make test`` after ``signoff run``, reads report.json, the
       limits file and signoff/pending, and fails with one line for each missing, stale or wrong
       ``stretch:`` row and each figure that is not the run's beyond the rounding of both numbers.
     - ``tests/test_stretch.py``: a row just past its limit with no entry, an entry whose row is met
       (by its figure or by signoff's note of a met row), two corners in both orders for a lower
       and an upper bound, a figure beyond its rounding and one within it, an entry for a row that
       does not exist and for a binding row, and a missing, garbled or incomplete report or note,
       each exit 2 with one line.
   * - F13
     - qserl_inv_1 with its diodes at the clocks failed adiabatic mode at ss and 25 C, and its chain
       saved 42% at 12.5 ns.
     - high
     - The diodes sit between the logic pair and Y.
     - tests/cases/adiabatic_cold/ and signoff's spec rows.
