# tacklane

PYTHON ?= python3
CONFIG := signoff/lane.toml

.PHONY: setup lane crossed model channel test unit signoff pending plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup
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

model: setup
	signoff sim $(CONFIG) model --corner tt

channel: setup
	$(PYTHON) benches/channel.py

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	signoff run $(CONFIG) > build/signoff.log 2>&1; status=$$?; cat build/signoff.log; exit $$status

pending:
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

test: setup
	@mkdir -p build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@$(MAKE) --no-print-directory pending
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

plots: setup
	$(PYTHON) benches/channel.py --plot

clean:
	rm -rf build
