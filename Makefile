# usher-rows: build the t12 library and sign it off

PYTHON ?= python3
VENV ?= build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS := $(patsubst lib/t12/%/,%,$(sort $(dir $(wildcard lib/t12/*/*.py))))
GDS := $(foreach cell,$(CELLS),lib/t12/$(cell)/$(cell).gds)
LEF := $(foreach cell,$(CELLS),build/lef/$(cell).lef) build/t12_site.lef
SOURCES := $(wildcard src/t12/*.py src/t12/tech/*.py) tech/t12.toml
CHARACTERISER := $(wildcard src/t12/characterise/*.py) $(SOURCES) lib/t12/cells.toml signoff/t12.toml signoff/t12.limits.toml

.PHONY: all venv cells lef extract characterise liberty verilog qa views test clean
.SECONDEXPANSION:

all: cells lef liberty verilog qa

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(GDS)

lib/t12/%.gds: lib/t12/%.py $(SOURCES) $(VENV)/installed
	$(PY) $< --out $@

lef: $(LEF)

build/lef/%.lef: lib/t12/$$*/$$*.gds lib/t12/$$*/$$*.cdl $(SOURCES)
	@mkdir -p $(@D)
	$(PY) -m t12.lef lib/t12/$* --out $(@D)

build/t12_site.lef: $(SOURCES) $(VENV)/installed
	@mkdir -p $(@D)
	$(PY) -m t12.lef --site $@

# the netlists that characterisation and signoff simulate, and the kit cells that the adiabatic
# benches set beside ours, extracted from the kit's GDS in the same way
KIT_REFERENCE := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__fa_1

extract: build/extracted/extracted.stamp

build/extracted/extracted.stamp: $(GDS) $(wildcard lib/t12/*/*.cdl) signoff/t12.toml
	$(SIGNOFF) extract signoff/t12.toml
	$(SIGNOFF) extract signoff/t12.toml $(KIT_REFERENCE)
	touch $@

characterise: build/charz/characterised.stamp

build/charz/characterised.stamp: build/extracted/extracted.stamp $(CHARACTERISER) $(VENV)/installed
	$(PY) -m t12.characterise all --out build/charz
	touch $@

liberty: build/charz/characterised.stamp $(GDS)
	$(PY) -m t12.liberty --out build/lib --results build/charz

verilog: liberty
	$(PY) -m t12.verilog --lib build/lib --out build/verilog

# usher on the library as built; exits non-zero on any finding
qa: cells $(VENV)/installed
	$(VENV)/bin/usher all lib/t12 --report out/qa.txt

# copy the rebuilt views over the committed ones, to be committed
views: all
	for cell in $(CELLS); do cp build/lef/$$cell.lef lib/t12/$$cell/; done
	cp build/t12_site.lef lib/t12/
	cp build/lib/*.lib lib/t12/
	for cell in $(CELLS); do cp build/verilog/$$cell.v lib/t12/$$cell/; done

test: all
	$(PY) -m pytest -q
	$(SIGNOFF) run signoff/t12.toml
	$(PY) -m t12.stretch --report build/signoff/t12/report.json --pending signoff/pending --limits signoff/t12.limits.toml

clean:
	rm -rf build/lef build/lib build/verilog build/extracted build/charz build/t12_site.lef build/signoff out $(GDS) $(GDS:.gds=.build.json)
