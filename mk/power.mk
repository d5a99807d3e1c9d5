# ---- sleep benches and the power model on the extracted netlists (afcml.sleepsim, afcml.gating,
# afcml.cmospower, afcml.power); `power` is part of `gates`. Outputs: build/sleep/*.json,
# build/power/*.json, and the committed reports/sleep.md, reports/power.md, reports/power_*.png.
# A bench that fails writes its fail record and make goes on (`|| true`): the unmet list reads
# every record here (tech/spec.yaml: uc3.* power.json, dev.sleep leak*.json, dev.wake and dev.vce
# wake.json), so a failed or missing one is a row of the list, never a pass.
.PHONY: sleep power
PX        := $(B)/pex
GATED     := afcml_bufd_1 afcml_bufd_4
pex: $(SLEEPDRV:%=$(PX)/%.spice)

sleep: $(B)/sleep/leak.json $(B)/sleep/leak_afcml_sleep_4.json $(B)/sleep/wake.json reports/sleep.md   ## sleep currents and wake-up on extracted netlists
SLEEP_DEPS := $(PX)/afcml_bias.spice afcml/sleepsim.py afcml/sim.py tech/sleep.yaml tech/supply.yaml
# sleep currents: the bench behind a driver, with the cells asleep behind it. The library's run
# (every row cell, behind afcml_sleep_1) feeds the Liberty; afcml_sleep_4 has its own, with one
# afcml_bufd_4 behind it
define LEAK_RULE
$(1): $(2:%=$(PX)/%.spice) $(PX)/$(3).spice $(SLEEP_DEPS)
	@mkdir -p $$(@D); echo "[sleep] leak behind $(3)"
	$(PY) -m afcml.sleepsim leak --cells $(call commas,$(2)) --corners $(call commas,$(CORNERS)) --netlist-dir $(PX) \
	  --driver $(PX)/$(3).spice --bias $(PX)/afcml_bias.spice --out $$@ || true
endef
$(eval $(call LEAK_RULE,$(B)/sleep/leak.json,$(LIBCELLS),afcml_sleep_1))
$(eval $(call LEAK_RULE,$(B)/sleep/leak_afcml_sleep_4.json,afcml_bufd_4,afcml_sleep_4))
# the wake-up benches, one ngspice process per block and corner (run in parallel), then merged;
# wake_1.json (16 x afcml_bufd_1 behind afcml_sleep_1) is not in the flow: on the extracted
# netlists its operating point at typ fails (NaN), and it costs as much again
WAKE_4 := --netlist-dir $(PX) --driver $(PX)/afcml_sleep_4.spice
WAKE_1 := --block afcml_bufd_1 --netlist-dir $(PX) --driver $(PX)/afcml_sleep_1.spice
$(B)/sleep/wake_%.json: $(PX)/afcml_bufd_1.spice $(PX)/afcml_bufd_4.spice $(SLEEPDRV:%=$(PX)/%.spice) tech/package.yaml $(SLEEP_DEPS)
	@mkdir -p $(@D); echo "[sleep] wake $*"
	$(PY) -m afcml.sleepsim wake $(if $(filter 1_%,$*),$(WAKE_1),$(WAKE_4)) --corners $(lastword $(subst _, ,$*)) \
	  --bias $(PX)/afcml_bias.spice --out $@ || true
$(B)/sleep/wake.json: $(CORNERS:%=$(B)/sleep/wake_4_%.json)
	$(PY) -m afcml.sleepsim merge $^ --out $@ || true
$(B)/sleep/wake_1.json: $(CORNERS:%=$(B)/sleep/wake_1_%.json)
	$(PY) -m afcml.sleepsim merge $^ --out $@ || true
reports/sleep.md: $(B)/sleep/leak.json $(B)/sleep/wake.json $(B)/sleep/leak_afcml_sleep_4.json
	$(PY) -m afcml.sleepsim report --leak $< --wake $(B)/sleep/wake.json --driver-leak $(B)/sleep/leak_afcml_sleep_4.json --out $@

power: $(B)/power/power.json                   ## power model: eq. 4-13 of seed 000 on our cells, kit CMOS crossover
GATE_DEPS := $(PX)/afcml_bias.spice afcml/gating.py afcml/sleepsim.py tech/power.yaml tech/sleep.yaml tech/supply.yaml
$(B)/power/gating_afcml_bufd_1.json: $(PX)/afcml_bufd_1.spice $(PX)/afcml_sleep_1.spice $(GATE_DEPS)
$(B)/power/gating_afcml_bufd_4.json: $(PX)/afcml_bufd_4.spice $(PX)/afcml_sleep_4.spice $(GATE_DEPS)
$(B)/power/gating_afcml_bufd_%.json:
	@mkdir -p $(@D); echo "[power] gating 16 x afcml_bufd_$*"
	$(PY) -m afcml.gating --block afcml_bufd_$* --n 16 --driver $(PX)/afcml_sleep_$*.spice --netlist-dir $(PX) \
	  --bias $(PX)/afcml_bias.spice --out $@ || true
$(B)/power/cmos.json: afcml/cmospower.py tech/power.yaml | .venv/ok
	@mkdir -p $(@D); echo "[power] kit CMOS cells"
	$(PY) -m afcml.cmospower --out $@ || true
$(B)/power/power.json: $(GATED:%=$(B)/power/gating_%.json) $(B)/power/cmos.json $(B)/sleep/leak.json $(B)/sleep/wake.json reports/sleep.md \
    $(foreach c,$(LOGIC),$(foreach k,$(CORNERS),$(B)/sim/$(c)_$(k).json)) afcml/power.py afcml/powerreport.py
	$(PY) -m afcml.power --build $(B) --cells "$(LOGIC)" --gating $(GATED:%=$(B)/power/gating_%.json) \
	  --leak $(B)/sleep/leak.json --cmos $(B)/power/cmos.json --out $@ --md reports/power.md --png-dir reports || true
