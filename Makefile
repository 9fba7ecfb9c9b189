# NICAF build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nicaf.toml

.PHONY: all ctrl flow layout layout-picture wiring gmid test signoff demo clean

all: ctrl layout

# decoder netlist on the kit's standard cells
ctrl:
	$(MAKE) -C rtl netlist check

# decoder placed and routed by the OpenROAD flow, with its slack
flow:
	flow/run.sh

# first biquad, drawn from its script
layout:
	$(PYTHON) layout/nicaf_bq1.py
	$(PYTHON) layout/gm.py
	$(PYTHON) layout/rules.py build/gds/nicaf_bq1.gds --top nicaf_bq1

# picture of the drawn block for the documents
layout-picture: layout
	$(PYTHON) doc/plot_layout.py build/gds/nicaf_bq1.gds doc/layout.png

# parasitic capacitance of the drawn filter nodes
wiring: layout
	$(SIGNOFF) extract signoff/nicaf_bq1.toml nicaf_bq1
	$(PYTHON) layout/wiring.py build/extracted/nicaf_bq1.spice

# gm/ID tables of the kit's LV devices
gmid:
	$(PYTHON) design/gmid.py --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout
	$(SIGNOFF) run $(CONFIG)

# the whole filter at tt in both ranges, with its response plot
demo: ctrl layout
	$(SIGNOFF) sim $(CONFIG) tune --corner tt --at band_mhz=5,10
	$(PYTHON) doc/plot_response.py build/signoff/nicaf.sim.tune/spec/tune doc/response.png

clean:
	rm -rf build
