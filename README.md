# usher-rows

usher-rows is two things that prove each other. t12 is a small library of quasi-static energy
recovery logic (QSERL) cells and a few static CMOS cells, drawn by our own generators on a
12-track SKY130 template. `usher` is a Python QA kit that tells a library designer, before a block
is routed, whether standard cells abut, connect and abstract cleanly.

## Layout of the repository

| path | holds |
|---|---|
| tech/t12.toml | every number of the template: site, tracks, rails, power-clock rails, wells, implants |
| src/t12/tech/ | the laygo2 technology module: rule and layer readers, template loader, grids and templates, GDS export |
| src/t12/lef.py, src/t12/liberty.py, src/t12/verilog.py | the LEF, Liberty and Verilog writers |
| src/t12/cdl.py, src/t12/function.py, src/t12/liberty_tables.py | the readers of CDL ports, Liberty functions and Liberty files (through liberty-parser) that the writers share |
| src/t12/characterise/ | the ngspice characteriser that the Liberty files come from (doc/characterisation.rst) |
| src/t12/stretch.py | the check that each missed stretch row stands in signoff/pending as a `stretch:` row with the run's figures (doc/adiabatic.rst) |
| src/t12/adiabatic.py | the adiabatic-mode bench of a QSERL cell and of a chain of six, which signoff runs as a command, with the kit's matching cells beside them (doc/adiabatic.rst) |
| src/usher/ | the usher QA kit, one module a command |
| tech/sky130_fd_sc_hd.toml, tech/sky130_fd_sc_hdll.toml | how usher reads the kit's sky130_fd_sc_hd and sky130_fd_sc_hdll libraries |
| lib/t12/CELL/ | one folder a cell: CDL schematic, generator, LEF and Verilog (GDS is built there, never committed) |
| lib/t12/ | the site LEF, one Liberty file a corner, and cells.toml with each cell's function and table index |
| benches/ | ngspice decks and the scripts that run them, such as the QSERL sizing study in benches/sizing/ and the clock-shape probe in benches/clock_shapes/ |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | pytest; our own inputs in tests/cases/, files from elsewhere in tests/fixtures/, planted faults in tests/faults/ |
| doc/ | the design documents |

## Tools

The build needs Python 3.11 with `venv`, GNU make, and the process kit under `$PDK_ROOT` (sky130A).
Sign-off needs the machine's `signoff` command, which runs Magic, Netgen, KLayout and ngspice.
The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that fails is still listed in signoff/pending.

## Commands

```
make          # venv, every cell's GDS and LEF, signoff extract (our cells and the kit's reference
              # cells), characterisation, Liberty and Verilog under build/, then usher all lib/t12
make test     # pytest, then signoff run signoff/t12.toml, whole, then the stretch: rows of
              # signoff/pending held to signoff's report (python -m t12.stretch)
make views    # copy the rebuilt LEF, Liberty and Verilog views over the committed ones
```

`make` ends with `usher all lib/t12 --report out/qa.txt`, which checks the library as built and
writes the findings to out/qa.txt and out/qa.json.

Committed LEF, Liberty and Verilog files are generated, and signoff's `rebuilt` check holds them
equal to a fresh build. The Liberty files are characterised in static mode on the extracted
netlists, and the Verilog models take their specify delays from them. After a change to a generator or the template, run `make views` and commit the views
with the change.

## usher

usher reads a library through a tech file: tech/t12.toml for t12 (a folder a cell), and
tech/sky130_fd_sc_hd.toml and tech/sky130_fd_sc_hdll.toml for the kit's libraries under `$PDK_ROOT`
(merged GDS and LEF, whose cells are the LEF macros). Without `--tech` usher uses tech/t12.toml.

```
usher grid lib/t12                       # grid, widths in whole sites, pins on tracks
usher lefdiff lib/t12/inv_1              # LEF against the layout by net, pin directions against the Liberty
usher wells lib/t12                      # nwell and implant forms near the edges, wells across abutment, gates, tap distance
usher rails lib/t12                      # supply rails on the edges, PC and PCB on their own met2 tracks
usher all lib/t12 --report out/qa.txt    # every command, with a JSON copy beside the text
usher grid $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd --tech tech/sky130_fd_sc_hd.toml --cell sky130_fd_sc_hd__inv_1
usher all $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd --tech tech/sky130_fd_sc_hd.toml --report out/hd.txt
usher all $PDK_ROOT/sky130_fd_sc_hdll --tech tech/sky130_fd_sc_hdll.toml --report out/hdll.txt
```

Each finding is one line, the check, the cell, a point in um and the message:

```
grid inv_1 (1.385, 4.08) boundary (235/4) width 1.385 um is not a whole number of 0.46 um sites (0.005 um over 3)
```

| exit | meaning |
|---|---|
| 0 | no finding |
| 1 | at least one finding |
| 2 | the check could not run: a missing or unreadable GDS, LEF, Liberty or tech file, a kit that is not installed, a tech file without the section that a check needs, a latchup or reach rule that cannot be read, a crash; one line on stderr says why |

doc/usher.rst describes each check.
