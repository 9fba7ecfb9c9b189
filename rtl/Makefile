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
IVERILOG ?= iverilog
VVP ?= vvp

CELL_MODELS := $(KIT)/libs.ref/sg13g2_stdcell/verilog
LOGIC := $(abspath ../build/logic)

.PHONY: netlist check logic bench reset clean
.DELETE_ON_ERROR:

netlist: $(BUILD)/nicaf_ctrl.sp

# A missing kit file is reported by make as having no rule to build it.
$(BUILD)/nicaf_ctrl.json $(BUILD)/nicaf_ctrl.v &: nicaf_ctrl.sv synth.tcl $(LIBERTY)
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
	@grep -E '^(operating point|code [0-9]|states|outputs|wrong)' $(BUILD)/ctrl_check.log || true
	@! grep -n -i -E 'error|abort|timestep too small|transient op|failed|singular' $(BUILD)/ctrl_check.log \
		|| { echo "error: ngspice reported a problem, see $(BUILD)/ctrl_check.log" >&2; exit 1; }
	@grep -q -x 'states checked: 64' $(BUILD)/ctrl_check.log \
		&& grep -q -x 'outputs checked: 1152' $(BUILD)/ctrl_check.log \
		&& grep -q -x 'wrong inputs: 0' $(BUILD)/ctrl_check.log \
		&& grep -q -x 'wrong outputs: 0' $(BUILD)/ctrl_check.log \
		|| { echo "error: gate-level check failed" >&2; exit 1; }
	@echo "ctrl_check passed"

# Icarus runs of the RTL bench and of the gate netlist's power-up test. Each
# passes on exactly one summary line for signoff, and a compile message, a
# simulator error or a missing line stops make instead. The kit's cell models
# bring messages about timing paths of their flip-flops, which these runs do
# not use, so only those are let through.
define icarus
	@command -v $(IVERILOG) >/dev/null || { echo "error: $(IVERILOG) not found" >&2; exit 1; }
	@command -v $(VVP) >/dev/null || { echo "error: $(VVP) not found" >&2; exit 1; }
	@mkdir -p $(LOGIC)
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(LOGIC)/$(1).vvp -s $(2) $(3) > $(LOGIC)/$(1).compile.log 2>&1 \
		|| { cat $(LOGIC)/$(1).compile.log; echo "error: $(1) did not compile" >&2; exit 1; }
	@! grep -v '^$(CELL_MODELS)/' $(LOGIC)/$(1).compile.log \
		|| { echo "error: $(1) compiled with messages" >&2; exit 1; }
	@$(VVP) -n $(LOGIC)/$(1).vvp > $(LOGIC)/$(1).log 2>&1 \
		|| { cat $(LOGIC)/$(1).log; echo "error: $(1) simulation failed" >&2; exit 1; }
	@grep -v -x -E '$(4) = [0-9]+' $(LOGIC)/$(1).log || true
	@test "$$(grep -c -x -E '$(4) = [0-9]+' $(LOGIC)/$(1).log)" = 1 \
		|| { echo "error: $(1) printed no single '$(4)' line" >&2; exit 1; }
	@grep -x -E '$(4) = [0-9]+' $(LOGIC)/$(1).log
endef

logic: bench reset

bench: nicaf_ctrl.sv tb/nicaf_analog_model.sv tb/nicaf_ctrl_tb.sv
	$(call icarus,bench,nicaf_ctrl_tb,$^,failures)

# The netlist is a prerequisite, so an RTL newer than it is synthesised again
# before the test runs.
reset: tb/nicaf_ctrl_reset_tb.sv $(BUILD)/nicaf_ctrl.v $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v
	$(call icarus,reset,nicaf_ctrl_reset_tb,tb/nicaf_ctrl_reset_tb.sv $(BUILD)/nicaf_ctrl.v \
		-l $(CELL_MODELS)/sg13g2_stdcell.v -l $(CELL_MODELS)/sg13g2_udp.v,unknown_outputs)

clean:
	rm -rf $(BUILD) $(LOGIC)
