# achrun build

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
PYTHON ?= python3
MAGIC ?= magic
YOSYS ?= yosys

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL := build/ctrl

.PHONY: all ctrl layout reduced main test clean crossings pedestal-200 overrange recovery plots enc-cdet

all: ctrl layout reduced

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

# Drawn core: Magic writes the GDS, then rppd bodies get their EXTBlock
CORE := achrun_csa achrun_feedback achrun_shaper
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(CORE:%=build/gds/%.gds)

# Magic exits with 0 when the script fails, so the run starts from an empty folder and a GDS must
# come out of it with no error in the log.
build/gds/%.gds: layout/%.tcl layout/procs.tcl layout/extblock.py
	rm -rf build/magic/$* && mkdir -p build/magic/$* build/gds
	cd build/magic/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1
	! grep -i "^error" build/magic/$*/magic.log
	test -s build/magic/$*/$*.gds
	$(PYTHON) layout/extblock.py build/magic/$*/$*.gds $@

# Extracted core for simulation: Magic's netlist without the floating rppd bodies, with series
# rppd segments in three sections and parallel devices merged
reduced: $(CORE:%=build/reduced/%.spice)

build/reduced/%.spice: build/gds/%.gds cells/%.spice layout/reduce_extracted.py
	signoff extract layout/extract.toml $*
	mkdir -p build/reduced
	$(PYTHON) layout/reduce_extracted.py build/extracted/$*.spice -o $@

# Layout plot for the design note (committed)
doc/core_layout.png: $(CORE:%=build/gds/%.gds) layout/plot.py
	$(PYTHON) layout/plot.py -o $@

# Main job: the whole channel converting 0, 2, 4, 8 and 16 fC at the typical corner
main: all
	signoff sim signoff/achrun.toml transfer --corner tt

# Recorded runs outside CI, for doc/corners.rst: each bench's results table at every crossing, the
# pedestal over 200 samples, the over-range run and the front end's recovery. `make -j8 crossings`
# runs them side by side.
CROSSINGS := ss_fastrc_0c ff_slowrc_70c_1v08 ss_0c_1v32 fs_0c_1v08 sf_70c_1v08
CROSSING_BENCHES := startup pedestal droop csa_loop shaper_loop peaking enc tail
TRANSFER_CROSSINGS := ss_fastrc_0c ff_slowrc_70c_1v08
RECORD := build/record
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=$(bench).%)) \
	$(TRANSFER_CROSSINGS:%=transfer.%)

crossings: $(CROSSING_RUNS:%=$(RECORD)/crossings/%.md)
	mkdir -p doc/record
	{ echo "# Crossings: written by make crossings on commit $$(git rev-parse --short HEAD)"; echo; cat $^; } \
		> doc/record/crossings.md

pedestal-200: $(RECORD)/pedestal200/pedestal.ss_0c.md $(RECORD)/pedestal200/pedestal.ss_70c.md
	mkdir -p doc/record
	{ echo "# Pedestal over 200 samples: written by make pedestal-200 on commit $$(git rev-parse --short HEAD)"; \
	  echo; cat $^; } > doc/record/pedestal200.md

OVERRANGE_RUNS := overrange.tt overrange.ss_0c overrange.ss_70c overrange.ff_70c

overrange: $(OVERRANGE_RUNS:%=$(RECORD)/overrange/%.md)
	mkdir -p doc/record
	{ echo "# Over-range run: written by make overrange on commit $$(git rev-parse --short HEAD)"; \
	  echo; cat $^; } > doc/record/overrange.md

RECOVERY_RUNS := recovery.tt recovery.ss_0c recovery.ss_70c recovery.ff_70c

recovery: $(RECOVERY_RUNS:%=$(RECORD)/recovery/%.md)
	mkdir -p doc/record
	{ echo "# Recovery runs: written by make recovery on commit $$(git rev-parse --short HEAD)"; \
	  echo; cat $^; } > doc/record/recovery.md

# ENC against the strip's capacitance at tt and at ff_70c, the worst corner of the enc row
enc-cdet: all
	mkdir -p doc/record $(RECORD)
	signoff sim signoff/achrun.toml enc --corner tt,ff_70c --at cdet=2p,5p,10p,20p -j 2 \
		--out $(RECORD)/runs/enc_cdet > $(RECORD)/enc_cdet.log 2>&1 || true
	{ echo "# ENC against strip capacitance: written by make enc-cdet on commit $$(git rev-parse --short HEAD)"; \
	  echo; echo "enc at tt and ff_70c, cdet 2, 5, 10 and 20 pF, extracted core"; echo; \
	  grep "^enc " $(RECORD)/enc_cdet.log; } > doc/record/enc_cdet.md
	test "$$(grep -c '^enc .*enc_e=' doc/record/enc_cdet.md)" = 8

# Datasheet plots and their runs: the model bench at the four corners, the transfer and block
# power benches at tt, the ENC by block at tt and ff_70c and the code against vth's return at the
# four corners, side by side with make -j8 plots
PLOT_RUNS := model.tt model.ss_0c model.ss_70c model.ff_70c transfer.tt block_power.tt \
	enc_breakdown.tt enc_breakdown.ff_70c vth_return.tt vth_return.ss_0c vth_return.ss_70c \
	vth_return.ff_70c

plots: $(PLOT_RUNS:%=$(RECORD)/plots/%.md) model/plots.py
	$(PYTHON) model/plots.py --runs $(RECORD)/runs/plots -o doc
	mkdir -p doc/record
	{ echo "# Datasheet runs: written by make plots on commit $$(git rev-parse --short HEAD)"; \
	  echo; cat $(PLOT_RUNS:%=$(RECORD)/plots/%.md); } > doc/record/plots.md

# One bench at one corner: its log, and its results table or a line that says there is none
$(RECORD)/crossings/%.md: CONFIG := corners/crossings.toml
$(RECORD)/pedestal200/%.md: CONFIG := corners/pedestal200.toml
$(RECORD)/overrange/%.md: CONFIG := corners/overrange.toml
$(RECORD)/recovery/%.md: CONFIG := corners/recovery.toml
$(RECORD)/plots/%.md: CONFIG := signoff/achrun.toml
$(RECORD)/%.md: all
	mkdir -p $(@D)
	signoff sim $(CONFIG) $(basename $(*F)) --corner $(subst .,,$(suffix $(*F))) \
		--out $(RECORD)/runs/$* > $(RECORD)/$*.log 2>&1; \
	{ echo "$(basename $(*F)) at $(subst .,,$(suffix $(*F)))"; echo; \
	  cat $(RECORD)/runs/$*/spec/table.md 2>/dev/null || echo "no table: see $(RECORD)/$*.log"; \
	  grep "^$(basename $(*F)) " $(RECORD)/$*.log; \
	  log=$(RECORD)/runs/$*/spec/$(basename $(*F))/$(subst .,,$(suffix $(*F)))/run.log; \
	  if [ -f $$log ]; then echo; echo "$(basename $(*F)) $(subst .,,$(suffix $(*F))), as the deck printed: $$(bash \
	    corners/printed_figures.sh $$log)"; fi; \
	  echo; } > $@

# The tests that CI runs
test: ctrl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
