PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

DESIGNS := trim_2p_miller trim_2p_folded
LAYOUTS := trim_2p_miller
SPECS := specs/trim_2p.toml specs/trim_5p.toml
SIZER := $(PYTHON) -m bowbuffer_sizer
TABLES := build/tables/built

.PHONY: all tables plots designs views layout predictions signoff test unit bare clean $(DESIGNS)

all: $(DESIGNS)

tables: $(TABLES)

$(TABLES): bowbuffer_sizer/tables.py bowbuffer_sizer/noise.py bowbuffer_sizer/simulate.py $(SPECS)
	$(SIZER) tables $(SPECS)
	touch $@

plots: $(TABLES)
	$(SIZER) plots

# The committed design points are sized again into build/views, as are the netlists and benches made
# from them, and signoff's [[rebuilt]] compares each with its committed copy.
designs: $(TABLES)
	$(SIZER) size specs/trim_2p.toml --topology miller
	$(SIZER) size specs/trim_2p.toml --topology folded
	$(SIZER) crossings specs/trim_2p.toml --out signoff/trim_2p_crossings.toml

views: $(TABLES)
	$(SIZER) size specs/trim_2p.toml --topology miller --out build/views/designs
	$(SIZER) size specs/trim_2p.toml --topology folded --out build/views/designs
	$(SIZER) crossings specs/trim_2p.toml --out build/views/signoff/trim_2p_crossings.toml
	$(foreach design,$(DESIGNS),$(SIZER) netlist designs/$(design).json --cells build/views/cells &&) true
	$(foreach design,$(DESIGNS),$(SIZER) benches designs/$(design).json --benches build/views/benches &&) true

layout:
	$(foreach design,$(LAYOUTS),$(SIZER) layout designs/$(design).json --gds build/gds &&) true

$(DESIGNS): views layout
	signoff run signoff/$@.toml

# The bare folded cascode is sized for comparison only, and its fine_load bench is run on the schematic
# at every corner. It is not signed off.
bare: $(TABLES)
	$(SIZER) size specs/trim_2p.toml --topology folded_bare
	$(SIZER) netlist designs/trim_2p_bare_folded.json
	$(SIZER) benches designs/trim_2p_bare_folded.json
	$(SIZER) bench designs/trim_2p_bare_folded.json fine_load --out build/bench/trim_2p_bare_folded

signoff: $(DESIGNS)

unit: $(TABLES)
	$(PYTHON) -m pytest -q

predictions: $(TABLES)
	$(SIZER) prediction-test specs/trim_2p.toml --topology miller --out build/predictions/miller
	$(SIZER) prediction-test specs/trim_2p.toml --topology folded --out build/predictions/folded

test: unit predictions signoff

clean:
	rm -rf build spec
