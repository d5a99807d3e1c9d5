# afcml_synth: CDL -> plan -> layout -> kit DRC/LVS -> extraction -> ngspice -> records.
# `make` builds and verifies every cell; `make test` runs the test suite (README.md).
include mk/tools.mk
MAKEFLAGS += -j$(NPROC) --no-print-directory
# mk/seqlib.mk, included before `all`, defines rules: without this its first one was the goal of a bare `make`
.DEFAULT_GOAL := all

# LIBRARY cells pass every gate (layout, extraction, simulation at both corners); CANDIDATE
# cells pass the layout gates but not yet the simulation gates, so they are built and
# reported, not admitted (afcml/records.py).
# two-output logic cells (Y and YB; for hand instantiation) and their one-output twins (abc maps
# onto these: it cannot use a cell with two outputs), then the tie cells
DUAL      := $(foreach g,bufd or2d or3 and2d and3 xor2d mux2 fa,afcml_$(g)_1 afcml_$(g)_4)
SINGLE    := $(foreach g,buf inv and2 nand2 or2 nor2 xor2 xnor2,afcml_$(g)_1 afcml_$(g)_4)
LOGIC     := $(DUAL) $(SINGLE)
TIE       := afcml_tiehi afcml_tielo
SEQ       := $(foreach g,latch dff div2,afcml_$(g)_1 afcml_$(g)_4)
SLEEPDRV  := afcml_sleep_1 afcml_sleep_4
CANDIDATE :=
CELLS     := afcml_tap $(LOGIC) $(TIE) $(SEQ) afcml_bias $(SLEEPDRV) $(CANDIDATE)
SIMCELLS  := $(LOGIC) $(TIE) $(SEQ) afcml_bias
CORNERS := typ slow
B       := build
include mk/seqlib.mk

.SECONDARY:
.PHONY: all venv rules cells drc lvs pex sim gates records test unmet release clean help lef array qa views verilog liberty libs libuse

help:                                          ## list the targets
	@grep -hE '^[a-z]+:.*##' Makefile mk/*.mk | sed 's/:.*##/\t/'

venv: .venv/ok                                 ## Python venv with the project's packages
.venv/ok: requirements.txt
	python3 -m venv .venv && .venv/bin/pip install -q -r requirements.txt && touch $@

rules: $(B)/kit/rules.json                     ## the rule table generated from the kit
$(B)/kit/rules.json: kit/rules.py kit/rule_keys.txt | .venv/ok
	$(PY) -m kit.rules --out $@

# ---- plan and layout ---------------------------------------------------------------------
cells: $(CELLS:%=$(B)/gds/%.gds)               ## plan and draw every cell
PLAN_SRC := afcml/plan.py afcml/geom.py afcml/cdl.py klayout/probe_devices.rb
define PLAN_RULE
$(B)/plan/$(1).json: cells/$(1)/$(1).cdl cells/$(1)/cell.yaml tech/template.yaml $(B)/kit/rules.json $(PLAN_SRC)
	@mkdir -p $$(@D); mk/progress.sh plan $(1) $(B)/plan $(words $(CELLS))
	$$(KLTMP) $(PY) -m afcml.plan --cdl $$< --rules $(B)/kit/rules.json --template tech/template.yaml --out $$@
endef
$(foreach c,$(CELLS),$(eval $(call PLAN_RULE,$(c))))
$(B)/gds/%.gds: $(B)/plan/%.json klayout/draw_cell.rb
	@mkdir -p $(@D); echo "[layout] $*"
	$(KLTMP) $(KLAYOUT) -rd plan=$< -rd rules=$(B)/kit/rules.json -rd out=$@ -r klayout/draw_cell.rb
	$(KLTMP) $(KLAYOUT) -rd gds=$@ -rd out=$(B)/gds/$*.png -r klayout/render.rb

# ---- the device under test: a tapless cell between two tap cells --------------------------
$(B)/dut/%.gds: $(B)/gds/%.gds $(B)/gds/afcml_tap.gds afcml/sandwich.py
	@mkdir -p $(@D)
	$(KLTMP) $(PY) -m afcml.sandwich --cell $* --build $(B) --gds $@ > $(B)/dut/$*.top
$(B)/dut/%_flat.gds: $(B)/gds/%.gds $(B)/gds/afcml_tap.gds afcml/sandwich.py
	@mkdir -p $(@D)
	$(KLTMP) $(PY) -m afcml.sandwich --cell $* --build $(B) --gds $@ --flat --cdl $(B)/dut/$*.cdl > $(B)/dut/$*_flat.top

# ---- kit DRC and LVS ---------------------------------------------------------------------
drc: $(CELLS:%=$(B)/reports/drc/%.json)        ## kit DRC (full deck, --no_density), every cell in one run
# one kit run over a sheet of every device under test (afcml/sheet.py): the kit's ~40 s start-up
# once instead of per cell; the markers are split per cell into build/reports/drc/CELL.json
$(B)/sheet/drc.json: $(CELLS:%=$(B)/dut/%.gds) $(B)/kit/rules.json afcml/sheet.py afcml/drc.py klayout/sheet.rb
	@mkdir -p $(@D)
	$(KLTMP) $(PY) -m afcml.sheet --build $(B) --cells "$(CELLS)" --rules $(B)/kit/rules.json --out $@ --report-dir $(B)/reports/drc || true
$(CELLS:%=$(B)/reports/drc/%.json): $(B)/sheet/drc.json
	@test -f $@ || echo "$@: not written by the DRC sheet run ($<): the records report it missing"
lvs: $(CELLS:%=$(B)/reports/lvs/%.json)        ## kit LVS against the hand-written CDL
$(B)/reports/lvs/%.json: $(B)/dut/%_flat.gds
	@mkdir -p $(@D); mk/progress.sh lvs $* $(@D) $(words $(CELLS))
	$(KLTMP) $(PY) -m afcml.lvs --gds $< --cdl $(B)/dut/$*.cdl --top $$(cat $(B)/dut/$*_flat.top) --run-dir $(B)/lvs/$* --report $@ || true

# ---- extraction and simulation -----------------------------------------------------------
pex: $(SIMCELLS:%=$(B)/pex/%.spice)            ## klayout-pex 2.5D (CC)
$(B)/venv-pex/bin/kpex:
	mk/pex_venv.sh
$(B)/pex/%.spice: $(B)/gds/%.gds afcml/pex.py | $(B)/venv-pex/bin/kpex
	@mkdir -p $(@D); mk/progress.sh pex $* $(@D) $(words $(SIMCELLS))
	$(KLTMP) $(PY) -m afcml.pex --gds $< --top $* --out-dir $(B)/pex/$*_run --netlist $@ --report $(B)/pex/$*.json

sim: $(foreach c,$(SIMCELLS),$(foreach k,$(CORNERS),$(B)/sim/$(c)_$(k).json))   ## ngspice on extracted netlists, both corners
# inputs driven and outputs loaded by the extracted buffer of the same drive (_1 or _4)
DRIVE = $(if $(filter afcml_bias,$(1)),,$(B)/pex/afcml_bufd_$(if $(filter $(TIE),$(1)),1,$(lastword $(subst _, ,$(1)))).spice)
define SIM_RULE
$(B)/sim/$(1)_$(2).json: $(B)/pex/$(1).spice $(B)/pex/afcml_bias.spice $(call DRIVE,$(1)) afcml/sim.py afcml/seqsim.py tech/supply.yaml
	@mkdir -p $$(@D); mk/progress.sh sim "$(1) $(2)" $$(@D) $(words $(SIMCELLS) $(SIMCELLS))
	$(PY) -m $(if $(filter $(1),$(SEQ)),afcml.seqsim,afcml.sim) --cell $(1) --netlist $$< --bias $(B)/pex/afcml_bias.spice \
	  $(addprefix --drive ,$(call DRIVE,$(1))) --corner $(2) --out $$@ || true
endef
$(foreach c,$(SIMCELLS),$(foreach k,$(CORNERS),$(eval $(call SIM_RULE,$(c),$(k)))))

# ---- records, the table and the unmet list ------------------------------------------------
# `gates`: every stage whose records the table (afcml.records) and the unmet list (afcml.unmet,
# rows in tech/spec.yaml) read; the fragments add theirs (mk/block.mk). A stage that fails writes
# a fail record and make goes on; the table fails the build on a library cell's gate, and every
# other record that is missing or past its limit is a row of the unmet list.
gates: drc lvs sim array qa verilog liberty datasheet power $(CELLS:%=$(B)/reports/lef/%.json) $(CELLS:%=$(B)/reports/orig/%.json)
RECORDS = $(PY) -m afcml.records --build $(B) --cells "$(CELLS)" --candidates "$(CANDIDATE)" --corners "$(CORNERS)"
TABLE  ?= tech/spec.yaml
UNMET   = $(PY) -m afcml.unmet --table $(TABLE) --build $(B) --cells "$(CELLS)" --corners "$(CORNERS)"
PYTEST  = $(PY) -m pytest -q -p no:cacheprovider -n auto --junitxml=$(B)/reports/pytest.xml tests/cases
# the table, then $(1) if the table passed, then the list whatever they said; the pytest rows read
# the report of a `make test` of this build only (a report left by an earlier build is removed)
VERIFY  = @rm -f $(B)/reports/pytest.xml; $(RECORDS); rc=$$?; if [ $$rc -eq 0 ]; then $(1); rc=$$?; fi; $(UNMET); exit $$rc
all: gates                                     ## build and verify every cell: the table of cells x gates, then the unmet list
	$(call VERIFY,true)
records: gates                                 ## per-cell sign-off records and the table
	$(RECORDS)
test: gates                                    ## build and verify every cell, the test suite, then the unmet list
	$(call VERIFY,$(PYTEST))
unmet: | .venv/ok                              ## print the unmet list from the records in build/ (make / make test write them)
	@$(UNMET)
# a release is a tarball of the views; it is cut from the records of a `make test` and refused,
# with the list printed, while the list holds a row
VERSION ?= $(shell git describe --tags --always 2>/dev/null || echo dev)
RELEASE := $(B)/release/afcml-$(VERSION).tar.gz
release: | .venv/ok                            ## the views as build/release/afcml-VERSION.tar.gz, refused while the unmet list holds a row
	@$(UNMET) --strict
	@mkdir -p $(dir $(RELEASE))
	tar czf $(RELEASE).tmp views cells/afcml_site.lef $(foreach c,$(CELLS),cells/$(c)/$(c).lef) docs/datasheet reports && mv $(RELEASE).tmp $(RELEASE)
	@echo "release: $(RELEASE)"

clean:
	rm -rf $(B)

# ---- abutment: every cell in rows N/FS/N, some mirrored, tapless cells between taps ------
array: $(B)/reports/array.json                 ## abutment array through the kit DRC
$(B)/reports/array.json: $(CELLS:%=$(B)/gds/%.gds) afcml/array.py klayout/array.rb
	@mkdir -p $(@D); echo "[array] $(words $(CELLS)) cells in 3 rows"
	$(KLTMP) $(PY) -m afcml.array --build $(B) --cells "$(CELLS)" --out $(B)/array/array.gds
	$(KLTMP) $(PY) -m afcml.drc --gds $(B)/array/array.gds --top afcml_array --run-dir $(B)/array/drc --report $@ || true

# ---- views: LEF (committed, regenerated with `make lef`), checked against the layout ----------
lef: cells                                     ## regenerate the committed LEF abstracts (then commit them)
	for c in $(CELLS); do $(PY) -m afcml.lef --gds $(B)/gds/$$c.gds --cell $$c --out cells/$$c/$$c.lef || exit 1; done
	$(PY) -m afcml.lef --site-out cells/afcml_site.lef
# the check never rewrites the committed file: a layout change without `make lef` fails here
define LEF_RULE
$(B)/reports/lef/$(1).json: $(B)/gds/$(1).gds cells/$(1)/$(1).lef afcml/lef.py
	@mkdir -p $$(@D)
	$(PY) -m afcml.lef --gds $$< --cell $(1) --check cells/$(1)/$(1).lef > $$@.log 2>&1; \
	  echo "{\"cell\": \"$(1)\", \"match\": $$$$([ $$$$? -eq 0 ] && echo true || echo false)}" > $$@
endef
$(foreach c,$(CELLS),$(eval $(call LEF_RULE,$(c))))

# ---- views: Verilog models (committed, regenerated with `make views`), checked against ngspice ----
views:                                         ## regenerate the committed Verilog models (then commit them)
	$(PY) -m afcml.verilog --cells "$(CELLS)" --out views/afcml.v
verilog: $(B)/reports/verilog.json             ## Verilog models: up to date, and iverilog = ngspice truth tables
$(B)/reports/verilog.json: views/afcml.v afcml/verilog.py $(foreach c,$(SIMCELLS),$(foreach k,$(CORNERS),$(B)/sim/$(c)_$(k).json))
	@mkdir -p $(@D)
	$(PY) -m afcml.verilog --cells "$(CELLS)" --check views/afcml.v && \
	  $(PY) -m afcml.verilog --cells "$(CELLS)" --models views/afcml.v --sim-dir $(B)/sim --corners "$(CORNERS)" --report $@ \
	  || echo '{"pass": false}' > $@

# ---- views: Liberty per corner (committed, regenerated with `make libs`), NLDM from ngspice ------
liberty: $(foreach k,$(CORNERS),$(B)/reports/liberty_$(k).json)   ## characterise, write, compare with the committed files, re-simulate one arc per cell
define LIB_RULE
$(B)/lib/$(1)_$(2).json: $(B)/pex/$(1).spice $(B)/pex/afcml_bias.spice afcml/liberty.py afcml/sim.py tech/supply.yaml
	@mkdir -p $$(@D)
	$(PY) -m afcml.liberty char --cell $(1) --netlist $$< --bias $(B)/pex/afcml_bias.spice --corner $(2) --out $$@ || true
endef
$(foreach c,$(LOGIC),$(foreach k,$(CORNERS),$(eval $(call LIB_RULE,$(c),$(k)))))
# the voltage_map takes afcml_bias's operating point, the dividers' min_period their toggle rate
$(B)/views/afcml_%.lib: $(foreach c,$(LIBCELLS),$(call LIBREC,$(c),%)) $(SLEEP_LEAK) \
                        $(foreach c,afcml_bias $(filter afcml_div2_%,$(SEQ)),$(B)/sim/$(c)_%.json)
	@mkdir -p $(@D)
	$(PY) -m afcml.liberty write --build $(B) --cells "$(LIBCELLS)" --corner $* --leak $(SLEEP_LEAK) --out $@
# The committed file must equal the one written from this run's characterisation, byte for byte
# (the flow is deterministic: canonical extracted netlists, one ngspice thread); verify names the
# first differing lines; the check never rewrites it: `make libs` does, and the change is committed.
$(B)/reports/liberty_%.json: $(B)/views/afcml_%.lib views/afcml_%.lib
	@mkdir -p $(@D)
	$(PY) -m afcml.liberty verify --build $(B) --cells "$(LIBCELLS)" --corner $* --lib views/afcml_$*.lib \
	  --written $< --bias $(B)/pex/afcml_bias.spice --power-cell afcml_bufd_1 --pulse-cell afcml_dff_1 --report $@ || true
# off the grid at the tables' far corner (70 ps, 5 fF): the first input's arcs of a logic cell,
# clock-to-Q and the setup of both data edges of a flip-flop, against the interpolated committed
# tables (a fail record is the unmet row uc4.liberty_offgrid)
$(B)/reports/liberty_offgrid_typ.json: views/afcml_typ.lib $(B)/lib/afcml_or2d_1_typ.json $(B)/lib/afcml_dff_1_typ.json $(B)/pex/afcml_bias.spice
	@mkdir -p $(@D)
	$(PY) -m afcml.liberty verify --build $(B) --cells "afcml_or2d_1 afcml_dff_1" --corner typ --lib views/afcml_typ.lib \
	  --slew 70 --load 5 --work $(B)/lib/verify_offgrid --bias $(B)/pex/afcml_bias.spice --report $@ || true
gates: $(B)/reports/liberty_offgrid_typ.json
# ---- views: the Liberty as a block flow reads it (afcml/libuse.py): lint against the records,
# OpenSTA (no warning; report_power of the block's netlist = the cells' static power), yosys
# (read_liberty -lib; synth, dfflibmap, abc -liberty on the designs of tests/cases/synth, each proven
# equivalent to its RTL on the functional models of views/afcml.v) --------
libuse: $(foreach k,$(CORNERS),$(B)/reports/libuse_lint_$(k).json $(B)/reports/libuse_sta_$(k).json) $(B)/reports/libuse_synth.json   ## Liberty lint, OpenSTA power, yosys mapping
$(B)/reports/libuse_lint_%.json: views/afcml_%.lib $(foreach c,$(LIBCELLS),$(call LIBREC,$(c),%)) $(SLEEP_LEAK) afcml/libuse.py | .venv/ok
	@mkdir -p $(@D)
	$(PY) -m afcml.libuse lint --lib $< --build $(B) --corner $* --cells "$(LIBCELLS)" --leak $(SLEEP_LEAK) --report $@ || true
$(B)/reports/libuse_sta_%.json: views/afcml_%.lib $(foreach c,$(LIBCELLS),$(call LIBREC,$(c),%)) $(B)/block/afcml_stub.lib flow/afcml_block.v flow/constraint.sdc afcml/libuse.py afcml/vlog2cdl.py | .venv/ok
	@mkdir -p $(@D)
	$(PY) -m afcml.libuse sta --lib $< --stub $(B)/block/afcml_stub.lib --netlist flow/afcml_block.v --top afcml_block \
	  --sdc flow/constraint.sdc --build $(B) --corner $* --work $(B)/libuse/sta_$* --report $@ || true
SYNTH_DESIGNS := counter4 adder8 parity16
$(B)/reports/libuse_synth.json: views/afcml_typ.lib views/afcml.v $(SYNTH_DESIGNS:%=tests/cases/synth/%.v) afcml/libuse.py | .venv/ok
	@mkdir -p $(@D)
	$(PY) -m afcml.libuse synth --lib views/afcml_typ.lib --models views/afcml.v \
	  --design $(SYNTH_DESIGNS:%=tests/cases/synth/%.v) --top $(SYNTH_DESIGNS) \
	  --work $(B)/libuse/synth --report $@ || true
gates: libuse
libs: $(foreach k,$(CORNERS),$(B)/views/afcml_$(k).lib)   ## characterise and rewrite the committed Liberty files (then commit them)
	cp $^ views/

# ---- originality: no cell equals a kit sg13g2_stdcell cell (Activ, GatPoly, Metal1 XOR) ------
$(B)/reports/orig/%.json: $(B)/gds/%.gds afcml/originality.py
	@mkdir -p $(@D)
	$(PY) -m afcml.originality --gds $< --cell $* --report $@ || true

# ---- template QA: our own deck checks each cell against tech/template.yaml -----------------
qa: $(CELLS:%=$(B)/reports/qa/%.json)          ## template QA deck (height, grid, rails, tracks, wells, edges, pins)
$(B)/reports/qa/%.json: $(B)/gds/%.gds klayout/template_qa.drc tech/template.yaml afcml/qa.py
	@mkdir -p $(@D)
	$(KLTMP) $(PY) -m afcml.qa --gds $< --top $* --rules $(B)/kit/rules.json --report $@ || true
include mk/datasheet.mk
include mk/block.mk
include mk/power.mk
