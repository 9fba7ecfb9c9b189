# NICAF build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nicaf.toml

.PHONY: all ctrl layout gmid test signoff demo clean

all: ctrl layout

# decoder netlist on the kit's standard cells
ctrl:
	$(MAKE) -C rtl netlist check

# first biquad, drawn from its script
layout:
	$(PYTHON) layout/nicaf_bq1.py

# gm/ID tables of the kit's LV devices
gmid:
	$(PYTHON) design/gmid.py --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout
	$(SIGNOFF) run $(CONFIG)

# the whole filter at tt in both ranges, with its response plot
demo: ctrl
	$(SIGNOFF) sim $(CONFIG) tune --corner tt --at band_mhz=5,10
	$(PYTHON) doc/plot_response.py build/signoff/nicaf.sim.tune/spec/tune doc/response.png

clean:
	rm -rf build
