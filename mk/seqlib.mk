# ---- Liberty of the sequential cells and the sleep leakage of every cell --------------------------
# afcml/seqchar.py characterises a latch / dff / div2 on its extracted netlist: clock-to-output
# NLDM tables, setup and hold (one ngspice process per cell and corner); the Liberty writer
# (Makefile, `liberty`) takes them beside the logic cells'.
LIBCELLS := $(LOGIC) $(SEQ) $(TIE)
# a cell's characterisation record: NLDM for logic and sequential cells, the operating-point bench
# for a tie cell (no arc)
LIBREC = $(if $(filter $(TIE),$(1)),$(B)/sim/$(1)_$(2).json,$(B)/lib/$(1)_$(2).json)
define SEQLIB_RULE
$(B)/lib/$(1)_$(2).json: $(B)/pex/$(1).spice $(B)/pex/afcml_bias.spice afcml/seqchar.py afcml/sim.py afcml/seqsim.py tech/supply.yaml
	@mkdir -p $$(@D); echo "[seqchar] $(1) $(2)"
	$(PY) -m afcml.liberty char --cell $(1) --netlist $$< --bias $(B)/pex/afcml_bias.spice --corner $(2) --out $$@ || true
endef
$(foreach c,$(SEQ),$(foreach k,$(CORNERS),$(eval $(call SEQLIB_RULE,$(c),$(k)))))

# Sleep currents per cell: afcml.sleepsim leak on the extracted netlists (mk/power.mk); the
# Liberty header names the level it came from.
SLEEP_LEAK ?= $(B)/sleep/leak.json
