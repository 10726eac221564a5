# gismixsizer

SYSTEM_PYTHON ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
KLAYOUT ?= klayout
SIZING ?= sizing/vband.toml
CONFIG := signoff/vband_mixer.toml

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS_DRAWN := vband_switch_quad

.PHONY: all venv build netlists layout signoff test pytest studies clean

all: signoff

# Every Python step and every bench post script runs in the project's own environment
venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

build: netlists layout

netlists: $(INSTALLED)
	$(PYTHON) -m gismixsizer.cli build --sizing $(SIZING)

layout: $(CELLS_DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py $(SIZING) bands/vband.toml gismixsizer/design.py
	mkdir -p build/gds
	$(KLAYOUT) -zz -rd sizing=$(SIZING) -rd out=$@ -r $<

signoff: build
	signoff run $(CONFIG)

# pytest exits 5 when it collects nothing, which must fail too
pytest: build
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

test: pytest
	signoff run $(CONFIG)

studies: build
	$(PYTHON) -m gismixsizer.cli npn-qco
	$(PYTHON) -m gismixsizer.cli quad-step
	$(PYTHON) -m gismixsizer.cli quad-warmup
	$(PYTHON) -m gismixsizer.cli quad-sweep
	$(PYTHON) -m gismixsizer.cli quad-mismatch
	$(PYTHON) -m gismixsizer.cli quad-coupling
	$(PYTHON) -m gismixsizer.cli quad-guard
	$(PYTHON) -m gismixsizer.cli table
	$(PYTHON) -m gismixsizer.cli model
	$(PYTHON) -m gismixsizer.cli step-convergence
	$(PYTHON) -m gismixsizer.cli pulse-stages
	$(PYTHON) -m gismixsizer.cli pulse-warmup
	$(PYTHON) -m gismixsizer.cli pulse-sweep
	$(PYTHON) -m gismixsizer.cli pulse-corners
	$(PYTHON) -m gismixsizer.cli pulse-crossings
	$(PYTHON) -m gismixsizer.cli buffer-floor
	$(PYTHON) -m gismixsizer.cli buffer-corners
	$(PYTHON) -m gismixsizer.cli conversion-warmup
	$(PYTHON) -m gismixsizer.cli conversion-corners
	$(PYTHON) -m gismixsizer.cli feedthrough-warmup
	$(PYTHON) -m gismixsizer.cli feedthrough-spread
	$(PYTHON) -m gismixsizer.cli feedthrough-fault
	$(PYTHON) -m gismixsizer.cli band-warmup
	$(PYTHON) -m gismixsizer.cli band-corners
	$(PYTHON) -m gismixsizer.cli band-slope
	$(PYTHON) -m gismixsizer.cli waveform-targets
	$(PYTHON) -m gismixsizer.cli pulse-attempts

clean:
	rm -rf build
