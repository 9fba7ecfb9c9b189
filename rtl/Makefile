# nicaf_ctrl synthesis and gate-level check

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
OSDI := $(KIT)/libs.tech/ngspice/osdi/psp103.osdi $(KIT)/libs.tech/ngspice/osdi/r3_cmc.osdi
MODELS := $(KIT)/libs.tech/ngspice/models/cornerMOSlv.lib

BUILD := $(abspath ../build/ctrl)

YOSYS ?= yosys
NGSPICE ?= ngspice
PYTHON ?= python3

.PHONY: netlist check clean
.DELETE_ON_ERROR:

netlist: $(BUILD)/nicaf_ctrl.sp

# A missing kit file is reported by make as having no rule to build it.
$(BUILD)/nicaf_ctrl.json: nicaf_ctrl.sv synth.tcl $(LIBERTY)
	@command -v $(YOSYS) >/dev/null || { echo "error: $(YOSYS) not found" >&2; exit 1; }
	mkdir -p $(BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) SOURCE=$(CURDIR)/nicaf_ctrl.sv BUILD=$(BUILD) \
		$(YOSYS) -q -l $(BUILD)/yosys.log -c synth.tcl

$(BUILD)/nicaf_ctrl.sp: $(BUILD)/nicaf_ctrl.json spice_netlist.py $(CELLS)
	$(PYTHON) spice_netlist.py $< $(CELLS) $@

$(BUILD)/.spiceinit: $(OSDI)
	mkdir -p $(BUILD)
	printf 'osdi %s\n' $(OSDI) > $@

# ngspice exits 0 after most failures, so the log is searched for errors and
# the deck's own summary lines must all be there.
check: $(BUILD)/nicaf_ctrl.sp $(BUILD)/.spiceinit ctrl_check.sp $(MODELS)
	@command -v $(NGSPICE) >/dev/null || { echo "error: $(NGSPICE) not found" >&2; exit 1; }
	cd $(BUILD) && $(NGSPICE) -b $(CURDIR)/ctrl_check.sp > ctrl_check.log 2>&1 \
		|| { cat $(BUILD)/ctrl_check.log; echo "error: ngspice failed" >&2; exit 1; }
	@grep -E '^(operating point|code [0-9]|states|wrong)' $(BUILD)/ctrl_check.log || true
	@! grep -n -i -E 'error|abort|timestep too small|transient op|failed|singular' $(BUILD)/ctrl_check.log \
		|| { echo "error: ngspice reported a problem, see $(BUILD)/ctrl_check.log" >&2; exit 1; }
	@grep -q -x 'states checked: 32' $(BUILD)/ctrl_check.log \
		&& grep -q -x 'wrong inputs: 0' $(BUILD)/ctrl_check.log \
		&& grep -q -x 'wrong outputs: 0' $(BUILD)/ctrl_check.log \
		|| { echo "error: gate-level check failed" >&2; exit 1; }
	@echo "ctrl_check passed"

clean:
	rm -rf $(BUILD)
