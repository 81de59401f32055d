# ----------------------------------------------------------------------
# Makefile   Build, test and sign off the CS-BPF
# ----------------------------------------------------------------------

PYTHON   ?= python3
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

IF       ?= 20e6
FS       ?= 1.6e9
GAIN_DB  ?= 12

RECORD   := build/csbpf/design.json
SPICE    := build/spice/csbpf_core.spice
GDS      := build/gds/csbpf_core.gds
ARRAYS   := csbpf_ch_array,csbpf_cr_array

SOURCES  := $(wildcard scurel/*.py scurel/layout/*.py templates/*.j2)

.PHONY: all design netlist layout check-layout test paper signoff check pending clean core-report

all: design netlist layout

# ---------------------------------------------------------------- build

design: $(RECORD)
netlist: $(SPICE)
layout: $(GDS)

$(RECORD): $(SOURCES)
	$(PYTHON) -m scurel design --if $(IF) --fs $(FS) --gain-db $(GAIN_DB) --record $@

$(SPICE): $(RECORD) $(SOURCES)
	$(PYTHON) -m scurel netlist --record $(RECORD) --out $@

$(GDS): $(RECORD) $(SOURCES)
	$(PYTHON) -m scurel layout --record $(RECORD) --out $@

# ---------------------------------------------------------------- checks

check-layout: $(GDS)
	$(PYTHON) -m scurel check-layout $(GDS) --top csbpf_core --expect $(ARRAYS)

test:
	$(PYTHON) -m pytest -q tests

paper:
	$(PYTHON) -m scurel paper --folder build/runs/proof

signoff: all
	signoff run signoff/csbpf.toml

pending:
	@cat signoff/pending

stamp = @echo "==== $(1) ($$(( $$(date +%s) - $${CI_STARTED:-$$(date +%s)} )) s elapsed)"

check: all
	$(call stamp,pytest)
	$(MAKE) test
	$(call stamp,check-layout)
	$(MAKE) check-layout
	$(call stamp,signoff)
	$(MAKE) signoff
	$(call stamp,pending)
	@cat signoff/pending

clean:
	rm -rf build

# ---------------------------------------------------------------- core report

build/extracted/csbpf_core.spice: $(GDS) $(SPICE)
	signoff extract signoff/csbpf.toml csbpf_core

core-report: build/extracted/csbpf_core.spice
	$(PYTHON) -m scurel node-report --record $(RECORD) --extracted $< --transient
