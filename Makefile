# malift

PYTHON := .venv/bin/python
CELLS := ma_tapdh ma_lsdvf4_1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ma_dh.lef
SOURCES := $(wildcard malift/*.py) malift/cells/__init__.py

.SECONDEXPANSION:

.PHONY: all venv gds views lef templatecheck signoff test unit clean

all: views signoff

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)

build/gds/%.gds: malift/cells/%.py $(SOURCES) | $(PYTHON)
	@mkdir -p build/gds
	$(PYTHON) -m malift.cells.$* --out $@

# the LEF files are built in build/lef; views copies them to cells/, where they are committed
views: lef
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/lef/ma_dh.lef cells/ma_dh.lef

lef: $(LEF)

# a LEF view is written only for a layout that meets the template
build/lef/ma_tapdh.lef: build/gds/ma_tapdh.gds cells/ma_tapdh/ma_tapdh.cdl malift/lef.py malift/cdl.py malift/templatecheck.py
	@mkdir -p build/lef
	$(PYTHON) -m malift.templatecheck $< ma_tapdh
	$(PYTHON) -m malift.lef --gds $< --cell ma_tapdh --cdl cells/ma_tapdh/ma_tapdh.cdl --out $@ --class welltap

build/lef/ma_dh.lef: malift/lef.py | $(PYTHON)
	@mkdir -p build/lef
	$(PYTHON) -m malift.lef --site --out $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl malift/lef.py malift/cdl.py malift/templatecheck.py
	@mkdir -p build/lef
	$(PYTHON) -m malift.templatecheck $< $*
	$(PYTHON) -m malift.lef --gds $< --cell $* --cdl cells/$*/$*.cdl --out $@

templatecheck: $(GDS)
	for cell in $(CELLS); do $(PYTHON) -m malift.templatecheck build/gds/$$cell.gds $$cell || exit 1; done

signoff: views
	signoff run signoff/malift.toml

unit: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: unit lef
	signoff run signoff/malift.toml

clean:
	rm -rf build
