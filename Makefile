# usher-rows: build the t12 library and sign it off

PYTHON ?= python3
VENV ?= build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS := $(patsubst lib/t12/%/,%,$(sort $(dir $(wildcard lib/t12/*/*.py))))
GDS := $(foreach cell,$(CELLS),lib/t12/$(cell)/$(cell).gds)
LEF := $(foreach cell,$(CELLS),build/lef/$(cell).lef) build/t12_site.lef
SOURCES := $(wildcard src/t12/*.py src/t12/tech/*.py) tech/t12.toml

.PHONY: all venv cells lef liberty qa views test clean
.SECONDEXPANSION:

all: cells lef liberty qa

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

liberty: $(GDS) $(VENV)/installed
	$(PY) -m t12.liberty --out build/lib

# usher on the library as built; exits non-zero on any finding
qa: cells $(VENV)/installed
	$(VENV)/bin/usher all lib/t12 --report out/qa.txt

# copy the rebuilt views over the committed ones, to be committed
views: all
	for cell in $(CELLS); do cp build/lef/$$cell.lef lib/t12/$$cell/; done
	cp build/t12_site.lef lib/t12/
	cp build/lib/*.lib lib/t12/

test: all
	$(PY) -m pytest -q
	$(SIGNOFF) run signoff/t12.toml

clean:
	rm -rf build/lef build/lib build/t12_site.lef build/signoff out $(GDS) $(GDS:.gds=.build.json)
