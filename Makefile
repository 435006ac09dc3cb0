# lorimp transmit core

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DESIGN := $(wildcard benches/design/*.sp)

.PHONY: all deps pulse tables sizes test unit signoff design tune bpsk energy wake standby jitter model burst edges layout netlist layout-png band tune-samples plots supply kit-library clean

all: pulse

# python packages the scripts and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest

# typical pulse of the extracted core, figures and plot
pulse: deps layout
	signoff extract signoff/tx_core.toml tx_core
	$(PYTHON) -m lorimp.pulse --corner $(CORNER) --extracted build/extracted/tx_core.spice

# device and inverter tables, then the sizes they give
tables:
	$(PYTHON) -m lorimp.sizing --tables

sizes:
	$(PYTHON) -m lorimp.sizing

# unit tests, then every signoff configuration
test: deps
	$(MAKE) unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# block design benches at one corner
design:
	@for deck in $(DESIGN); do $(PYTHON) -m lorimp.run_deck $$deck --corner $(CORNER) || exit 1; done

# block design benches at the range crossings, outside CI; writes doc/crossings.rst
.PHONY: crossings
crossings:
	$(PYTHON) -m lorimp.crossings

# band settings of the nominal circuit at every corner, which the mismatch samples use
band: netlist
	$(PYTHON) -m lorimp.band

# the VCTRL grid and interpolated band for every mismatch sample, outside CI
tune-samples: netlist
	LORIMP_SEARCH_SAMPLES=1 signoff sim signoff/lorimp.toml tune --out build/tune_samples

# the whole transmitter at tt on the schematic, through the kit's own ngspice library
kit-library:
	$(PYTHON) -m lorimp.run_deck benches/energy.sp --corner tt --kit-library --folder build/runs/kit_library/energy

# one row bench at one corner
tune bpsk energy wake standby jitter model burst edges: netlist
	signoff sim signoff/lorimp.toml $@ --corner $(CORNER)

# duration against supply at tt and the 235 ps setting, for the datasheet
supply: deps layout
	signoff extract signoff/tx_core.toml tx_core
	$(PYTHON) -m lorimp.supply --corner tt --extracted build/extracted/tx_core.spice

# datasheet plots from the extracted core and the model, outside CI
plots: pulse
	$(PYTHON) -m lorimp.curves --extracted build/extracted/tx_core.spice
	$(PYTHON) -m lorimp.spectrum --extracted build/extracted/tx_core.spice
	$(PYTHON) -m lorimp.burst --extracted build/extracted/tx_core.spice --plot doc/energy_burst.png
	$(PYTHON) layout/png.py build/layout/tx_core.gds doc/core_layout.png

# the drawn core and its LVS schematics in build/layout
layout:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk
	$(PYTHON) layout/core.py build/layout

# Magic's extraction of the drawn core, and the same with its parallel fingers merged,
# which every signoff row simulates (lorimp/merge.py)
netlist: layout
	signoff extract signoff/tx_core.toml tx_core
	$(PYTHON) -m lorimp.merge build/extracted/tx_core.spice build/extracted/tx_core_merged.spice

# a picture of it for the docs
layout-png: layout
	$(PYTHON) layout/png.py build/layout/tx_core.gds doc/core_layout.png

clean:
	rm -rf build
