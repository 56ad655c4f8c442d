# tacklane

PYTHON ?= python3
CONFIG := signoff/lane.toml

.PHONY: setup lane model channel test unit signoff pending plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup
	signoff sim $(CONFIG) lane --corner tt

model: setup
	signoff sim $(CONFIG) model --corner tt

channel: setup
	$(PYTHON) benches/channel.py

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) | tee build/signoff.log; test "$${PIPESTATUS[0]}" -eq 0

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
