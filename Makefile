# achrun build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL := build/ctrl

.PHONY: all ctrl main test clean

all: ctrl

# Control logic, as kit transistors and for co-simulation
ctrl: $(CTRL)/achrun_ctrl.spice $(CTRL)/achrun_ctrl.vvp

# abc hangs with a long TMPDIR, so it gets /tmp.
$(CTRL)/achrun_ctrl.json $(CTRL)/achrun_ctrl.v &: rtl/achrun_ctrl.sv flow/synth.tcl
	mkdir -p $(CTRL)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(CTRL)/synth.log -c flow/synth.tcl

$(CTRL)/achrun_ctrl.spice: $(CTRL)/achrun_ctrl.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< --top achrun_ctrl --source rtl/achrun_ctrl.sv \
		--cells $(STDCELL)/spice/sg13g2_stdcell.spice -o $@

# The kit's cell models need their specify blocks replaced before Icarus can run them.
$(CTRL)/sg13g2_stdcell_functional.v: $(STDCELL)/verilog/sg13g2_stdcell.v flow/functional_cells.py
	mkdir -p $(CTRL)
	$(PYTHON) flow/functional_cells.py $< -o $@

$(CTRL)/achrun_ctrl.vvp: flow/achrun_ctrl_cosim.v $(CTRL)/achrun_ctrl.v $(CTRL)/sg13g2_stdcell_functional.v
	iverilog -g2012 -s achrun_ctrl_cosim -o $@ $^ $(STDCELL)/verilog/sg13g2_udp.v

# Main job: the whole channel converting 0, 2, 4, 8 and 16 fC at the typical corner
main: ctrl
	signoff sim signoff/achrun.toml transfer --corner tt

# The tests that CI runs
test: ctrl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
