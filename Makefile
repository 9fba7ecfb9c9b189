# NICAF build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nicaf.toml

.PHONY: all ctrl model logic flow layout merged layout-picture wiring gmid budget test signoff demo model-records datasheet clean

all: ctrl model merged

# decoder netlist on the kit's standard cells
ctrl:
	$(MAKE) -C rtl netlist check

# transconductor model, compiled for ngspice
model: build/model/nicaf_gm.osdi

build/model/nicaf_gm.osdi: model/nicaf_gm.va
	mkdir -p build/model
	openvaf $< -o $@

# decoder's Icarus bench and the power-up test of its gate netlist
logic:
	$(MAKE) -s -C rtl logic

# decoder placed and routed by the OpenROAD flow, with its slack
flow:
	flow/run.sh

# first biquad, drawn from its script
layout:
	$(PYTHON) layout/nicaf_bq1.py
	$(PYTHON) layout/gm.py
	$(PYTHON) layout/rules.py build/gds/nicaf_bq1.gds --top nicaf_bq1

# bq1 extracted by Magic, with the fingers of each schematic device merged, for the sign-off
MAGIC_RUN := build/merged/magic/cells/nicaf_bq1
merged: layout
	$(SIGNOFF) extract signoff/nicaf_bq1.toml nicaf_bq1 -D merged= --out build/merged/magic
	$(PYTHON) layout/merge.py nicaf_bq1 --netlist build/extracted/nicaf_bq1.spice \
		--ext $(MAGIC_RUN)/flat.ext --magic $(MAGIC_RUN)/flat.spice \
		--devices build/gds/nicaf_bq1.devices.json --schematic cells/nicaf_bq1.sp --out build/merged/nicaf_bq1.spice

# picture of the drawn block for the documents
layout-picture: layout
	$(PYTHON) doc/plot_layout.py build/gds/nicaf_bq1.gds doc/layout.png

# parasitic capacitance of the drawn filter nodes
wiring: layout
	$(SIGNOFF) extract signoff/nicaf_bq1.toml nicaf_bq1 -D merged=
	$(PYTHON) layout/wiring.py build/extracted/nicaf_bq1.spice

# gm/ID tables of the kit's LV devices
gmid:
	$(PYTHON) design/gmid.py --out build/gmid

# mismatch budget of the common-mode rejection, device by device, at the fast cold corner
budget: ctrl
	$(PYTHON) design/cm_budget.py --corner ff_cold --out build/budget

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl model merged
	$(SIGNOFF) run $(CONFIG)

# the whole filter at tt in every range, with its response plot
demo: ctrl model merged
	$(SIGNOFF) sim $(CONFIG) tune --corner tt --at band_mhz=5,10,20
	$(PYTHON) doc/plot_response.py build/signoff/nicaf.sim.tune/spec/tune doc/response.png

# the model's records: cutoff at every code in every range, and the two-tone IM3, at every corner
RECORDS := model/records.toml
model-records: ctrl model merged
	$(SIGNOFF) sim $(RECORDS) model_sweep --at band_mhz=5,10,20 --out build/records/sweep
	$(SIGNOFF) sim $(RECORDS) model_two_tone --at band_mhz=5,10,20 --out build/records/two_tone
	$(PYTHON) doc/records.py build/records doc/records

# the datasheet's plots and tables, from the last whole sign-off run and the model's records
datasheet:
	@test -n "$(LABEL)" || { echo "error: name the sign-off run in LABEL" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py build/signoff/nicaf build/records "$(LABEL)"

clean:
	rm -rf build
