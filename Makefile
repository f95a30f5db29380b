# malift

PYTHON := .venv/bin/python
CELLS := ma_tapdh ma_lsdvf4_1 ma_dfrls_1
LOGIC := ma_lsdvf4_1 ma_dfrls_1
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C cold_1p08V_3p60V_m40C
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ma_dh.lef
LIBS := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),build/lib/$(cell)__$(corner).lib))
VERILOG := $(LOGIC:%=build/verilog/%.v)
SOURCES := $(wildcard malift/*.py) malift/cells/__init__.py
CHAR_SOURCES := $(wildcard malift/char/*.py) malift/spice.py malift/cdl.py signoff/malift.limits.toml signoff/malift.toml
JOBS ?= $(shell nproc)

# the kit reference: kit cells characterised the project's way against the kit's Liberty
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KITCELLS := sg13g2_inv_1 sg13g2_buf_1
KITCORNER := typ_1p20V_25C
KITLIBS := $(KITCELLS:%=build/kitref/%__$(KITCORNER).lib)

.SECONDEXPANSION:

.PHONY: all venv gds views lef libs verilog crosscheck kitref kitstress longchannel sequencing templatecheck signoff test unit clean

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

# the views are built in build/; views copies them to cells/, where they are committed
views: lef libs verilog
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/lef/ma_dh.lef cells/ma_dh.lef
	for lib in $(LIBS); do name=$$(basename $$lib .lib); cp $$lib cells/$${name%%__*}/; done
	for model in $(VERILOG); do name=$$(basename $$model .v); cp $$model cells/$$name/; done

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

# the netlist that signoff simulates, and the characterisation on it
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/malift.toml $*

libs: $(LIBS)

define characterise
build/lib/$(1)__$(2).lib: build/extracted/$(1).spice build/lef/$(1).lef cells/$(1)/$(1).cdl $(CHAR_SOURCES)
	@mkdir -p build/lib
	$(PYTHON) -m malift.char liberty --cell $(1) --corner $(2) --netlist build/extracted/$(1).spice \
		--cdl cells/$(1)/$(1).cdl --lef build/lef/$(1).lef --run build/char/$(1)/$(2) --jobs $(JOBS) --out $$@
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call characterise,$(cell),$(corner)))))

verilog: $(VERILOG)

# specify delays come from the typical corner
build/verilog/%.v: build/lib/%__typ_1p20V_3p30V_25C.lib $(CHAR_SOURCES)
	@mkdir -p build/verilog
	$(PYTHON) -m malift.char verilog --cell $* --lib $< --out $@

# the supply split of the committed Liberty at every corner, and the margins and race benches' figures against second simulations
crosscheck: build/extracted/ma_lsdvf4_1.spice build/extracted/ma_dfrls_1.spice | $(PYTHON)
	$(PYTHON) benches/char_crosscheck.py
	$(PYTHON) benches/margins_crosscheck.py
	$(PYTHON) benches/race_crosscheck.py

# kit cells, extracted as signoff extracts the project's own
build/kitref/extracted/%.spice: | $(PYTHON)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT must name the folder that holds the ihp-sg13g2 kit" >&2; exit 1; }
	signoff extract signoff/malift.toml $* --out build/kitref/extract/$* --to build/kitref/extracted

define kitcell
build/kitref/$(1)__$(KITCORNER).lib: build/kitref/extracted/$(1).spice tests/cases/kitref/cells.toml tests/cases/kitref/kit.toml $(CHAR_SOURCES)
	$(PYTHON) -m malift.char liberty --cells tests/cases/kitref/cells.toml --cell $(1) \
		--config tests/cases/kitref/kit.toml --corner $(KITCORNER) --netlist $$< \
		--cdl $(KIT)/cdl/sg13g2_stdcell.cdl --lef $(KIT)/lef/sg13g2_stdcell.lef \
		--run build/kitref/char/$(1) --jobs $(JOBS) --out $$@
endef
$(foreach cell,$(KITCELLS),$(eval $(call kitcell,$(cell))))

# the input edge against a kit pre-driver's, and the kit cells against the kit's Liberty
kitref: $(KITLIBS) | $(PYTHON)
	$(PYTHON) benches/driver_waveform.py --netlist build/kitref/extracted/sg13g2_inv_1.spice --check signoff/malift.toml
	$(PYTHON) benches/kitref.py $(KITLIBS) --kit $(KIT)/lib/sg13g2_stdcell_$(KITCORNER).lib

# thin-oxide stress of the kit's flip-flop under the stress bench's own sequence, a report
kitstress: build/kitref/extracted/sg13g2_dfrbp_1.spice | $(PYTHON)
	$(PYTHON) benches/stress_kit.py --netlist $< $(CORNERS:%=--corner %) --run build/stress_kit

# supply currents of ma_lsdvf4_1 with one supply at 0 V, a report; it fails
# today, because the cell has no defined state with VDD at 0 V (signoff/pending)
sequencing: build/extracted/ma_lsdvf4_1.spice | $(PYTHON)
	$(PYTHON) benches/sequencing.py

# the lecture's long-channel delay factors beside ngspice, a report
longchannel: | $(PYTHON)
	$(PYTHON) benches/longchannel.py

templatecheck: $(GDS)
	for cell in $(CELLS); do $(PYTHON) -m malift.templatecheck build/gds/$$cell.gds $$cell || exit 1; done

# the margins bench's kept sweeps, shared with the copies in which signoff plants
# its faults (doc/margins.rst)
BENCH_STORE := MALIFT_BENCH_STORE=$(CURDIR)/build/bench_store

signoff: views
	$(BENCH_STORE) signoff run signoff/malift.toml

# some tests run the benches on the extracted converter
unit: $(CELLS:%=build/extracted/%.spice) | $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: unit lef libs verilog crosscheck kitref longchannel
	$(BENCH_STORE) signoff run signoff/malift.toml

clean:
	rm -rf build
