# tacklane

PYTHON ?= python3
CONFIG := signoff/lane.toml

.PHONY: setup lane crossed model divider-starts channel test unit signoff pending plots layout layout-image clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup layout
	signoff sim $(CONFIG) lane --corner tt

# the block benches once at each crossed corner, outside CI
CROSSED_BENCHES := term ctle bias selforce sampler dfe divider cml2cmos deser interp
CROSSED_CORNERS := ss_cold_high ff_hot_low ss_hot_bcs ff_cold_wcs
crossed: setup
	@mkdir -p build/crossed
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim corners/crossed.toml $$bench --corner $$corner --samples 0 --out build/crossed/$$bench-$$corner \
	    > build/crossed/$$bench-$$corner.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossed/$$bench-$$corner.log; \
	done; done; exit $$status

model: setup layout
	signoff sim $(CONFIG) model --corner tt

# The lane at tt with div_rst released while its clocks run, at four instants one sampler
# clock period apart, so that the dividers start in each of their four states; outside CI.
# Each run's configuration is written into build/ from $(CONFIG) with the release added.
DIVIDER_RELEASES := 0.5 0.625 0.75 0.875
divider-starts: setup layout
	@mkdir -p build/divider-starts
	@for release in $(DIVIDER_RELEASES); do \
	  sed 's|command = "python3 benches/lane.py"|command = "python3 benches/lane.py --release-after '$$release'"|' \
	    $(CONFIG) > build/divider-starts/lane-$$release.toml; \
	  grep -q -- "--release-after $$release" build/divider-starts/lane-$$release.toml || exit 1; \
	  signoff sim build/divider-starts/lane-$$release.toml lane --corner tt --out build/divider-starts/$$release \
	    > build/divider-starts/$$release.log 2>&1 & \
	done; wait; status=0; for release in $(DIVIDER_RELEASES); do \
	  echo "div_rst released $$release ns after the clocks start:"; \
	  grep -E '^(bit_errors|rotation|monitor_mismatches|divider_phase_ps) =' build/divider-starts/$$release/spec/lane/tt/command.log \
	    || status=1; \
	  tail -n 1 build/divider-starts/$$release.log; \
	done; exit $$status

channel: setup
	$(PYTHON) benches/channel.py

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	@mkdir -p build
	signoff run $(CONFIG) > build/signoff.log 2>&1; status=$$?; cat build/signoff.log; exit $$status

pending:
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# every configuration in signoff/, the drawn core first because it is short
CONFIGS := signoff/dfe_core.toml signoff/lane.toml
test: setup layout
	@mkdir -p build
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & \
	done; wait
	@for config in $(CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done
	@$(MAKE) --no-print-directory pending
	@status=0; for config in $(CONFIGS); do \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

plots: setup
	$(PYTHON) benches/channel.py --plot

# drawn blocks, with KLayout's Python and the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	@mkdir -p build/gds
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) layout/dfe_core.py build/gds/dfe_core.gds

layout-image: layout
	$(KLAYOUT_PYTHON) layout/render.py build/gds/dfe_core.gds doc/img/dfe_core_layout.png

clean:
	rm -rf build
