# ---- datasheet: one markdown page per cell family, from the records (afcml/datasheet.py) ------
# Layout images small enough to commit: klayout/render.rb at 8 px/um (at most 1600 px wide).
# Sleep currents from build/sleep/leak.json (mk/power.mk, extracted netlists).
DS_IMG := $(CELLS:%=$(B)/datasheet_img/%.png)
$(B)/datasheet_img/%.png: $(B)/gds/%.gds klayout/render.rb
	@mkdir -p $(@D)
	$(KLTMP) $(KLAYOUT) -rd gds=$< -rd out=$@ -rd umpx=8 -rd width=1600 -r klayout/render.rb
datasheet: $(B)/datasheet/README.md                   ## the datasheet pages (build/datasheet)
$(B)/datasheet/README.md: $(DS_IMG) $(foreach c,$(SIMCELLS),$(foreach k,$(CORNERS),$(B)/sim/$(c)_$(k).json)) \
  $(foreach c,$(CELLS),cells/$(c)/$(c).lef) $(CORNERS:%=views/afcml_%.lib) $(B)/sleep/leak.json $(B)/sleep/leak_afcml_sleep_4.json \
  $(CELLS:%=$(B)/plan/%.json) afcml/datasheet.py afcml/libread.py tech/kit_equiv.yaml tech/supply.yaml
	$(PY) -m afcml.datasheet --build $(B) --cells "$(CELLS)" --corners "$(CORNERS)" \
	  --img-dir $(B)/datasheet_img --out $(B)/datasheet
datasheet-docs: datasheet                             ## copy the datasheet into docs/datasheet (then commit it)
	rm -rf docs/datasheet && mkdir -p docs && cp -r $(B)/datasheet docs/datasheet
.PHONY: datasheet datasheet-docs
