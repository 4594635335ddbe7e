# Agrip pulse generator

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CORNERS := typ slow_hot slow_cold fast_cold fast_hot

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

# Simulate and plot one trimmed burst, at typ unless PULSE_CORNER says otherwise
PULSE_CORNER ?= typ
pulse: setup
	signoff sim signoff/agrip.toml pulse --corner $(PULSE_CORNER) --samples 0 --out build/pulse
	python3 benches/plot_pulse.py build/pulse/spec/pulse/$(PULSE_CORNER)/final.txt doc/pulse_$(PULSE_CORNER).png

# Characterise the ring alone at every corner
ring: setup
	mkdir -p build/ring results
	for corner in $(CORNERS); do \
		signoff sim signoff/agrip.toml ring --corner $$corner --out build/ring/run > build/ring/$$corner.txt || exit 1; \
	done
	python3 benches/ring_table.py --output results/ring.md $(foreach corner,$(CORNERS),build/ring/$(corner).txt)

# Recorded runs outside CI: codes 0 and 7 at fast_cold, and slow_hot one code low
RECORDED := fast_cold:0 fast_cold:7 slow_hot:1
recorded: setup
	mkdir -p build/recorded results
	for run in $(RECORDED); do \
		corner=$${run%:*}; code=$${run#*:}; \
		AGRIP_FREQUENCY_CODE=$$code AGRIP_PLATE=1 signoff sim signoff/agrip.toml pulse --corner $$corner --samples 0 \
			--out build/recorded/run; \
		cp build/recorded/run/spec/pulse/$$corner/command.log build/recorded/$$corner.code$$code.log || exit 1; \
	done
	python3 benches/recorded_table.py --output results/held_codes.md $(foreach run,$(RECORDED),build/recorded/$(subst :,.code,$(run)).log)

clean:
	rm -rf build
