# malift

PYTHON := .venv/bin/python
CELLS := ma_tapdh ma_lsdvf4_1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
SOURCES := $(wildcard malift/*.py)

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

views: lef cells/ma_dh.lef

lef: $(LEF)

cells/ma_tapdh/ma_tapdh.lef: build/gds/ma_tapdh.gds cells/ma_tapdh/ma_tapdh.cdl malift/lef.py
	$(PYTHON) -m malift.lef --gds $< --cell ma_tapdh --cdl cells/ma_tapdh/ma_tapdh.cdl --out $@ --class welltap

cells/%.lef: build/gds/$$(notdir $$*).gds cells/%.cdl malift/lef.py
	$(PYTHON) -m malift.lef --gds $< --cell $(notdir $*) --cdl cells/$*.cdl --out $@

cells/ma_dh.lef: malift/lef.py | $(PYTHON)
	$(PYTHON) -m malift.lef --site --out $@

templatecheck: $(GDS)
	for cell in $(CELLS); do $(PYTHON) -m malift.templatecheck build/gds/$$cell.gds $$cell || exit 1; done

signoff: views
	signoff run signoff/malift.toml

unit: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: unit views templatecheck
	signoff run signoff/malift.toml

clean:
	rm -rf build
