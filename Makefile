# Agrip pulse generator

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CORNERS := typ slow_hot slow_cold fast_cold fast_hot
SIM := build/signoff

.PHONY: setup test check pulse ring recorded clean

# Set up the Python environment
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Run the measurement tests
test: setup
	python3 -m pytest -v tests

# Run the tests and every signoff configuration
check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt || status=1; \
	done; exit $$status

# Simulate and plot one trimmed burst at typ
pulse: setup
	signoff sim signoff/agrip.toml pulse --corner typ --samples 0
	python3 benches/plot_pulse.py $(SIM)/agrip.sim.pulse/spec/pulse/typ/final.txt doc/pulse_typ.png

# Characterise the ring alone at every corner
ring: setup
	mkdir -p build/ring results
	for corner in $(CORNERS); do \
		signoff sim signoff/agrip.toml ring --corner $$corner > build/ring/$$corner.txt || exit 1; \
	done
	python3 benches/ring_table.py --output results/ring.md $(foreach corner,$(CORNERS),build/ring/$(corner).txt)

# Recorded runs outside CI: frequency codes 0 and 7 at fast_cold
recorded: setup
	mkdir -p build/recorded results
	for code in 0 7; do \
		AGRIP_FREQUENCY_CODE=$$code AGRIP_PLATE=1 signoff sim signoff/agrip.toml pulse --corner fast_cold --samples 0 || exit 1; \
		cp $(SIM)/agrip.sim.pulse/spec/pulse/fast_cold/command.log build/recorded/fast_cold_code$$code.log; \
	done
	python3 benches/recorded_table.py --output results/fast_cold_codes.md build/recorded/fast_cold_code0.log build/recorded/fast_cold_code7.log

clean:
	rm -rf build
