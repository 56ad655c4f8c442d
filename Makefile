# tacklane

PYTHON ?= python3
CONFIG := signoff/lane.toml

.PHONY: setup lane lane-corners model channel test unit signoff pending plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup
	signoff sim $(CONFIG) lane --corner tt

# the transistor lane at every corner, one ngspice thread each, about 40 CPU-minutes a corner
lane-corners: setup
	@mkdir -p build
	@status=0; pids=""; \
	for corner in tt ss_hot ss_cold ff_cold; do \
	  LANE_CORNERS=all signoff sim $(CONFIG) lane --corner $$corner --out build/lane-$$corner > build/lane-$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt ss_hot ss_cold ff_cold; do echo "== $$corner"; grep -v '^lane:' build/lane-$$corner.log; done; \
	exit $$status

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
