# usher on the kit's sky130_fd_sc_hdll library

`usher all` reports 350 findings in 105 of the 332 cells of the kit's sky130_fd_sc_hdll library:
11 from lefdiff and 339 from wells, none from grid or rails. Of 20 findings drawn at random and
read against the kit's GDS and LEF by a script that does not import usher, all 20 are true as
stated. Eight findings that were not drawn hold the tap column inside muxb16to1_4 to the ordinary
bands, a convention that the library does not mean there. The run takes about 4 s on one
processor.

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
- The tap-cell form is what the four CORE WELLTAP cells draw (tap_1, tapvgnd_1, tapvgnd2_1 and
  tapvpwrvgnd_1), the same as hd's.
- The tap pitch comes from OpenROAD 26Q2 on this machine. hdll has no platform in the flow
  scripts, so the run read the kit's technology LEF and the hdll LEF, placed a few hdll cells on
  unithd rows, and ran `tapcell -distance 13` (``FP_TAPCELL_DIST`` of the kit's OpenLane
  configuration) with tapvpwrvgnd_1 and the endcap decap_3. It put a tap every 25.76 um (56
  sites) in each row, alternate rows shifted by 12.88 um. The same run with the hd cells and
  `-distance 14` gave hd's 27.6 um and 13.8 um.
- The supply pins are VPWR and VPB (USE POWER) and VGND and VNB (USE GROUND), the only supplies
  that the LEF marks.
- Every cell draws 236/0 at its LEF SIZE, so 236/0 is the first boundary source. No cell draws
  235/4.

Four cells are two rows tall, muxb8to1_4 and muxb16to1_1, _2 and _4, each with VGND at its top
and bottom edges and VPWR in the middle. usher holds each of their rows to the forms in its own
orientation.

## Run

```
build/venv/bin/usher all $PDK_ROOT/sky130_fd_sc_hdll --tech tech/sky130_fd_sc_hdll.toml --report /tmp/ks/hdll.txt
```

The run was made at commit d290b0b, with PDK_ROOT at /opt/pdk. The command exits 1 and prints
these notes before the findings:

```
cells: 2 top-level layouts of gds/sky130_fd_sc_hdll.gds have no LEF macro and were left out: sky130_fd_sc_hdll__muxb, sky130_fd_sc_hdll__tap
gdstk fallback: this library keeps no build record
grid: the tech file records no pin tracks, so signal pins were not checked on tracks
tap distance: the farthest diffusion lies 12.88 um from a tap contact, in sky130_fd_sc_hdll__a211o_1 (LU.2, taps every 25.76 um)
wells: the tech file records no gate clearance, so gates were not checked
wells: the tech file records no threshold layer for clamp diodes, so diode-connected gates were not checked
rails: this library has no power clocks to check
```

The first run at review, with a tech file written from the hd one and the gallery layouts taken
for cells, gave 2,985 findings, 2,680 of them from the two galleries.

## Findings

A piece that is not a rectangle is one finding for each of its rectangles, so the 339 wells
findings are 241 pieces.

| check | kind | findings | reads as |
|---|---|---|---|
| lefdiff | label lies outside its pin's port | 7 | true |
| lefdiff | metal under no port is not covered by OBS | 2 | true |
| lefdiff | supply pin without USE (VPB of clkbuf_1) | 1 | true |
| lefdiff | label names no LEF pin (VNB of clkbuf_1) | 1 | true |
| wells | psdm is missing from its band | 301 | true, but 2 of them are the tap column of muxb16to1_4 |
| wells | nsdm lies outside its band | 12 | true, but 2 of them are the tap column of muxb16to1_4 |
| wells | nwell is missing | 11 | true |
| wells | a cell does not fit between the taps | 6 | true |
| wells | nwell lies outside its form | 3 | true |
| wells | psdm lies outside its band | 2 | true, both the tap column of muxb16to1_4 |
| wells | nsdm is missing from its band | 2 | true, both the tap column of muxb16to1_4 |
| wells | hvtp is missing from its band | 2 | true |
| grid, rails | | 0 | |
| all | | 350 | |

Eight findings in muxb16to1_4, two in each of four kinds, lie at the tap column that the cell
draws in its middle (x = 25.76 to 26.22 um), where nsdm and psdm swap in both rows as under any
tap. The cell is CORE in the LEF, so it is held to
the ordinary bands, which the library does not mean at its own taps. They are listed here as held
to a convention that the library never meant. The six cells that do not fit between taps are
muxb4to1_4 and muxb8to1_2 (25.76 um, one row), which leave no room for a one-site tap in a
25.76 um pitch, and the four two-row muxb cells (17.02 to 51.98 um), which must clear the taps of
both rows, shifted by 12.88 um, so that at most 12.42 um lies free. They are true of the pitch
that the kit's own flow configuration gives.

## Sampled findings

The draw is 20 findings with seed 4412, at least 5 from each check that has findings, made by
`benches/kit_sample/sample_findings.py` on the JSON report of the run above:

```
build/venv/bin/python benches/kit_sample/sample_findings.py /tmp/ks/hdll.json --gds $L/gds/sky130_fd_sc_hdll.gds --lef $L/lef/sky130_fd_sc_hdll_merged.lef --seed 4412 --count 20 --per-check 5
```

with L the library folder. The script reads the GDS with klayout.db and the LEF as text, and
imports neither usher nor t12. It prints the reading column. The verdict column was labelled by
reading each record against the reading and the kit's layout: true (the library differs from
what its own records and forms mean), held to a convention that the library never meant, or
false. Cell names are given without the sky130_fd_sc_hdll__ prefix.

| # | check | cell | point | message (form text cut) | reading | verdict |
|---|---|---|---|---|---|---|
| 1 | lefdiff | clkbuf_1 | (1.15, 0) | label VNB on pwell names no LEF pin | LEF pin VNB is not in the macro | true |
| 2 | lefdiff | probe_p_8 | (1.25, 1.945) | met5 under no port, 3.02 x 0.005 um, is not covered by OBS | met5 under no port and no OBS: 1 piece; at the point 3.02 x 0.005 um, (1.25, 1.945)-(4.27, 1.95) | true |
| 3 | lefdiff | probec_p_8 | (0.23, 0) | label VGND on met1 lies outside the met5 port of VGND | a met1 label VGND lies at the point (1 in the cell); point outside the met5 port of VGND (3 shapes) | true |
| 4 | lefdiff | probec_p_8 | (4.36, -0.455) | met5 under no port, 0.2 x 0.3 um, is not covered by OBS (first of 3 pieces) | met5 under no port and no OBS: 3 pieces; at the point 0.2 x 0.3 um, (4.36, -0.455)-(4.56, -0.155) | true |
| 5 | lefdiff | sedfxbp_2 | (1.48, 0) | label VNB on pwell lies outside the pwell port of VNB | a pwell label VNB lies at the point (3 in the cell); point outside the pwell port of VNB (7 shapes) | true |
| 6 | wells | decap_6 | (1.38, 1.42) | psdm is missing over (0, 1.355)-(2.76, 1.485) | psdm covers 0% of the box; point inside | true |
| 7 | wells | diode_6 | (1.38, 1.6325) | hvtp is missing over (0.705, 1.25)-(2.055, 2.015) | hvtp covers 0% of the box; point inside | true |
| 8 | wells | dlxtn_4 | (2.9425, 1.7) | psdm is missing over (1.455, 1.685)-(4.43, 1.715), rectangle 2 of 3 of one piece; the | psdm covers 0% of the box; point inside | true |
| 9 | wells | muxb16to1_1 | (17.02, 0) | a cell 17.02 um wide does not fit between taps 25.76 um apart in each of its 2 rows, | LEF SIZE 17.02 x 5.44 um, 2 rows; the widest gap between one-site taps is 12.42 um, so the cell does not fit | true |
| 10 | wells | muxb4to1_1 | (5.3875, 1.445) | psdm is missing over (5.115, 1.355)-(5.66, 1.535) | psdm covers 0% of the box; point inside | true |
| 11 | wells | muxb4to1_4 | (25.76, 0) | a cell 25.76 um wide does not fit between taps 25.76 um apart | LEF SIZE 25.76 x 2.72 um, 1 row; the widest gap between one-site taps is 25.3 um, so the cell does not fit | true |
| 12 | wells | muxb8to1_1 | (5.3875, 1.445) | psdm is missing over (5.115, 1.355)-(5.66, 1.535) | psdm covers 0% of the box; point inside | true |
| 13 | wells | muxb8to1_2 | (10.6425, 1.445) | psdm is missing over (10.42, 1.355)-(10.865, 1.535) | psdm covers 0% of the box; point inside | true |
| 14 | wells | sdfrbp_2 | (3.2875, 1.365) | nwell is missing over (2.12, 1.305)-(4.455, 1.425) | nwell covers 0% of the box; point inside | true |
| 15 | wells | sdfrtn_1 | (3.2875, 1.365) | nwell is missing over (2.12, 1.305)-(4.455, 1.425) | nwell covers 0% of the box; point inside | true |
| 16 | wells | sdfrtn_1 | (6.8925, 1.875) | psdm is missing over (5.66, 1.815)-(8.125, 1.935), rectangle 4 of 4 of one piece; the | psdm covers 0% of the box; point inside | true |
| 17 | wells | sdfrtp_2 | (6.8925, 1.875) | psdm is missing over (5.66, 1.815)-(8.125, 1.935), rectangle 4 of 4 of one piece; the | psdm covers 0% of the box; point inside | true |
| 18 | wells | sdfrtp_4 | (10.4375, 1.7275) | psdm is missing over (9.135, 1.515)-(11.74, 1.94), rectangle 3 of 4 of one piece; the | psdm covers 0% of the box; point inside | true |
| 19 | wells | sdfsbp_1 | (0.7925, 1.4175) | psdm is missing over (0.55, 1.355)-(1.035, 1.48) | psdm covers 0% of the box; point inside | true |
| 20 | wells | sedfxbp_1 | (3.16, 1.6575) | psdm is missing over (1.685, 1.635)-(4.635, 1.68), rectangle 4 of 7 of one piece; the | psdm covers 0% of the box; point inside | true |

| verdict | findings |
|---|---|
| true | 20 |
| held to a convention the library never meant | 0 |
| false | 0 |

## Time

The machine has 8 processors (nproc), an AMD EPYC, and 24 GiB. The figures are whole-process
figures from one warm-up and five counted runs of the command above at d290b0b, pinned to one
processor.

| figure | min | median | max |
|---|---|---|---|
| user s | 3.394 | 3.841 | 4.466 |
| sys s | 0.080 | 0.096 | 0.123 |
| wall s | 3.524 | 3.941 | 4.551 |
| peak MiB | 99.0 | 99.2 | 99.2 |

## What was not read

The kit's Liberty, Verilog and SPICE views were not read, and no DRC or LVS was run. Only the 20
drawn findings were labelled by reading. The counts by kind above come from the messages, and
the kinds were not each read again, but for the muxb16to1_4 tap column and the six cells that do
not fit, which were read against the GDS. `usher pins` and `usher abut` are not built yet.
