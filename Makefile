# Agrip pulse generator

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CORNERS := typ slow_hot slow_cold fast_cold fast_hot

.PHONY: setup test check pulse ring_vring crossings recorded spectra crossings_blocks train datasheet_plots clean

# Set up the Python environment
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Run the measurement tests
test: setup
	python3 -m pytest -v tests

# Run the tests, draw the core and run every signoff configuration
# The configurations run side by side, since the core's holds only five runs.
check: test layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, log in build/$$name.signoff.txt"; \
		(signoff run $$config > build/$$name.signoff.txt 2>&1; echo $$? > build/$$name.signoff.status) & \
	done; wait
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/$$name.signoff.txt; \
		test "$$(cat build/$$name.signoff.status)" = 0 || status=1; \
	done; exit $$status

# Simulate and plot one trimmed burst, at typ unless PULSE_CORNER says otherwise
PULSE_CORNER ?= typ
pulse: setup layout
	signoff sim signoff/agrip.toml pulse --corner $(PULSE_CORNER) --samples 0 --out build/pulse
	python3 benches/plot_pulse.py build/pulse/spec/pulse/$(PULSE_CORNER)/final.txt doc/pulse_$(PULSE_CORNER).png

# Characterise the loaded ring against vring on the three processes
VRING_CORNERS := typ slow_cold fast_cold
ring_vring: setup
	mkdir -p build/ring_vring results
	pids=""; for corner in $(VRING_CORNERS); do \
		signoff sim signoff/agrip.toml ring_vring --corner $$corner --out build/ring_vring/$$corner > build/ring_vring/$$corner.txt & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	python3 benches/ring_vring_table.py --output results/ring_vring.md \
		$(foreach corner,$(VRING_CORNERS),build/ring_vring/$(corner)/spec/ring_vring/$(corner)/points.csv)

# Run the held codes at the crossings of supply and temperature on each process, and the
# skewed processes at 1.2 V and 27 C
CROSSING_CORNERS := slow_hot typ fast_hot
SKEWED_CORNERS := sf fs
OUTSIDE_CONFIG := signoff/recorded/outside.toml
CROSSING_JOBS ?= 2
crossings: setup layout
	mkdir -p build/crossings results
	pids=""; for corner in $(CROSSING_CORNERS); do \
		signoff sim signoff/agrip.toml pulse --corner $$corner --samples 0 -j $(CROSSING_JOBS) \
			--at vdd=1.08,1.32 --at temp=-40,125 --out build/crossings/$$corner > build/crossings/$$corner.txt & \
		pids="$$pids $$!"; \
	done; for corner in $(SKEWED_CORNERS); do \
		signoff sim $(OUTSIDE_CONFIG) pulse --corner $$corner --samples 0 -j 1 \
			--out build/crossings/$$corner > build/crossings/$$corner.txt & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	python3 benches/crossings_table.py --output results/crossings.md build/crossings/*/spec/pulse/*/command.log; \
	exit $$status

# Recorded runs outside CI: codes 0 and 7 at fast_cold, and slow_hot one code low
RECORDED := fast_cold:0 fast_cold:7 slow_hot:1
recorded: setup layout
	mkdir -p build/recorded results
	for run in $(RECORDED); do \
		corner=$${run%:*}; code=$${run#*:}; \
		AGRIP_FREQUENCY_CODE=$$code AGRIP_PLATE=1 signoff sim signoff/agrip.toml pulse --corner $$corner --samples 0 \
			--out build/recorded/run; \
		cp build/recorded/run/spec/pulse/$$corner/command.log build/recorded/$$corner.code$$code.log || exit 1; \
	done
	python3 benches/recorded_table.py --output results/held_codes.md $(foreach run,$(RECORDED),build/recorded/$(subst :,.code,$(run)).log)

# Run every frequency code at the trim point of each process
SPECTRA_CORNERS := slow_hot typ fast_hot
SPECTRA_JOBS ?= 4
spectra: setup layout
	mkdir -p results $(foreach corner,$(SPECTRA_CORNERS),build/spectra/$(corner))
	rm -f build/spectra/*/code*.status build/spectra/*/code*.txt
	for corner in $(SPECTRA_CORNERS); do \
		at=$$(test $$corner = typ || echo --at vdd=1.2 --at temp=27); \
		for code in 0 1 2 3 4 5 6 7; do \
			while [ $$(jobs -rp | wc -l) -ge $(SPECTRA_JOBS) ]; do wait -n; done; \
			run=build/spectra/$$corner/code$$code; \
			echo "$$run: signoff sim at $$corner $$at, frequency code $$code"; \
			(AGRIP_FREQUENCY_CODE=$$code AGRIP_NO_TRAIN=1 signoff sim signoff/agrip.toml pulse --corner $$corner --samples 0 \
				-j 1 $$at --out $$run > $$run.txt 2>&1; echo $$? > $$run.status) & \
		done; \
	done; wait
	status=0; \
	python3 benches/spectra_table.py --output results/trim_spectra.md build/spectra || status=1; \
	python3 benches/plot_spectra.py build/spectra doc/trim_spectra.png || status=1; \
	exit $$status

# Run each block's shortest bench at the crossings, outside CI
CROSSINGS_CONFIG := signoff/recorded/crossings.toml
CROSSINGS_POINTS := slow_cold_high_supply slow_hot_high_supply fast_hot_low_supply fast_cold_low_supply \
	slow_hot_fast_passives slow_cold_fast_passives fast_cold_slow_passives fast_hot_slow_passives
CROSSINGS_PASSIVES := slow_hot_fast_passives slow_cold_fast_passives fast_cold_slow_passives fast_hot_slow_passives
CROSSINGS_BENCHES := pulse startup ring_supply idle glitch filter_dc
CROSSINGS_JOBS ?= 4
crossings_blocks: setup
	@test -f build/layout/pulse_core.gds || { echo "crossings_blocks: build/layout/pulse_core.gds is missing, run make layout first"; exit 1; }
	mkdir -p results $(foreach point,$(CROSSINGS_POINTS),build/crossings_blocks/$(point))
	for bench in $(CROSSINGS_BENCHES); do \
		for point in $(CROSSINGS_POINTS); do \
			if [ $$bench = pulse ] && [[ " $(CROSSINGS_PASSIVES) " != *" $$point "* ]]; then continue; fi; \
			while [ $$(jobs -rp | wc -l) -ge $(CROSSINGS_JOBS) ]; do wait -n; done; \
			run=build/crossings_blocks/$$point/$$bench; \
			rm -rf $$run $$run.txt $$run.status; \
			echo "$$run: signoff sim $$bench at $$point"; \
			(signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$point --samples 0 -j 1 --out $$run > $$run.txt 2>&1; \
				echo $$? > $$run.status) & \
		done; \
	done; wait
	python3 benches/crossings_blocks_table.py --output results/crossings_blocks.md build/crossings_blocks

# Fire 20 bursts of a 20 MHz train at the five corners, outside CI
TRAIN_JOBS ?= 3
train: setup layout
	mkdir -p results build/train
	for corner in $(CORNERS); do \
		while [ $$(jobs -rp | wc -l) -ge $(TRAIN_JOBS) ]; do wait -n; done; \
		echo "build/train/$$corner: signoff sim train at $$corner"; \
		(signoff sim $(OUTSIDE_CONFIG) train --corner $$corner --samples 0 -j 1 --out build/train/$$corner \
			> build/train/$$corner.txt 2>&1; echo $$? > build/train/$$corner.status) & \
	done; wait
	python3 benches/train_table.py --output results/train.md $(foreach corner,$(CORNERS),build/train/$(corner)/spec/train/$(corner)/command.log)

# Draw the datasheet's plots from the logs of make crossings and of the last make check
MODEL_RUNS := build/signoff/agrip/spec/model
datasheet_plots: setup
	python3 benches/plot_temperature.py --output doc/frequency_temperature.png build/crossings/*/spec/pulse/*/command.log
	python3 benches/plot_train.py --output doc/train_mask.png --label "model bench of make check, $$(date -u -r $(MODEL_RUNS) +%F)" \
		$(foreach corner,$(CORNERS),$(MODEL_RUNS)/$(corner)/train_spectrum.txt)

clean:
	rm -rf build

# Layout
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
.PHONY: layout layout_png

# Draw the pulse core from the kit's PCells
layout:
	$(KLAYOUT) -r layout/pulse_core.py

# Picture the drawn core for the documents
layout_png: layout
	$(KLAYOUT) -r layout/png.py
