# usher on the kit's sky130_fd_sc_hdll library

`usher all` at commit 611b178 reports 123 findings in 84 of the 332 cells of the kit's
sky130_fd_sc_hdll library: 29 from lefdiff and 94 from wells, none from grid or rails. Of 30
findings drawn at random and read against the kit's GDS, LEF and typical Liberty by a script that
does not import usher, 29 are true as stated and 1 holds the tap column inside muxb16to1_4 to the
ordinary bands, a convention that the library does not mean there. None is false. The run takes a
median 12.9 s on one processor.

## Library and tech file

The library lies under `$PDK_ROOT/sky130_fd_sc_hdll`, with one GDS
(gds/sky130_fd_sc_hdll.gds) and one merged LEF (lef/sky130_fd_sc_hdll_merged.lef) of 332 macros,
all of class CORE (315 plain, 9 SPACER, 4 WELLTAP and 4 ANTENNACELL). The GDS has only two
top-level layouts, sky130_fd_sc_hdll__tap, a 2,064 um gallery of 657 instances, and
sky130_fd_sc_hdll__muxb, and every macro is a cell under them. tech/sky130_fd_sc_hdll.toml gives
each number's source:

- The site is unithd (0.46 by 2.72 um), which every macro names. The merged LEF has no technology
  section, so the site comes from the kit's sky130_fd_sc_hd technology LEF. The tracks come from
  libs.tech/openlane/sky130_fd_sc_hdll/tracks.info, the same as hd's.
- The forms are those that most of the 328 one-row cells draw. nwell starts at y = 1.305 um in
  314 cells, the nsdm band (314 cells) and the psdm band (230 cells) run 0.19 um past the cell
  edge, and hvtp starts at 1.25 um in 326. The met1 rails are drawn in all 328.
- Each form is held within its reach of the cell's edges, the largest of the rules that the tech
  file lists for the layer, read from the kit's KLayout decks: 1.27 um for nwell and 0.38 um for
  nsdm, psdm and hvtp, as in hd's tech file.
- The tap-cell form is what the four CORE WELLTAP cells draw (tap_1, tapvgnd_1, tapvgnd2_1 and
  tapvpwrvgnd_1), the same as hd's.
- The tap pitch comes from OpenROAD 26Q2 on this machine. hdll has no platform in the flow
  scripts, so the run read the kit's technology LEF and the hdll LEF, placed a few hdll cells on
  unithd rows, and ran `tapcell -distance 13` (`FP_TAPCELL_DIST` of the kit's OpenLane
  configuration) with tapvpwrvgnd_1 and the endcap decap_3. It put a tap every 25.76 um (56
  sites) in each row, alternate rows shifted by 12.88 um. hd's tech file now records the same
  25.76 and 12.88 um from the same `FP_TAPCELL_DIST` 13. There, `tapcell -distance 13` on hd's
  unithd rows put the taps at 17.94, 43.70, 69.46 and 95.22 um, and those of alternate rows at
  30.82 um.
- The supply pins are VPWR and VPB (USE POWER) and VGND and VNB (USE GROUND), the only supplies
  that the LEF marks. Every supply is held to DIRECTION INOUT, which 1,306 of the 1,323 supply
  pins carry.
- Pin directions are held to the kit's typical Liberty, nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz,
  which usher reads gzipped.
- Every cell draws 236/0 at its LEF SIZE, so 236/0 is the first boundary source. No cell draws
  235/4.

Four cells are two rows tall, muxb8to1_4 and muxb16to1_1, _2 and _4, each with VGND at its top
and bottom edges and VPWR in the middle. usher holds each of their rows to the forms in its own
orientation.

## Run

```
build/venv/bin/usher all $PDK_ROOT/sky130_fd_sc_hdll --tech tech/sky130_fd_sc_hdll.toml --report /tmp/ks2/hdll.txt
```

The run was made at commit 611b178, with PDK_ROOT at /opt/pdk. src/usher and tech/ had no change
against that commit. The command exits 1 and prints these notes before the findings:

```
cells: 2 top-level layouts of gds/sky130_fd_sc_hdll.gds have no LEF macro and were left out: sky130_fd_sc_hdll__muxb, sky130_fd_sc_hdll__tap
gdstk fallback: this library keeps no build record
grid: the tech file records no pin tracks, so signal pins were not checked on tracks
tap distance: the farthest diffusion lies 12.88 um from a tap contact, in sky130_fd_sc_hdll__a211o_1 (LU.2, taps every 25.76 um)
wells: the tech file records no gate clearance, so gates were not checked
wells: the tech file records no threshold layer for clamp diodes, so diode-connected gates were not checked
rails: this library has no power clocks to check
```

## Findings

A piece that is not a rectangle is one finding for each of its rectangles. A finding against the
nwell form or a band ends with the edges that its rectangle comes nearer to than the layer's
reach, for example "; within the 1.27 um reach of the left and top edges".

| check | kind | findings | reads as |
|---|---|---|---|
| lefdiff | supply pin with DIRECTION INPUT, where the tech file records INOUT | 17 | true |
| lefdiff | label lies outside its pin's port | 7 | true |
| lefdiff | metal under no port is not covered by OBS | 2 | true |
| lefdiff | supply pin without USE (VPB of clkbuf_1) | 1 | true |
| lefdiff | label names no LEF pin (VNB of clkbuf_1) | 1 | true |
| lefdiff | the Liberty names a pin that the LEF lacks (VNB of clkbuf_1) | 1 | true |
| wells | psdm is missing from its band, near an edge | 78 | true |
| wells | a cell does not fit between the taps | 6 | true |
| wells | nwell is missing, near an edge | 3 | true |
| wells | nwell lies outside its form, near an edge | 3 | true |
| wells | nsdm is missing from its band, near an edge | 2 | held to the bands at the tap column of muxb16to1_4 |
| wells | psdm lies outside its band, near an edge | 2 | held to the bands at the tap column of muxb16to1_4 |
| grid, rails | | 0 | |
| all | | 123 | |

The 17 supply findings are VPWR and VGND of diode_2, diode_4, diode_6, diode_8, probe_p_8,
probec_p_8, tapvgnd_1 and tapvgnd2_1, and VPB of clkbuf_1. clkbuf_1 also lacks a LEF pin VNB,
which its Liberty cell names as a pg_pin and its layout labels. No signal pin has a DIRECTION
finding. No VPB port lies on pwell and no VNB port on nwell, so the
well-port check has no finding.

Four findings in muxb16to1_4 lie at the tap column that the cell draws in its middle (x = 25.76 to
26.22 um). There nsdm and psdm swap in both rows exactly as the tapvpwrvgnd_1 cell draws them, and
at the top and bottom edges the swap comes within 0.19 um of the edge. The cell is CORE in the LEF,
so it is held to the ordinary bands, which the library does not mean at its own taps. They are
listed here as held to a convention that the library never meant. The six cells that do not fit
between taps are muxb4to1_4 and muxb8to1_2 (25.76 um, one row), which leave no room for a one-site
tap in a 25.76 um pitch, and the four two-row muxb cells (17.02 to 51.98 um), which must clear the
taps of both rows, shifted by 12.88 um, so that at most 12.42 um lies free. They are true of the
pitch that the kit's own flow configuration gives.

Against the run at d290b0b (350 findings), 245 wells findings are gone and 18 lefdiff findings are
new. The d290b0b figures come from a run of that commit's src and tech trees on this machine, which
gave the same 350 findings as the earlier report. Findings were matched by check, cell, point and
message, less the reach clause.

| change | findings | cause |
|---|---|---|
| psdm is missing from its band | -223 (18 in muxb16to1_4, 2 of them at its tap column) | wholly farther inside than 0.38 um, the nearest 0.395 um from an edge |
| nsdm lies outside its band | -12 (2 at the tap column of muxb16to1_4) | wholly farther inside than 0.38 um, the nearest 0.94 um from an edge |
| nwell is missing | -8 | wholly farther inside than 1.27 um, the nearest 1.285 um from an edge |
| hvtp is missing from its band | -2 | wholly farther inside than 0.38 um, the nearest 0.705 um from an edge |
| supply pin DIRECTION | +17 | the new DIRECTION check |
| a Liberty pin that the LEF lacks | +1 | the new DIRECTION check |
| all | 350 to 123 | |

The distances of all 245 findings that are gone were read from the kit's boundary layers and LEF
SIZE. The tap pitch of hdll did not change, so the six cells that do not fit are the same.

## Sampled findings

The draw is 30 findings with seed 6622, at least 5 from each check that has findings, made by
`benches/kit_sample/sample_findings.py` on the JSON report of the run above:

```
build/venv/bin/python benches/kit_sample/sample_findings.py /tmp/ks2/hdll.json --gds $L/gds/sky130_fd_sc_hdll.gds --lef $L/lef/sky130_fd_sc_hdll_merged.lef --liberty $L/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz --seed 6622 --count 30 --per-check 5
```

with L the library folder. The script reads the GDS with klayout.db and the LEF and Liberty as
text, and imports neither usher nor t12. It prints the reading column and gave a reading for every
drawn finding. For a wells form finding it gives how far the box stays inside each outer edge of
the cell's drawn boundary and of its LEF SIZE, below 0 where the box runs past the edge, and names
the edges nearer than the reach that the message states. The verdict column was labelled by
reading each record against the reading and the kit's layout: true (the departure is real and, for
a wells form finding, comes within the layer's reach of an edge), held to a convention that the
library never meant, or false. Cell names are given without the sky130_fd_sc_hdll__ prefix, and
the message column leaves out the form text and the rows clause.

| # | check | cell | point | message (form text cut) | reading | verdict |
|---|---|---|---|---|---|---|
| 1 | lefdiff | diode_4 | (0.92, 0) | supply pin VGND has DIRECTION INPUT in the LEF, where the tech file records DIRECTION INOUT | LEF pin VGND DIRECTION INPUT, USE GROUND, not the recorded INOUT; Liberty pg_pin VGND, pg_type primary_ground | true |
| 2 | lefdiff | diode_4 | (0.92, 2.72) | supply pin VPWR has DIRECTION INPUT in the LEF, where the tech file records DIRECTION INOUT | LEF pin VPWR DIRECTION INPUT, USE POWER, not the recorded INOUT; Liberty pg_pin VPWR, pg_type primary_power | true |
| 3 | lefdiff | diode_8 | (1.84, 0) | supply pin VGND has DIRECTION INPUT in the LEF, where the tech file records DIRECTION INOUT | LEF pin VGND DIRECTION INPUT, USE GROUND, not the recorded INOUT; Liberty pg_pin VGND, pg_type primary_ground | true |
| 4 | lefdiff | probe_p_8 | (2.99, 0) | supply pin VGND has DIRECTION INPUT in the LEF, where the tech file records DIRECTION INOUT | LEF pin VGND DIRECTION INPUT, USE GROUND, not the recorded INOUT; Liberty pg_pin VGND, pg_type primary_ground | true |
| 5 | lefdiff | probec_p_8 | (0.23, 0) | label VGND on li1 lies outside the met5 port of VGND | a li1 label VGND lies at the point (1 in the cell); point outside the met5 port of VGND (3 shapes) | true |
| 6 | lefdiff | probec_p_8 | (0.23, 0) | label VGND on met1 lies outside the met5 port of VGND | a met1 label VGND lies at the point (1 in the cell); point outside the met5 port of VGND (3 shapes) | true |
| 7 | lefdiff | sedfxbp_2 | (1.48, 0) | label VNB on pwell lies outside the pwell port of VNB | a pwell label VNB lies at the point (3 in the cell); point outside the pwell port of VNB (7 shapes) | true |
| 8 | lefdiff | tapvgnd2_1 | (0.23, 0) | supply pin VGND has DIRECTION INPUT in the LEF, where the tech file records DIRECTION INOUT | LEF pin VGND DIRECTION INPUT, USE GROUND, not the recorded INOUT; the Liberty holds no cell sky130_fd_sc_hdll__tapvgnd2_1 | true |
| 9 | lefdiff | tapvgnd_1 | (0.23, 0) | supply pin VGND has DIRECTION INPUT in the LEF, where the tech file records DIRECTION INOUT | LEF pin VGND DIRECTION INPUT, USE GROUND, not the recorded INOUT; the Liberty holds no cell sky130_fd_sc_hdll__tapvgnd_1 | true |
| 10 | lefdiff | tapvgnd_1 | (0.23, 2.72) | supply pin VPWR has DIRECTION INPUT in the LEF, where the tech file records DIRECTION INOUT | LEF pin VPWR DIRECTION INPUT, USE POWER, not the recorded INOUT; the Liberty holds no cell sky130_fd_sc_hdll__tapvgnd_1 | true |
| 11 | wells | a21boi_1 | (0.5225, 1.54) | psdm is missing over (0, 1.355)-(1.045, 1.725); within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 2.175, bottom 1.355, top 0.995 um; nearer than 0.38 um to the left edge | true |
| 12 | wells | a32oi_2 | (-0.1925, 2.1075) | nwell lies outside its recorded form over (-0.195, 1.305)-(-0.19, 2.91); within the 1.27 um reach of the left and top edges | nwell covers 100% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left -0.195, right 6.63, bottom 1.305, top -0.19 um; nearer than 1.27 um to the left and top edges | true |
| 13 | wells | and3b_1 | (1.9075, 2.3175) | psdm is missing over (1.35, 2.105)-(2.465, 2.53); within the 0.38 um reach of the top edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 1.35, right 1.215, bottom 2.105, top 0.19 um; nearer than 0.38 um to the top edge | true |
| 14 | wells | clkmux2_2 | (4.0325, 1.385) | psdm is missing over (3.005, 1.355)-(5.06, 1.415); within the 0.38 um reach of the right edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 3.005, right 0, bottom 1.355, top 1.305 um; nearer than 0.38 um to the right edge | true |
| 15 | wells | decap_3 | (0.69, 1.42) | psdm is missing over (0, 1.355)-(1.38, 1.485); within the 0.38 um reach of the left and right edges | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 0, bottom 1.355, top 1.235 um; nearer than 0.38 um to the left and right edges | true |
| 16 | wells | decap_4 | (0.92, 1.42) | psdm is missing over (0, 1.355)-(1.84, 1.485); within the 0.38 um reach of the left and right edges | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 0, bottom 1.355, top 1.235 um; nearer than 0.38 um to the left and right edges | true |
| 17 | wells | decap_8 | (1.84, 1.42) | psdm is missing over (0, 1.355)-(3.68, 1.485); within the 0.38 um reach of the left and right edges | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 0, bottom 1.355, top 1.235 um; nearer than 0.38 um to the left and right edges | true |
| 18 | wells | dfstp_4 | (0.72, 1.6) | psdm is missing over (0, 1.515)-(1.44, 1.685), rectangle 2 of 3 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 10.52, bottom 1.515, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 19 | wells | dlrtn_4 | (2.15, 1.52) | psdm is missing over (0, 1.355)-(4.3, 1.685), rectangle 1 of 3 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 3.52, bottom 1.355, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 20 | wells | dlrtp_1 | (2.15, 1.52) | psdm is missing over (0, 1.355)-(4.3, 1.685), rectangle 1 of 3 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 2.14, bottom 1.355, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 21 | wells | dlrtp_2 | (2.15, 1.52) | psdm is missing over (0, 1.355)-(4.3, 1.685), rectangle 1 of 3 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 2.6, bottom 1.355, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 22 | wells | dlxtn_2 | (2.2475, 1.52) | psdm is missing over (0, 1.355)-(4.495, 1.685), rectangle 1 of 3 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 1.945, bottom 1.355, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 23 | wells | muxb16to1_1 | (17.02, 0) | a cell 17.02 um wide does not fit between taps 25.76 um apart in each of its 2 rows, alternate rows shifted by 12.88 um | LEF SIZE 17.02 x 5.44 um, 2 rows; the widest gap between one-site taps is 12.42 um, so the cell does not fit | true |
| 24 | wells | muxb16to1_4 | (25.99, 4.8375) | nsdm is missing over (25.76, 4.425)-(26.22, 5.25); within the 0.38 um reach of the top edge | nsdm covers 0% of the box; point inside; box in row 1; in from the edges of 236/0 and the LEF SIZE: left 25.76, right 25.76, bottom 4.425, top 0.19 um; nearer than 0.38 um to the top edge | convention: the cell's own tap column held to the ordinary bands |
| 25 | wells | muxb16to1_4 | (51.98, 0) | a cell 51.98 um wide does not fit between taps 25.76 um apart in each of its 2 rows, alternate rows shifted by 12.88 um | LEF SIZE 51.98 x 5.44 um, 2 rows; the widest gap between one-site taps is 12.42 um, so the cell does not fit | true |
| 26 | wells | nand4_4 | (8.9275, 2.1075) | nwell is missing over (8.925, 1.305)-(8.93, 2.91); within the 1.27 um reach of the right and top edges | nwell covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 8.925, right -0.19, bottom 1.305, top -0.19 um; nearer than 1.27 um to the right and top edges | true |
| 27 | wells | or3b_1 | (1.8525, 2.27) | psdm is missing over (1.29, 2.035)-(2.415, 2.505); within the 0.38 um reach of the top edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 1.29, right 1.265, bottom 2.035, top 0.215 um; nearer than 0.38 um to the top edge | true |
| 28 | wells | sdfbbp_1 | (3.3325, 1.6) | psdm is missing over (0, 1.515)-(6.665, 1.685), rectangle 3 of 5 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 8.975, bottom 1.515, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 29 | wells | sdfrbp_2 | (8.095, 1.3575) | psdm is missing over (1.47, 1.355)-(14.72, 1.36), rectangle 1 of 6 of one piece; within the 0.38 um reach of the right edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 1.47, right 0, bottom 1.355, top 1.36 um; nearer than 0.38 um to the right edge | true |
| 30 | wells | sdfxbp_1 | (4.48, 1.48) | psdm is missing over (0, 1.355)-(8.96, 1.605), rectangle 1 of 5 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 3, bottom 1.355, top 1.115 um; nearer than 0.38 um to the left edge | true |

| verdict | findings |
|---|---|
| true | 29 |
| held to a convention the library never meant | 1 |
| false | 0 |

Row 24 is the top end of muxb16to1_4's tap column. Rows 12 and 26 are nwell edges 5 nm off the
recorded 0.19 um overhang (0.195 um past the left edge in a32oi_2, 0.185 um past the right edge in
nand4_4). In the earlier draw with seed 4412 on the run at d290b0b, 12 of the 20 findings lay
wholly farther inside than their reach (9 psdm holes, 2 nwell notches and the hvtp hole of
diode_6), and they are no longer findings.

## Time

The machine has 8 processors (nproc), an Intel Xeon at 2.00 GHz, and 24 GiB. The figures at
d290b0b in the earlier report were taken on an AMD EPYC and are not compared here. The figures
below are whole-process figures from one warm-up and five counted runs of the command above,
pinned to one processor that no other job of ours used. They were taken at 269af86, whose
src/usher and tech/ are those of 611b178.

| figure | min | median | max |
|---|---|---|---|
| user s | 7.689 | 12.569 | 14.161 |
| sys s | 0.220 | 0.308 | 0.356 |
| wall s | 7.928 | 12.933 | 14.527 |
| peak MiB | 183.4 | 183.5 | 183.6 |

The spread of 6.6 s shows a noisy machine, so the median is the figure to quote.

## What was not read

The kit's ff and ss Liberty corners and its Verilog and SPICE views were not read, and no DRC or LVS
was run. Only the 30 drawn findings were labelled by reading. The counts by kind above come from the
messages. A run of the sampler over all 123 findings, not a draw, gave a reading for each, and for
each of the 88 findings against the nwell form or a band the edges nearer than the reach were those
that the message names. The muxb16to1_4 tap column was read against the GDS and the tapvpwrvgnd_1
cell, and the six cells that do not fit against their LEF SIZE. The kinds were not otherwise read again. `usher pins` and `usher abut` are not
built yet.
