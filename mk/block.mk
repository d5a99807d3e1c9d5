# ---- the routed block (flow/): OpenROAD-flow-scripts, ihp-sg13g2 platform, then the kit's DRC
# and LVS on the merged GDS against a CDL made from the hand-written Verilog ------------------
FLOW_HOME  ?= /opt/orfs/flow
BLK        := $(B)/block
BLK_RES    := $(BLK)/orfs/results/ihp-sg13g2/afcml_block/base
BLK_LOG    := $(BLK)/orfs/logs/ihp-sg13g2/afcml_block/base
# the tap cell (tech/template.yaml taps.cell) is not in the netlist: the flow puts it beside each
# tapless cell (flow/taps.tcl)
BLK_TAP    := $(shell sed -n '/^taps:/,/^[a-z]/s/^  cell: *\([a-z0-9_]*\).*/\1/p' tech/template.yaml)
BLK_CELLS  := $(sort $(shell grep -o '^ *afcml_[a-z0-9_]* ' flow/afcml_block.v) $(BLK_TAP))
BLK_STUB   := $(filter-out $(LOGIC) $(SEQ) $(TIE),$(BLK_CELLS))
# the GDS the kit's DRC and LVS sign off: the flow's, with the NWell band of every row
BLK_GDS    := $(BLK)/afcml_block.gds
# longest signal pin the router sees (sites); bias pins on the block's bias nets are USE POWER
# in the LEF and keep their tracks (afcml/block.py abstract)
BLK_WINDOW := 6
BLK_LEFS   := $(BLK_CELLS:%=$(BLK)/lef/%.lef)
.PHONY: block
block: $(B)/reports/block.json                 ## route the demonstrator block, kit DRC + LVS, gate

$(BLK)/params.tcl: tech/template.yaml $(B)/kit/rules.json $(B)/plan/$(BLK_TAP).json afcml/block.py flow/afcml_block.v \
                   $(foreach c,$(BLK_CELLS),cells/$(c)/cell.yaml cells/$(c)/$(c).lef) | .venv/ok
	$(PY) -m afcml.block params --rules $(B)/kit/rules.json --tap-plan $(B)/plan/$(BLK_TAP).json \
	  --cells "$(BLK_CELLS)" --out $@
$(BLK)/afcml_stub.lib: flow/afcml_block.v afcml/block.py mk/block.mk $(foreach c,$(BLK_STUB),cells/$(c)/cell.yaml) | .venv/ok
	$(PY) -m afcml.block stublib --cells "$(BLK_STUB)" --out $@
# one rule per cell: a pattern rule substitutes only the first % of cells/%/%.lef
define BLK_LEF_RULE
$(BLK)/lef/$(1).lef: cells/$(1)/$(1).lef tech/template.yaml afcml/block.py | .venv/ok
	$$(PY) -m afcml.block abstract --lef $$< --out $$@ \
	  --window $$$$($$(PY) -c "import yaml; print($$(BLK_WINDOW) * yaml.safe_load(open('tech/template.yaml'))['site']['width_grid_um'])")
endef
$(foreach c,$(BLK_CELLS),$(eval $(call BLK_LEF_RULE,$(c))))
# the LVS reference: the hand-written netlist's instances and connections, and the taps the flow
# added, read from its final netlist (which must hold every hand-written instance unchanged)
$(BLK)/afcml_block.cdl: flow/afcml_block.v $(BLK_RES)/6_final.gds $(foreach c,$(BLK_CELLS),cells/$(c)/$(c).cdl) afcml/vlog2cdl.py | .venv/ok
	$(PY) -m afcml.vlog2cdl --verilog $< --final $(BLK_RES)/6_final.v --added $(BLK_TAP) --out $@

# a clean ORFS run each time (its own make tracks its stages; ours tracks the inputs); ORFS runs
# its stages in order (serial make; each stage uses NUM_CORES threads)
$(BLK_RES)/6_final.gds: $(filter-out flow/rules.json flow/wellfill.rb,$(wildcard flow/*)) $(BLK)/params.tcl $(BLK)/afcml_stub.lib $(BLK_LEFS) \
                        $(BLK_CELLS:%=$(B)/gds/%.gds) views/afcml_typ.lib
	@echo "[block] OpenROAD-flow-scripts: $(words $(BLK_CELLS)) masters"
	rm -rf $(BLK)/orfs && mkdir -p $(BLK)/orfs
	cd $(BLK)/orfs && /usr/bin/time -f "%e s wall, %U s user, %S s sys" -o ../orfs.time \
	  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(BLK)/orfs \
	  AFCML=$(CURDIR) B=$(CURDIR)/$(B) AFCML_TAP=$(BLK_TAP) PLACE_SITE=EclSite3 NUM_CORES=$(NPROC) finish > ../orfs.log 2>&1 \
	  || { tail -20 ../orfs.log; exit 1; }

# the NWell band of every row (afcml/block.py wellfill: the kit derives nBuLay from NWell, and the
# steps of a row pair's NWell at the cells' gaps broke it into pieces closer than NBL.b)
$(BLK)/wellfill.txt: $(BLK_RES)/6_final.gds tech/template.yaml $(B)/kit/rules.json afcml/block.py | .venv/ok
	$(PY) -m afcml.block wellfill --def $(BLK_RES)/6_final.def --rules $(B)/kit/rules.json --out $@
$(BLK_GDS): $(BLK_RES)/6_final.gds $(BLK)/wellfill.txt flow/wellfill.rb
	$(KLTMP) $(KLAYOUT) -rd gds=$< -rd top=afcml_block -rd boxes=$(BLK)/wellfill.txt -rd out=$@ -r flow/wellfill.rb
	$(KLTMP) $(KLAYOUT) -rd gds=$@ -rd out=$(BLK)/afcml_block.png -rd notext=1 -r klayout/render.rb

$(BLK)/drc.json: $(BLK_GDS) afcml/drc.py
	$(KLTMP) $(PY) -m afcml.drc --gds $< --top afcml_block --run-dir $(BLK)/drc --report $@ || true
# flat: the NWell of abutting cells and rows merges, so the wells are one net by their VNW
# labels (as the CDL says), and ports are checked by label (afcml/lvs.py run_lvs)
$(BLK)/lvs.json: $(BLK_GDS) $(BLK)/afcml_block.cdl afcml/lvs.py
	$(KLTMP) $(PY) -m afcml.lvs --gds $< --cdl $(BLK)/afcml_block.cdl --top afcml_block \
	  --run-dir $(BLK)/lvs --report $@ --run-mode flat --implicit-nets VNW --port-labels || true

# OpenSTA reads the Liberty files and times the routed netlist with its extracted wires
$(BLK)/sta.log: $(BLK_RES)/6_final.gds flow/sta.tcl views/afcml_typ.lib $(BLK)/afcml_stub.lib
	AFCML_LIBS="views/afcml_typ.lib $(BLK)/afcml_stub.lib" AFCML_NETLIST=$(BLK_RES)/6_final.v \
	  AFCML_SDC=flow/constraint.sdc AFCML_SPEF=$(BLK_RES)/6_final.spef sta -no_init -exit flow/sta.tcl > $@ 2>&1 || true

$(B)/reports/block.json: $(BLK)/drc.json $(BLK)/lvs.json $(BLK)/sta.log flow/rules.json afcml/block.py \
                         $(B)/kit/rules.json $(B)/plan/$(BLK_TAP).json
	@mkdir -p $(@D)
	$(PY) -m afcml.block report --def $(BLK_RES)/6_final.def --route-log $(BLK_LOG)/5_2_route.log \
	  --drc $(BLK)/drc.json --lvs $(BLK)/lvs.json --sta-log $(BLK)/sta.log \
	  --kit-rules $(B)/kit/rules.json --tap-plan $(B)/plan/$(BLK_TAP).json --rules flow/rules.json --out $@

gates: block
