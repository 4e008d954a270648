CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
MERGED := build/extracted/chg_core_merged.spice

# python packages are installed on first use, so a fresh machine needs no set-up step
need = @$(PYTHON) -c 'import $(1)' 2>/dev/null || $(PYTHON) -m pip install --quiet $(1)

.PHONY: charge test unit signoff sim-% plots model-params characteristics divider-run crossings clean

charge: $(MERGED)
	signoff sim signoff/charger.toml charge --corner tt

unit: $(MERGED)
	$(call need,numpy)
	$(call need,pytest)
	$(PYTHON) -m pytest -q tests

signoff: $(MERGED)
	@echo "open items (signoff/pending):"; cat signoff/pending
	@# the configurations run side by side, each into its own log, which is printed when it ends
	@mkdir -p build/logs; status=0; runs=""; \
	for config in $(SIGNED); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$log"; \
	done; \
	for run in $$runs; do wait $${run%%:*} || status=1; cat $${run#*:}; done; exit $$status

test: layout unit signoff

sim-%: $(MERGED)
	signoff sim signoff/charger.toml $* --corner $(or $(CORNER),tt)

# datasheet plots, from typical-corner runs, the copy runs over mismatch and the model's charge run
plots: $(MERGED)
	$(call need,numpy)
	$(call need,matplotlib)
	$(call need,pytest)
	for bench in charge cv link; do signoff sim signoff/charger.toml $$bench --corner tt --samples 0 || exit 1; done
	signoff sim signoff/curves/curves.toml taper --corner tt --out build/curves
	signoff sim signoff/charger.toml copy --corner tt,slow,fast -j $(or $(JOBS),4) --out build/curves_copy
	$(PYTHON) -m pytest -q tests/test_model.py -k charge
	$(PYTHON) doc/plots.py

# the model's parameters at the typical corner, copied in as a test input of the model's benches
model-params: $(MERGED)
	signoff sim signoff/charger.toml model --corner tt --out build/model-params
	{ cat build/model-params/spec/model/tt/chg_model.params; \
	  echo "# copied into tests/cases by make model-params"; } > tests/cases/model_params_tt.txt

# datasheet tables from the run folders of the last signoff run (RUN names it in the tables)
characteristics:
	$(PYTHON) doc/characteristics.py $(or $(SPEC),build/signoff/charger/spec) "$(or $(RUN),signoff run of the charger)"

# each block's shortest bench at the crossings outside the signed corners; kept out of CI
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_passives_low,ff_passives_high
crossings: $(MERGED)
	signoff sim signoff/crossings/crossings.toml copy cc_set drain link stability startup well \
		--corner $(CROSSINGS) --samples 0 -j $(or $(JOBS),4) --out build/crossings
	@# the cv point needs an input of at least 4.5 V, above the 3.6 V of three crossings
	signoff sim signoff/crossings/crossings.toml cv --corner $(CROSSINGS) --at vdd=4.5,5.5 \
		--samples 0 -j $(or $(JOBS),4) --out build/crossings_cv

# cv bench on a copy whose divider ratio is raised by about 2%; kept out of CI
divider-run:
	rm -rf build/divider && mkdir -p build/divider
	git ls-files | tar -cf - -T - | tar -xf - -C build/divider
	cd build/divider && patch -p1 < tests/cases/divider_ratio_2pct.patch
	$(MAKE) -C build/divider layout
	cd build/divider && signoff sim signoff/charger.toml cv --corner tt --samples 0

# chg_core layout, its extraction, the merged netlist that the sign-off simulates, and its plot
LAYOUT_PYTHON = $(PYTHON_EXE)
.PHONY: layout
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python that has the klayout module" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/chg_core.py build/gds/chg_core.gds
	$(call need,matplotlib)
	$(PYTHON) layout/plot.py build/gds/chg_core.gds doc/plots/chg_core_layout.png
	rm -f build/extracted/magic/chg_core.spice build/extracted/chg_core_merged.spice
	@# signoff extract refuses a layout that does not match its schematic. Such a layout gets no
	@# merged netlist, and the lvs check of the sign-off reports it.
	-signoff extract -D merged= signoff/chg_core.toml chg_core --to build/extracted/magic
	test ! -f build/extracted/magic/chg_core.spice || $(LAYOUT_PYTHON) layout/merge_units.py \
		build/extracted/magic/chg_core.spice build/gds/chg_core.gds build/extracted/chg_core_merged.spice

clean:
	rm -rf build spec

# every bench of the charger simulates the merged extraction, so it is made first when missing or older than its sources
$(MERGED): layout/chg_core.py layout/merge_units.py spice/chg_core.spice signoff/chg_core.toml
	$(MAKE) layout
	@test -f $@ || { echo "make layout wrote no $@: the layout does not match its schematic" >&2; exit 1; }
