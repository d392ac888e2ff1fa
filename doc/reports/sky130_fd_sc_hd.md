# usher on the kit's sky130_fd_sc_hd library

`usher all` reports 595 findings in 153 of the 445 cells of the kit's sky130_fd_sc_hd library: 1
from grid, 20 from lefdiff and 574 from wells, none from rails. Of 30 findings drawn at random
and read against the kit's GDS and LEF by a script that does not import usher, 24 are true as
stated and 6 hold the seven two-row isowell cells to a form that those cells do not mean. None is
false. The run takes about 4 s on one processor.

This report takes the place of "usher grid and lefdiff on the kit's sky130_fd_sc_hd library" and
"usher wells and rails on the kit's sky130_fd_sc_hd library", which describe the runs at 31a159d
and fce878f.

## Run

```
build/venv/bin/usher all $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd --tech tech/sky130_fd_sc_hd.toml --report /tmp/ks/hd.txt
```

The run was made at commit d290b0b, with PDK_ROOT at /opt/pdk. usher read the kit's merged GDS and
its two merged LEF files (sky130_fd_sc_hd and sky130_ef_sc_hd). The cells are the 445 LEF macros:
437 in the hd LEF (416 CORE, 11 CORE WELLTAP, 9 CORE SPACER and 1 CORE ANTENNACELL) and 8 in the
ef LEF (CORE SPACER). Every macro has a layout. The command exits 1 and prints these notes before the findings:

```
cells: 1 top-level layouts of gds/sky130_fd_sc_hd.gds have no LEF macro and were left out: sky130_ef_sc_hd__fill_2
gdstk fallback: this library keeps no build record
grid: the tech file records no pin tracks, so signal pins were not checked on tracks
tap distance: the farthest diffusion lies 13.8 um from a tap contact, in sky130_ef_sc_hd__decap_12 (LU.2, taps every 27.6 um)
wells: the tech file records no gate clearance, so gates were not checked
wells: the tech file records no threshold layer for clamp diodes, so diode-connected gates were not checked
rails: this library has no power clocks to check
```

## Findings

Kinds are the run's messages with cell names and numbers taken out. A piece that is not a
rectangle is one finding for each of its rectangles, so the 574 wells findings are 305 pieces.

| check | kind | findings | reads as |
|---|---|---|---|
| grid | vertices off the 0.005 um grid | 1 | true |
| lefdiff | label lies outside its pin's port | 18 | true |
| lefdiff | metal under no port is not covered by OBS | 2 | true |
| wells | psdm is missing from its band | 401 | true, but 5 of them are in an isowell cell |
| wells | nwell is missing | 30 | true, but 17 of them are in the isowell cells |
| wells | nsdm lies outside its band | 17 | true, but 2 of them are in an isowell cell |
| wells | nsdm or psdm against the tap-cell form | 126 | held to the one-row tap form, all in the six isowell tap cells |
| rails | | 0 | |
| all | | 595 | |

The seven isowell cells hold 150 of the findings. Six of them are CORE WELLTAP in the LEF, so
they are held to the tap-cell form that the tech file records from the one-row tap cells (tap_1,
tap_2, tapvgnd_1, tapvgnd2_1 and tapvpwrvgnd_1), and lpflow_lsbuf_lh_isowell_4 to the ordinary
bands. These level shifters split the nwell into islands and tap each island on purpose, so no
recorded form describes them. Their findings are true of the recorded forms and are listed here
as held to a convention that the library does not mean for them. The five one-row tap cells meet
the recorded form and have no finding.

Against the run at 35e3ce0 (652 findings), the 204 pin-track findings of grid are gone, because
the kit's tech file records no pin tracks, and so is the no-macro finding of
sky130_ef_sc_hd__fill_2, now a layout that the note names. The seven LEF SIZE findings of the
isowell cells are gone, because 81/4 now serves as their two-row boundary where 236/0 covers only
the bottom row, and with them the 12 top-rail junction findings and the 28 findings of nwell and
hvtp outside a one-row box in their upper row. The five one-row tap cells meet the kit's own tap
form, which removed their 20 findings against t12's. Wells findings rose from 419 to 574 because each rectangle of a
piece is now a finding of its own.

## Sampled findings

The draw is 30 findings with seed 4411, at least 5 from each check that has findings (grid has
only one), made by `benches/kit_sample/sample_findings.py` on the JSON report of the run above:

```
build/venv/bin/python benches/kit_sample/sample_findings.py /tmp/ks/hd.json --gds $K/gds/sky130_fd_sc_hd.gds --lef $K/lef/sky130_fd_sc_hd.lef --lef $K/lef/sky130_ef_sc_hd.lef --seed 4411 --count 30 --per-check 5
```

with K the kit library folder. The script reads the GDS with klayout.db and the LEF as text, and
imports neither usher nor t12. It prints the reading column. The verdict column was labelled by
reading each record against the reading and the kit's layout: true (the library differs from
what its own records and forms mean), held to a convention that the library never meant, or
false. Cell names are given without the sky130_fd_sc_hd__ prefix.

| # | check | cell | point | message (form text cut) | reading | verdict |
|---|---|---|---|---|---|---|
| 1 | grid | a2111oi_1 | (1.975, -0.067) | 4 vertices of layer 122/16 off the 0.005 um grid, this one y by 0.002 um | 4 of 8 vertices of 122/16 off the 0.005 um grid; one at the point, off in y by 0.002 um, the first by x then y | true |
| 2 | lefdiff | dfrtp_1 | (7.49, 1.19) | label RESET_B on li1 lies outside the met1 port of RESET_B | a li1 label RESET_B lies at the point (2 in the cell); point outside the met1 port of RESET_B (6 shapes) | true |
| 3 | lefdiff | dfrtp_2 | (7.49, 1.19) | label RESET_B on li1 lies outside the met1 port of RESET_B | a li1 label RESET_B lies at the point (2 in the cell); point outside the met1 port of RESET_B (6 shapes) | true |
| 4 | lefdiff | mux4_2 | (0.23, 1.19) | label S0 on li1 lies outside the met1 port of S0 | a li1 label S0 lies at the point (2 in the cell); point outside the met1 port of S0 (7 shapes) | true |
| 5 | lefdiff | probec_p_8 | (0.23, 0) | label VGND on li1 lies outside the met3/met4/met5 port of VGND | a li1 label VGND lies at the point (1 in the cell); point outside the met3/met4/met5 port of VGND (5 shapes) | true |
| 6 | lefdiff | probec_p_8 | (0.235, 2.72) | label VPWR on li1 lies outside the met3/met4/met5 port of VPWR | a li1 label VPWR lies at the point (1 in the cell); point outside the met3/met4/met5 port of VPWR (5 shapes) | true |
| 7 | lefdiff | probec_p_8 | (4.36, -0.455) | met5 under no port, 0.2 x 0.3 um, is not covered by OBS (first of 3 pieces) | met5 under no port and no OBS: 3 pieces; at the point 0.2 x 0.3 um, (4.36, -0.455)-(4.56, -0.155) | true |
| 8 | wells | a311oi_1 | (1.61, 1.3575) | psdm is missing over (0, 1.355)-(3.22, 1.36) | psdm covers 0% of the box; point inside | true |
| 9 | wells | and3b_1 | (0.3125, 1.54) | psdm is missing over (0, 1.355)-(0.625, 1.725) | psdm covers 0% of the box; point inside | true |
| 10 | wells | and4bb_1 | (0.59, 1.645) | psdm is missing over (0.395, 1.355)-(0.785, 1.935) | psdm covers 0% of the box; point inside | true |
| 11 | wells | dfxbp_2 | (1.62, 1.645) | psdm is missing over (0, 1.605)-(3.24, 1.685), rectangle 2 of 4 of one piece; the | psdm covers 0% of the box; point inside | true |
| 12 | wells | dfxtp_2 | (1.62, 1.645) | psdm is missing over (0, 1.605)-(3.24, 1.685), rectangle 2 of 4 of one piece; the | psdm covers 0% of the box; point inside | true |
| 13 | wells | dlrtn_4 | (2.755, 1.7) | psdm is missing over (1.355, 1.685)-(4.155, 1.715), rectangle 2 of 3 of one piece; the | psdm covers 0% of the box; point inside | true |
| 14 | wells | dlxbn_1 | (2.0675, 1.52) | psdm is missing over (0, 1.355)-(4.135, 1.685), rectangle 1 of 3 of one piece; the | psdm covers 0% of the box; point inside | true |
| 15 | wells | dlxbp_1 | (2.0675, 1.52) | psdm is missing over (0, 1.355)-(4.135, 1.685), rectangle 1 of 3 of one piece; the | psdm covers 0% of the box; point inside | true |
| 16 | wells | edfxbp_1 | (5.16, 1.6975) | psdm is missing over (4.72, 1.68)-(5.6, 1.715), rectangle 5 of 6 of one piece; the | psdm covers 0% of the box; point inside | true |
| 17 | wells | lpflow_inputisolatch_1 | (2.99, 1.825) | psdm is missing over (2.28, 1.715)-(3.7, 1.935), rectangle 3 of 3 of one piece; the | psdm covers 0% of the box; point inside | true |
| 18 | wells | lpflow_lsbuf_lh_hl_isowell_tap_1 | (2.45, 2.7625) | psdm is missing over (1.92, 2.615)-(2.98, 2.91) | psdm covers 0% of the box; point inside; box across rows 0 to 1 | foreign: an isowell tap cell held to the one-row tap form |
| 19 | wells | lpflow_lsbuf_lh_hl_isowell_tap_1 | (5.0125, 4.05) | psdm lies outside its recorded form over (4.3, 4.015)-(5.725, 4.085), rectangle 2 of 2 | psdm covers 100% of the box; point inside; box in row 1 | foreign: an isowell tap cell held to the one-row tap form |
| 20 | wells | lpflow_lsbuf_lh_hl_isowell_tap_2 | (3.22, 1.6325) | psdm lies outside its recorded form over (0, 1.445)-(6.44, 1.82), rectangle 3 of 5 of | psdm covers 100% of the box; point inside; box in row 0 | foreign: an isowell tap cell held to the one-row tap form |
| 21 | wells | lpflow_lsbuf_lh_isowell_tap_2 | (2.45, 2.7625) | psdm is missing over (1.92, 2.615)-(2.98, 2.91) | psdm covers 0% of the box; point inside; box across rows 0 to 1 | foreign: an isowell tap cell held to the one-row tap form |
| 22 | wells | lpflow_lsbuf_lh_isowell_tap_4 | (2.45, 2.7625) | psdm is missing over (1.92, 2.615)-(2.98, 2.91) | psdm covers 0% of the box; point inside; box across rows 0 to 1 | foreign: an isowell tap cell held to the one-row tap form |
| 23 | wells | lpflow_lsbuf_lh_isowell_tap_4 | (4.105, 2.72) | psdm is missing over (3.91, 2.53)-(4.3, 2.91) | psdm covers 0% of the box; point inside; box across rows 0 to 1 | foreign: an isowell tap cell held to the one-row tap form |
| 24 | wells | or3_2 | (0.8625, 2.265) | psdm is missing over (0.38, 2.035)-(1.345, 2.495) | psdm covers 0% of the box; point inside | true |
| 25 | wells | or4b_2 | (2.61, 2.265) | psdm is missing over (1.92, 2.035)-(3.3, 2.495) | psdm covers 0% of the box; point inside | true |
| 26 | wells | sdfbbn_2 | (5.995, 1.365) | psdm is missing over (0, 1.355)-(11.99, 1.375), rectangle 1 of 5 of one piece; the | psdm covers 0% of the box; point inside | true |
| 27 | wells | sdfrtn_1 | (2.5875, 1.085) | nsdm lies outside its recorded form over (1.43, 1.015)-(3.745, 1.155) | nsdm covers 100% of the box; point inside | true |
| 28 | wells | sdfsbp_1 | (3.9175, 1.4025) | psdm is missing over (3.235, 1.355)-(4.6, 1.45) | psdm covers 0% of the box; point inside | true |
| 29 | wells | sdlclkp_4 | (3.955, 1.37) | psdm is missing over (3.615, 1.355)-(4.295, 1.385) | psdm covers 0% of the box; point inside | true |
| 30 | wells | sedfxbp_2 | (4.7425, 1.62) | psdm is missing over (1.585, 1.605)-(7.9, 1.635), rectangle 2 of 7 of one piece; the | psdm covers 0% of the box; point inside | true |

| verdict | findings |
|---|---|
| true | 24 |
| held to a convention the library never meant | 6 |
| false | 0 |

In the earlier draw with the same seed, 19 of 30 held the kit to a convention that it never had:
12 grid findings held its pins to t12's li1 tracks, and 7 came from the isowell cells measured
against a one-row box. The pin findings are gone. The isowell findings remain, as the six above,
because no form of the tech file fits a cell that isolates its wells.

## Time

The machine has 8 processors (nproc), an AMD EPYC, and 24 GiB. The figures are whole-process
figures from one warm-up and five counted runs of the command above at d290b0b, pinned to one
processor, since usher runs in one process.

| figure | min | median | max |
|---|---|---|---|
| user s | 3.800 | 3.957 | 5.278 |
| sys s | 0.076 | 0.112 | 0.185 |
| wall s | 3.925 | 4.045 | 5.474 |
| peak MiB | 103.6 | 103.7 | 103.8 |

A second call ran the same command at d290b0b and at a6822ae in turn, five pairs on one
processor. The median wall time was 5.04 s against 5.41 s, a ratio of 0.90 (0.80 to 1.12 over the
pairs), so the row-by-row forms cost nothing that the spread shows. Both calls are under the
goal of 15 s.

## What was not read

The kit's Liberty, Verilog, SPICE, mag and maglef views were not read, and no DRC or LVS was run.
Only the 30 drawn findings were labelled by reading. The counts by kind above come from the
messages, and the kinds were not each read again. `usher pins` and `usher abut` are not built
yet, so pin access and junction DRC of the kit are not in this report.
