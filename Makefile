PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
XSCHEM_HOME := $(HOME)/.xschem

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/imacyc_ctrl.sv
COSIM := sim/imacyc_ctrl_cosim.sv

.PHONY: all netlist rtl layout extract layout-plots sim test unit rtl-test signoff clean crossed crossed-runs mismatch FORCE

all: netlist rtl layout extract

# Schematics to SPICE
# Every netlist is remade, because a parent depends on its children's symbols.
netlist: | build/xschem $(XSCHEM_HOME)
	@for sch in $(SCHEMATICS); do \
	  name=$$(basename $$sch .sch); \
	  xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $$name.spice $$sch >build/xschem/$$name.log 2>&1 \
	    && test -s build/xschem/$$name.spice \
	    || { cat build/xschem/$$name.log; echo "xschem failed on $$sch"; exit 1; }; \
	done
	@echo "netlisted $(words $(SCHEMATICS)) schematics into build/xschem"

# Controller for co-simulation
rtl: build/rtl/imacyc_ctrl.vvp

build/rtl/imacyc_ctrl.vvp: $(RTL) $(COSIM) | build/rtl
	iverilog -g2012 -Wall -o $@ -s imacyc_ctrl_cosim $(RTL) $(COSIM)

build/xschem build/rtl $(XSCHEM_HOME):
	mkdir -p $@

# Eight levels at the typical corner
sim: all
	$(SIGNOFF) sim signoff/imacyc.toml levels --corner tt

# Short tests, then the whole sign-off
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

rtl-test: | build/rtl
	iverilog -g2012 -Wall -o build/rtl/ctrl_tb.vvp -s imacyc_ctrl_tb $(RTL) tests/rtl/imacyc_ctrl_tb.sv
	vvp -n build/rtl/ctrl_tb.vvp

signoff: all
	$(SIGNOFF) run signoff/mdac.toml -j $(JOBS)
	$(SIGNOFF) run signoff/imacyc.toml -j $(JOBS)
	@echo "signoff/pending:"; cat signoff/pending

test: all unit rtl-test signoff

clean:
	rm -rf build

# Drawn cells from their Magic scripts
LAYOUT_CELLS := imacyc_stage imacyc_cmfb imacyc_ota imacyc_mdac
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

build/layout/imacyc_%.gds: layout/%.tcl layout/lib.tcl | build/layout
	cd build/layout && $(MAGIC) ../../$< >$*.log 2>&1
	@grep -q "^drc errors: 0" build/layout/$*.log || { grep "^drc errors" build/layout/$*.log; echo "magic failed on $<"; exit 1; }

build/layout/imacyc_mdac.gds: build/layout/imacyc_stage.gds build/layout/imacyc_ota.gds build/layout/imacyc_cmfb.gds

build/layout:
	mkdir -p $@

# Simulated netlists of the drawn cells: Magic's extraction through signoff extract, named after the schematics,
# with the parallel fingers of each device written as one instance of the whole width (tools/merge_fingers.py)
extract: netlist layout
	$(SIGNOFF) extract layout/extract.toml $(LAYOUT_CELLS) --to build/extracted
	@for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	@echo "merged the fingers of $(words $(LAYOUT_CELLS)) extracted cells into build/merged"

# Layout pictures for doc/plots
layout-plots: layout
	klayout -b -r tools/layout_plot.py -rd cells="$(LAYOUT_CELLS)"

# Block benches at the crossed corners of benches/crossed.toml, outside CI
# The short benches run two at a time. settle runs alone and last, because it runs two simulations of its own and
# takes 10 to 15 CPU minutes a corner. The comparator runs once without mismatch (--samples 0), because its row is a
# 30-sample mismatch run.
CROSSED_CORNERS := ss_cold_high ff_hot_low ff_cold ss_cold_rclow ff_hot_rchigh sf_typ fs_typ
CROSSED_BENCHES := startup loop ota_op switches comp edges onehot decision phases
CROSSED_FLAGS_comp := --samples 0
CROSSED_BLOCK_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)/$(corner).log))
CROSSED_SETTLE_LOGS := $(foreach corner,$(CROSSED_CORNERS),build/crossed/settle/$(corner).log)

crossed: crossed-runs
	@for log in $(CROSSED_BLOCK_LOGS) $(CROSSED_SETTLE_LOGS); do \
	  echo "== $$log, $$(tail -1 $${log%.log}.cpu) s CPU"; grep -E "^row |^rc " $$log; \
	done
	@for corner in $(CROSSED_CORNERS); do \
	  grep -H "^threshold_error_mv" build/crossed/comp/$$corner/spec/comp/$$corner/run.log; \
	done
	@! grep -l -E "^row .*missed|^rc [1-9]" $(CROSSED_BLOCK_LOGS) $(CROSSED_SETTLE_LOGS)

crossed-runs: all
	@$(MAKE) -s -k -j 2 $(CROSSED_BLOCK_LOGS)
	@$(MAKE) -s -k -j 1 $(CROSSED_SETTLE_LOGS)

build/crossed/%.log: FORCE
	@mkdir -p $(@D)
	@/usr/bin/time -f %U -o build/crossed/$*.cpu $(SIGNOFF) sim benches/crossed.toml $(*D) --corner $(*F) -j 1 \
	  --out build/crossed/$* $(CROSSED_FLAGS_$(*D)) >$@ 2>&1; echo "rc $$?" >>$@

FORCE:

# Whole converter over device mismatch, outside CI: the eight-level bench at ff_hot, nominal and four samples
# (benches/mismatch.toml), each calibrated on its own forced conversions. One ngspice for each sample and two
# samples at a time. A calibration that finds its records out of range fails the run. The records of every sample
# are printed whatever the exit status, which stays that of signoff sim: while the model is not built, the levels
# bench's row agreement has no value and the run exits 1 with levels_mismatch judged.
mismatch: all
	@IMACYC_JOBS=1 $(SIGNOFF) sim benches/mismatch.toml levels --corner ff_hot -j 2 --out build/mismatch; status=$$?; \
	for log in build/mismatch/spec/levels/*/command.log; do \
	  echo "== $$log"; grep -E "^(gain|offset_mv|step_up_mv|step_down_mv|forced_up_mv|forced_down_mv|code_below|code_above|inl_lsb) =" $$log; \
	done; exit $$status
