# usher on the kit's sky130_fd_sc_hd library

`usher all` at commit 611b178 reports 322 findings in 117 of the 445 cells of the kit's
sky130_fd_sc_hd library: 1 from grid, 36 from lefdiff and 285 from wells, none from rails. Of 30
findings drawn at random and read against the kit's GDS, LEF and typical Liberty by a script that
does not import usher, 25 are true as stated and 5 hold the two-row isowell cells to forms that
those cells do not mean. None is false. The run takes a median 11.2 s on one processor, under the
goal of 15 s.

This report takes the place of the report of the same title that described the run at d290b0b,
which had itself replaced "usher grid and lefdiff on the kit's sky130_fd_sc_hd library" and "usher
wells and rails on the kit's sky130_fd_sc_hd library" (runs at 31a159d and fce878f).

## Run

```
build/venv/bin/usher all $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd --tech tech/sky130_fd_sc_hd.toml --report /tmp/ks2/hd.txt
```

The run was made at commit 611b178, with PDK_ROOT at /opt/pdk. src/usher and tech/ had no change
against that commit. usher read the kit's merged GDS, its two merged LEF files (sky130_fd_sc_hd and
sky130_ef_sc_hd) and, for pin directions, the kit's typical Liberty
lib/sky130_fd_sc_hd__tt_025C_1v80.lib. The cells are the 445 LEF macros: 437 in the hd LEF (416
CORE, 11 CORE WELLTAP, 9 CORE SPACER and 1 CORE ANTENNACELL) and 8 in the ef LEF (CORE SPACER).
Every macro has a layout. The command exits 1 and prints these notes before the findings:

```
cells: 1 top-level layouts of gds/sky130_fd_sc_hd.gds have no LEF macro and were left out: sky130_ef_sc_hd__fill_2
gdstk fallback: this library keeps no build record
grid: the tech file records no pin tracks, so signal pins were not checked on tracks
tap distance: the farthest diffusion lies 12.88 um from a tap contact, in sky130_ef_sc_hd__decap_12 (LU.2, taps every 25.76 um)
wells: the tech file records no gate clearance, so gates were not checked
wells: the tech file records no threshold layer for clamp diodes, so diode-connected gates were not checked
rails: this library has no power clocks to check
```

The tap distance note gives 12.88 um and taps every 25.76 um, where the run at d290b0b gave
13.8 um and 27.6 um, because the tech file now takes the kit's own tap pitch (`FP_TAPCELL_DIST`
13 of the kit's OpenLane configuration).

## Findings

Kinds are the run's messages with cell names and numbers taken out. A piece that is not a
rectangle is one finding for each of its rectangles. A finding against the nwell form or a band
ends with the edges that its rectangle comes nearer to than the layer's reach (1.27 um for nwell,
0.38 um for nsdm, psdm and hvtp), for example "; within the 0.38 um reach of the left edge".

| check | kind | findings | reads as |
|---|---|---|---|
| grid | vertices off the 0.005 um grid | 1 | true |
| lefdiff | label lies outside its pin's port | 18 | true |
| lefdiff | metal under no port is not covered by OBS | 2 | true |
| lefdiff | supply pin with no DIRECTION, where the tech file records INOUT | 16 | true, VPWR and VGND of the eight ef decap and fill cells |
| wells | psdm is missing from its band, near an edge | 147 | true, but 1 of them is in lpflow_lsbuf_lh_isowell_4 |
| wells | nwell is missing, near an edge | 12 | true, but 10 of them are in the isowell cells |
| wells | nsdm or psdm against the tap-cell form | 126 | held to the one-row tap form, all in the six isowell tap cells |
| rails | | 0 | |
| all | | 322 | |

Of the 147 psdm findings, 95 name the left edge alone, 7 the right edge alone, 18 the top edge
alone, 26 both side edges and 1 the left, right and top edges. The other 1,777 supply pins of the
two LEF files are DIRECTION INOUT, as the tech file records. The Liberty holds none of the eight ef
cells, so their supplies are judged against the tech file only. No VPB port lies on pwell and no
VNB port on nwell, so the well-port check has no finding.

The seven isowell cells hold 137 of the findings. Six of them are CORE WELLTAP in the LEF, so they
are held to the tap-cell form that the tech file records from the one-row tap cells (tap_1, tap_2,
tapvgnd_1, tapvgnd2_1 and tapvpwrvgnd_1), and lpflow_lsbuf_lh_isowell_4 to the ordinary bands.
These level shifters split the nwell into islands and tap each island on purpose, so no recorded
form describes them. Their findings are true of the recorded forms and are listed here as held to
a convention that the library does not mean for them. A tap cell is held to the tap-cell form over
its whole width, with no reach, so 66 of the 126 tap-form findings lie wholly more than 0.38 um
inside the cell's edges.

Against the run at d290b0b (595 findings), 289 wells findings are gone and 16 lefdiff findings are
new. The d290b0b figures come from a run of that commit's src and tech trees on this machine, which
gave the same 595 findings as the earlier report. Findings were matched by check, cell, point and
message, less the reach clause.

| change | findings | cause |
|---|---|---|
| psdm is missing from its band | -254 (4 in isowell cells) | wholly farther inside than 0.38 um, the nearest 0.395 um from an edge |
| nwell is missing | -18 (7 in isowell cells) | wholly farther inside than 1.27 um, the nearest 1.285 um from an edge |
| nsdm lies outside its band | -17 (2 in isowell cells) | wholly farther inside than 0.38 um, the nearest 1.015 um from an edge |
| supply pin DIRECTION | +16 | the new DIRECTION check |
| tap pitch 25.76 um | 0 | the note only |
| all | 595 to 322 | |

The distances of all 289 findings that are gone were read from the kit's boundary layers and LEF
SIZE. The pitch moves no finding, because no hd cell is wider than 16.56 um
(lpflow_isobufsrc_16) and the two-row isowell cells are 7.36 um wide. Each fits in the 25.3 um
that one-site taps 25.76 um apart leave in a row, and in the 12.42 um left where the taps of two
rows are shifted by 12.88 um.

## Sampled findings

The draw is 30 findings with seed 6621, at least 5 from each check that has findings (grid has
only one), made by `benches/kit_sample/sample_findings.py` on the JSON report of the run above:

```
build/venv/bin/python benches/kit_sample/sample_findings.py /tmp/ks2/hd.json --gds $K/gds/sky130_fd_sc_hd.gds --lef $K/lef/sky130_fd_sc_hd.lef --lef $K/lef/sky130_ef_sc_hd.lef --liberty $K/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --seed 6621 --count 30 --per-check 5
```

with K the kit library folder. The script reads the GDS with klayout.db and the LEF and Liberty as
text, and imports neither usher nor t12. It prints the reading column and gave a reading for every
drawn finding. For a wells form finding it gives how far the box stays inside each outer edge of
the cell's drawn boundary and of its LEF SIZE, below 0 where the box runs past the edge, and names
the edges nearer than the reach that the message states. The verdict column was labelled by
reading each record against the reading and the kit's layout: true (the departure is real and, for
a wells form finding, comes within the layer's reach of an edge), held to a convention that the
library never meant, or false. Cell names are given without the sky130_fd_sc_hd__ prefix, and the
message column leaves out the form text and the rows clause.

| # | check | cell | point | message (form text cut) | reading | verdict |
|---|---|---|---|---|---|---|
| 1 | grid | a2111oi_1 | (1.975, -0.067) | 4 vertices of layer 122/16 off the 0.005 um grid, this one y by 0.002 um | 4 of 8 vertices of 122/16 off the 0.005 um grid; one at the point, off in y by 0.002 um, the first by x then y | true |
| 2 | lefdiff | sky130_ef_sc_hd__fill_4 | (0.92, 0) | supply pin VGND has no DIRECTION in the LEF, where the tech file records DIRECTION INOUT | LEF pin VGND no DIRECTION, USE GROUND, not the recorded INOUT; the Liberty holds no cell sky130_ef_sc_hd__fill_4 | true |
| 3 | lefdiff | sky130_ef_sc_hd__fill_4 | (0.92, 2.72) | supply pin VPWR has no DIRECTION in the LEF, where the tech file records DIRECTION INOUT | LEF pin VPWR no DIRECTION, USE POWER, not the recorded INOUT; the Liberty holds no cell sky130_ef_sc_hd__fill_4 | true |
| 4 | lefdiff | dfrtp_4 | (7.49, 1.19) | label RESET_B on li1 lies outside the met1 port of RESET_B | a li1 label RESET_B lies at the point (2 in the cell); point outside the met1 port of RESET_B (6 shapes) | true |
| 5 | lefdiff | dlclkp_1 | (0.23, 1.53) | label CLK on li1 lies outside the met1 port of CLK | a li1 label CLK lies at the point (1 in the cell); point outside the met1 port of CLK (5 shapes) | true |
| 6 | lefdiff | mux4_4 | (0.23, 1.19) | label S0 on li1 lies outside the met1 port of S0 | a li1 label S0 lies at the point (2 in the cell); point outside the met1 port of S0 (7 shapes) | true |
| 7 | lefdiff | probec_p_8 | (0.23, 0) | label VGND on met1 lies outside the met3/met4/met5 port of VGND | a met1 label VGND lies at the point (1 in the cell); point outside the met3/met4/met5 port of VGND (5 shapes) | true |
| 8 | wells | a222oi_1 | (1.84, 1.3575) | psdm is missing over (0, 1.355)-(3.68, 1.36); within the 0.38 um reach of the left and right edges | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 0, bottom 1.355, top 1.36 um; nearer than 0.38 um to the left and right edges | true |
| 9 | wells | dfrtn_1 | (2.4425, 1.6) | psdm is missing over (0, 1.515)-(4.885, 1.685), rectangle 2 of 4 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 4.315, bottom 1.515, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 10 | wells | dfrtp_2 | (2.4425, 1.6) | psdm is missing over (0, 1.515)-(4.885, 1.685), rectangle 2 of 4 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 4.775, bottom 1.515, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 11 | wells | dfrtp_2 | (4.0775, 1.435) | psdm is missing over (0, 1.355)-(8.155, 1.515), rectangle 1 of 4 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 1.505, bottom 1.355, top 1.205 um; nearer than 0.38 um to the left edge | true |
| 12 | wells | dfstp_2 | (0.67, 1.6) | psdm is missing over (0, 1.515)-(1.34, 1.685), rectangle 2 of 3 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 8.32, bottom 1.515, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 13 | wells | dfxtp_2 | (2.965, 1.48) | psdm is missing over (0, 1.355)-(5.93, 1.605), rectangle 1 of 4 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 1.89, bottom 1.355, top 1.115 um; nearer than 0.38 um to the left edge | true |
| 14 | wells | lpflow_clkbufkapwr_1 | (0.69, 1.3875) | psdm is missing over (0, 1.355)-(1.38, 1.42); within the 0.38 um reach of the left and right edges | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 0, bottom 1.355, top 1.3 um; nearer than 0.38 um to the left and right edges | true |
| 15 | wells | lpflow_inputiso1n_1 | (1.125, 2.265) | psdm is missing over (0.615, 2.035)-(1.635, 2.495); within the 0.38 um reach of the top edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0.615, right 1.125, bottom 2.035, top 0.225 um; nearer than 0.38 um to the top edge | true |
| 16 | wells | lpflow_lsbuf_lh_hl_isowell_tap_2 | (1.4625, 1.4) | psdm lies outside its recorded form over (0, 1.355)-(2.925, 1.445), rectangle 1 of 5 of one piece | psdm covers 100% of the box; point inside; box in row 0; in from the edges of 81/4 and the LEF SIZE: left 0, right 3.515, bottom 1.355, top 3.995 um | convention: an isowell tap cell held to the one-row tap form |
| 17 | wells | lpflow_lsbuf_lh_hl_isowell_tap_4 | (1.4625, 1.4) | psdm lies outside its recorded form over (0, 1.355)-(2.925, 1.445), rectangle 1 of 5 of one piece | psdm covers 100% of the box; point inside; box in row 0; in from the edges of 81/4 and the LEF SIZE: left 0, right 4.435, bottom 1.355, top 3.995 um | convention: an isowell tap cell held to the one-row tap form |
| 18 | wells | lpflow_lsbuf_lh_isowell_tap_1 | (4.8825, 1.4) | psdm lies outside its recorded form over (3.325, 1.355)-(6.44, 1.445), rectangle 2 of 5 of one piece | psdm covers 100% of the box; point inside; box in row 0; in from the edges of 81/4 and the LEF SIZE: left 3.325, right 0, bottom 1.355, top 3.995 um | convention: an isowell tap cell held to the one-row tap form |
| 19 | wells | lpflow_lsbuf_lh_isowell_tap_2 | (1.19, 3.4975) | psdm lies outside its recorded form over (0.46, 2.91)-(1.92, 4.085) | psdm covers 100% of the box; point inside; box in row 1; in from the edges of 81/4 and the LEF SIZE: left 0.46, right 4.52, bottom 2.91, top 1.355 um | convention: an isowell tap cell held to the one-row tap form |
| 20 | wells | lpflow_lsbuf_lh_isowell_tap_2 | (1.285, 2.72) | nwell is missing over (0.65, 1.305)-(1.92, 4.135); within the 1.27 um reach of the left edge | nwell covers 0% of the box; point inside; box across rows 0 to 1; in from the edges of 81/4 and the LEF SIZE: left 0.65, right 4.52, bottom 1.305, top 1.305 um; nearer than 1.27 um to the left edge | convention: the nwell islands of an isowell cell held to the one-row nwell form |
| 21 | wells | macro_sparecell | (6.67, 1.9425) | psdm is missing over (5.98, 1.355)-(7.36, 2.53); within the 0.38 um reach of the top edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 5.98, right 5.98, bottom 1.355, top 0.19 um; nearer than 0.38 um to the top edge | true |
| 22 | wells | mux4_2 | (3.4225, 1.4025) | psdm is missing over (0, 1.355)-(6.845, 1.45), rectangle 1 of 6 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 1.435, bottom 1.355, top 1.27 um; nearer than 0.38 um to the left edge | true |
| 23 | wells | nand4bb_2 | (0.79, 1.645) | psdm is missing over (0, 1.355)-(1.58, 1.935); within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 4.4, bottom 1.355, top 0.785 um; nearer than 0.38 um to the left edge | true |
| 24 | wells | o21ai_0 | (1.6225, 1.645) | psdm is missing over (1.405, 1.575)-(1.84, 1.715), rectangle 2 of 2 of one piece; within the 0.38 um reach of the right edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 1.405, right 0, bottom 1.575, top 1.005 um; nearer than 0.38 um to the right edge | true |
| 25 | wells | or4_2 | (1.3275, 2.265) | psdm is missing over (0.845, 2.035)-(1.81, 2.495); within the 0.38 um reach of the top edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0.845, right 1.41, bottom 2.035, top 0.225 um; nearer than 0.38 um to the top edge | true |
| 26 | wells | or4b_2 | (2.61, 2.265) | psdm is missing over (1.92, 2.035)-(3.3, 2.495); within the 0.38 um reach of the top edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 1.92, right 0.38, bottom 2.035, top 0.225 um; nearer than 0.38 um to the top edge | true |
| 27 | wells | or4bb_2 | (2.8375, 2.2825) | psdm is missing over (2.465, 2.035)-(3.21, 2.53); within the 0.38 um reach of the top edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 2.465, right 1.39, bottom 2.035, top 0.19 um; nearer than 0.38 um to the top edge | true |
| 28 | wells | sdfbbn_2 | (5.995, 1.365) | psdm is missing over (0, 1.355)-(11.99, 1.375), rectangle 1 of 5 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 3.19, bottom 1.355, top 1.345 um; nearer than 0.38 um to the left edge | true |
| 29 | wells | sdfxtp_1 | (2.685, 1.645) | psdm is missing over (0, 1.605)-(5.37, 1.685), rectangle 2 of 5 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 4.29, bottom 1.605, top 1.035 um; nearer than 0.38 um to the left edge | true |
| 30 | wells | sdfxtp_4 | (4.115, 1.48) | psdm is missing over (0, 1.355)-(8.23, 1.605), rectangle 1 of 5 of one piece; within the 0.38 um reach of the left edge | psdm covers 0% of the box; point inside; in from the edges of 236/0 and the LEF SIZE: left 0, right 2.81, bottom 1.355, top 1.115 um; nearer than 0.38 um to the left edge | true |

| verdict | findings |
|---|---|
| true | 25 |
| held to a convention the library never meant | 5 |
| false | 0 |

Rows 16 to 20 are the isowell cells. Row 19 lies at least 0.46 um inside every edge and is still a
finding, because the tap-cell form is held without a reach. Row 26 (or4b_2) stops exactly 0.38 um
from the right edge, so it names the top edge alone, as the reach is measured. Row 21 is the conb_1
inside macro_sparecell, which draws no psdm below y = 2.53 um, as conb_1 itself does.

In the earlier draw with seed 4411 on the run at d290b0b, 8 of the 30 findings lay wholly farther
inside than their reach (7 psdm holes and 1 piece of nsdm), and they are no longer findings. The isowell findings remain, because no form of the tech file fits a cell that isolates
its wells.

## Time

The machine has 8 processors (nproc), an Intel Xeon at 2.00 GHz, and 24 GiB. The figures at
d290b0b in the report that this one replaces were taken on an AMD EPYC and are not compared here.
The figures below are whole-process figures from one warm-up and five counted runs of the command
above, pinned to one processor that no other job of ours used, since usher runs in one process.
They were taken at 269af86, whose src/usher and tech/ are those of 611b178.

| figure | min | median | max |
|---|---|---|---|
| user s | 9.101 | 10.927 | 12.730 |
| sys s | 0.204 | 0.248 | 0.368 |
| wall s | 9.387 | 11.157 | 12.973 |
| peak MiB | 180.0 | 180.2 | 180.3 |

The median of 11.2 s and the slowest run (13.0 s) both meet the goal of 15 s. The spread of 3.6 s
shows a noisy machine. A second call ran the same command and d290b0b's usher (its src and tech
exported to a folder outside the checkout) in turn, five pairs on that processor. The median wall
time was 9.09 s against 7.33 s, a ratio of 1.46 (0.88 to 1.90 over the pairs), and the peak memory
180.0 MiB against 104.0 MiB. Most of the rise is the Liberty read, which took a median 4.97 s wall
(2.93 to 5.23 s) in a process that only reads hd's Liberty through usher's liberty module, at
611b178, in a call made while another job shared the machine.

## What was not read

The kit's Liberty corners other than tt_025C_1v80 and its Verilog, SPICE, mag and maglef views were
not read, and no DRC or LVS was run. Only the 30 drawn findings were labelled by reading. The
counts by kind above come from the messages. A run of the sampler over all 322 findings, not a
draw, gave a reading for each, and for each of the 159 findings against the nwell form or a band
the edges nearer than the reach were those that the message names. The kinds were not otherwise
read again. `usher pins` and `usher abut` are not built yet, so pin access and junction DRC of the
kit are not in this report.
