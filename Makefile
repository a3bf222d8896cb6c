# Kedrin build targets

PYTHON ?= python3
NGSPICE ?= ngspice
RUN_COMMIT := $(shell git describe --always --dirty 2>/dev/null || echo unknown)

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/kd_decoder_cosim.so
COSIM_WORK := $(COSIM_DIR)/vlnggen
DECODER_RTL := rtl/kd_decoder_cosim.sv rtl/kd_decoder.sv

.PHONY: deps cosim vectors test sine signoff check flow

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v argument and writes ".so"
# for .sv sources, so the library is renamed once it is complete.
$(COSIM_LIB): $(DECODER_RTL) Makefile
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) vlnggen -- -Wall --top-module kd_decoder_cosim \
		$(abspath $(DECODER_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_WORK)/.so \
		|| { cat $(COSIM_WORK)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(COSIM_WORK)/.so $@
	@echo "built $@"

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

vectors:
	$(PYTHON) -m kedrin.sine

test: deps cosim
	$(PYTHON) -m pytest -q tests

# The whole DAC plays the sine at typical; the plot lands in build/
sine: deps cosim layout
	signoff sim signoff/kedrin.toml sine --corner tt
	cp build/signoff/kedrin.sim.sine/spec/sine/tt/spectrum.png build/sine_spectrum.png
	@echo "spectrum plot in build/sine_spectrum.png"

# Sign off every configuration in signoff/, each whole; a failing one does not stop the next
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: cosim layout
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# The decoder through the kit's stock flow, timed at both corners; the run stays in build/flow
flow:
	$(PYTHON) flow/kd_decoder.py build/flow

# Start-up with kd_casbias fed through a VBC cascode (design review R4). The bias is
# patched in a copy under build/, and the target fails unless the startup row is
# missed there. A run that gives no figure is no catch.
R4_COPY := build/startup-r4
R4_PATCH := tests/patches/casbias_vbc_cascode.patch
R4_CORNERS := tt,ss_hot,ss_cold,ff_cold

.PHONY: startup-r4
startup-r4:
	rm -rf $(R4_COPY)
	mkdir -p $(R4_COPY)
	rsync -a --exclude /build --exclude /.git ./ $(R4_COPY)/
	cd $(R4_COPY) && patch -p1 < $(R4_PATCH)
	-cd $(R4_COPY) && signoff sim signoff/kedrin.toml startup --corner $(R4_CORNERS) -j 2 \
		| tee startup-r4.log
	@grep -q "^row startup, missed" $(R4_COPY)/startup-r4.log \
		|| { echo "startup-r4: the patched copy did not miss the startup row"; exit 1; }
	@echo "startup-r4: the patched copy misses the startup row, runs in $(R4_COPY)/build/signoff"

# The published cell's NMOS pass gates in a copy under build/, against the product's
# transmission gates, all on the schematic. The product's skew and nominal latch run from
# this tree, and CI runs its 200 samples. A simulation may miss rows, so its status is
# ignored, and the summary fails on any missing figure instead.
PUBLISHED_COPY := build/published-latch
PUBLISHED_RUNS := $(abspath build/published-latch-runs)
PUBLISHED_PATCH := tests/patches/published_nmos_pass_gates.patch
PUBLISHED_SKEW_CORNERS := tt,ss_hot,ss_cold,ff_cold
PUBLISHED_SAMPLES ?= 200
PUBLISHED_JOBS ?= 2

.PHONY: published-latch
published-latch: SHELL := /bin/bash
published-latch: .SHELLFLAGS := -o pipefail -c
published-latch:
	rm -rf $(PUBLISHED_COPY) $(PUBLISHED_RUNS)
	mkdir -p $(PUBLISHED_COPY) $(PUBLISHED_RUNS)/published $(PUBLISHED_RUNS)/product
	rsync -a --exclude /build --exclude /.git ./ $(PUBLISHED_COPY)/
	cd $(PUBLISHED_COPY) && patch -p1 < $(PUBLISHED_PATCH)
	-cd $(PUBLISHED_COPY) && signoff sim signoff/kedrin.toml latch --corner ss_cold,ss_hot \
		--samples $(PUBLISHED_SAMPLES) -j $(PUBLISHED_JOBS) --out $(PUBLISHED_RUNS)/published/latch \
		| tee $(PUBLISHED_RUNS)/published/latch.log
	-cd $(PUBLISHED_COPY) && signoff sim crossings/crossings.toml latch --corner sf_cold,sf_hot \
		--samples 0 -j $(PUBLISHED_JOBS) --out $(PUBLISHED_RUNS)/published/crossings \
		| tee $(PUBLISHED_RUNS)/published/crossings.log
	-cd $(PUBLISHED_COPY) && signoff sim signoff/kedrin.toml skew --corner $(PUBLISHED_SKEW_CORNERS) \
		--schematic -j $(PUBLISHED_JOBS) --out $(PUBLISHED_RUNS)/published/skew \
		| tee $(PUBLISHED_RUNS)/published/skew.log
	-signoff sim crossings/crossings.toml latch --corner sf_cold,sf_hot --samples 0 -j $(PUBLISHED_JOBS) \
		--out $(PUBLISHED_RUNS)/product/crossings | tee $(PUBLISHED_RUNS)/product/crossings.log
	-signoff sim signoff/kedrin.toml skew --corner $(PUBLISHED_SKEW_CORNERS) --schematic -j $(PUBLISHED_JOBS) \
		--out $(PUBLISHED_RUNS)/product/skew | tee $(PUBLISHED_RUNS)/product/skew.log
	$(PYTHON) -m kedrin.published_latch $(PUBLISHED_RUNS)/published $(PUBLISHED_RUNS)/product \
		--samples $(PUBLISHED_SAMPLES) --commit $(RUN_COMMIT) | tee build/published-latch.log

# The slices and the clock driver are drawn by klayout.db scripts with the kit's PCells.
# The GDS stays in build/, and the pictures in doc/plots are redrawn from it. The kit's deck
# passes an N+ active that reaches a substrate tie's 20 um anywhere (LU.b), so latchup.py
# measures each part of it.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SLICE_GDS := build/layout/kd_msb_slice.gds
CLKDRV_GDS := build/layout/kd_clkdrv.gds

SLICE_MERGED := build/layout/kd_msb_slice.merged.spice
LOW_GDS := build/layout/kd_low_slice.gds
LOW_MERGED := build/layout/kd_low_slice.merged.spice
CLKDRV_MERGED := build/layout/kd_clkdrv.merged.spice

# The whole DAC's configuration simulates Magic's extraction with the fingers of each device
# joined again (layout/merge_fingers.py), and each block's own configuration Magic's netlist.
.PHONY: layout
layout:
	$(LAYOUT_PYTHON) layout/kd_msb_slice.py $(SLICE_GDS)
	$(LAYOUT_PYTHON) layout/picture.py $(SLICE_GDS) doc/plots/kd_msb_slice_layout.png 1400 300
	$(LAYOUT_PYTHON) layout/latchup.py $(SLICE_GDS)
	signoff extract signoff/kd_msb_slice.toml kd_msb_slice
	$(PYTHON) layout/merge_fingers.py build/extracted/kd_msb_slice.spice $(SLICE_MERGED)
	$(LAYOUT_PYTHON) layout/kd_low_slice.py $(LOW_GDS)
	$(LAYOUT_PYTHON) layout/picture.py $(LOW_GDS) doc/plots/kd_low_slice_layout.png 1800 200
	$(LAYOUT_PYTHON) layout/picture.py $(LOW_GDS) doc/plots/kd_low_slice_binary.png 1400 480 0 0 200 68.6
	$(LAYOUT_PYTHON) layout/latchup.py $(LOW_GDS)
	signoff extract signoff/kd_low_slice.toml kd_low_slice
	$(PYTHON) layout/merge_fingers.py build/extracted/kd_low_slice.spice $(LOW_MERGED)
	$(LAYOUT_PYTHON) layout/kd_clkdrv.py $(CLKDRV_GDS)
	$(LAYOUT_PYTHON) layout/picture.py $(CLKDRV_GDS) doc/plots/kd_clkdrv_layout.png 1400 240
	$(LAYOUT_PYTHON) layout/latchup.py $(CLKDRV_GDS)
	signoff extract signoff/kd_clkdrv.toml kd_clkdrv
	$(PYTHON) layout/merge_fingers.py build/extracted/kd_clkdrv.spice $(CLKDRV_MERGED)

# Each block's shortest bench once at the crossings of the specification's ranges, outside
# CI; the results are recorded in doc/crossings.rst
CROSSINGS_LOG := build/crossings
PASSIVE_CROSSINGS := ff_hot_low,ss_hot_highres,ff_cold_lowres
DEVICE_CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot

.PHONY: crossings
crossings: cosim layout
	mkdir -p $(CROSSINGS_LOG)
	@status=0; \
	for run in "stability $(PASSIVE_CROSSINGS)" "startup $(PASSIVE_CROSSINGS)" \
			"linearity $(PASSIVE_CROSSINGS) --samples 0" \
			"skew $(PASSIVE_CROSSINGS),$(DEVICE_CROSSINGS)" \
			"latch $(PASSIVE_CROSSINGS),$(DEVICE_CROSSINGS) --samples 0"; do \
		set -- $$run; bench=$$1; corners=$$2; shift 2; \
		echo "crossings: $$bench at $$corners"; \
		signoff sim crossings/crossings.toml $$bench --corner $$corners $$@ -j 3 \
			> $(CROSSINGS_LOG)/$$bench.log 2>&1 || status=1; \
		cat $(CROSSINGS_LOG)/$$bench.log; \
	done; exit $$status

# Datasheet plots from a sign-off run's spec folder; RUN_NAME goes into every caption
RUN ?= build/signoff/kedrin/spec
RUN_NAME ?=

.PHONY: plots
plots:
	$(PYTHON) doc/plots/datasheet_plots.py $(RUN) doc/plots $(if $(RUN_NAME),--source "$(RUN_NAME)")

# Long model records outside CI: the model bench at tt and ss_hot, then linearity over
# 1000 mismatch samples against the transistor samples at ss_hot, and SFDR against tone
# frequency. LINEARITY_RUN names a folder of ss_hot_sample_N runs of the linearity bench,
# and when it is empty the 100 samples are simulated afresh (about 10 minutes on 4 cores).
# The results are recorded in doc/model.rst.
MODEL_RECORDS := build/records
MODEL_RUN := $(MODEL_RECORDS)/model
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold
MODEL_DONE := $(MODEL_RUN)/runs.done
MODEL_TT := $(MODEL_RUN)/spec/model/tt/model_parameters.json
LINEARITY_RUN ?=
LINEARITY_FRESH := $(MODEL_RECORDS)/linearity

# The model bench at the four corners, once; delete the run folder to simulate it again
$(MODEL_DONE): | cosim layout
	mkdir -p $(MODEL_RECORDS)
	signoff sim signoff/kedrin.toml model --corner $(MODEL_CORNERS) -j 2 --out $(MODEL_RUN)
	touch $@

.PHONY: model-records
model-records: SHELL := /bin/bash
model-records: .SHELLFLAGS := -o pipefail -c
model-records: $(MODEL_DONE)
ifeq ($(LINEARITY_RUN),)
	signoff sim signoff/kedrin.toml linearity --corner ss_hot --samples 100 -j 4 --out $(LINEARITY_FRESH)
endif
	$(PYTHON) -m kedrin.model.records mismatch $(MODEL_RUN)/spec/model/ss_hot/model_parameters.json \
		--transistors $(or $(LINEARITY_RUN),$(LINEARITY_FRESH)/spec/linearity) \
		| tee $(MODEL_RECORDS)/mismatch.log
	$(PYTHON) -m kedrin.model.records frequency $(MODEL_RUN)/spec/model/tt/model_parameters.json \
		--plot doc/plots/model_sfdr_frequency.png --source "Model bench run of $(RUN_COMMIT)." \
		| tee $(MODEL_RECORDS)/frequency.log

# The model bench at tt on a copy under build/ with the fifteen-unit MSB cell planted.
# The target fails unless a model figure moves past its least move. The clean run is
# the one of model-records where it has figures, and is simulated again otherwise.
FAULT_COPY := build/model-fault
FAULT_PATCH := tests/faults/fault_msb_fifteen_units.patch
FAULT_LOG := $(FAULT_COPY)/$(MODEL_RUN)/spec/model/tt/command.log

.PHONY: model-fault
model-fault: SHELL := /bin/bash
model-fault: .SHELLFLAGS := -o pipefail -c
model-fault: layout
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)/build
	rsync -a --exclude /build --exclude /.git ./ $(FAULT_COPY)/
	cp -r build/layout $(FAULT_COPY)/build/
	cd $(FAULT_COPY) && patch -p1 < $(FAULT_PATCH)
	-cd $(FAULT_COPY) && signoff sim signoff/kedrin.toml model --corner tt -j 1 --out $(MODEL_RUN)
	@clean=$(MODEL_RUN)/spec/model/tt/command.log; \
	if ! grep -q "^dnl_lsb = " $$clean 2>/dev/null; then \
		signoff sim signoff/kedrin.toml model --corner tt -j 1 --out $(MODEL_RECORDS)/model-clean || exit 1; \
		clean=$(MODEL_RECORDS)/model-clean/spec/model/tt/command.log; \
	fi; \
	echo "model-fault: clean run $$clean, faulted run $(FAULT_LOG)"; \
	$(PYTHON) -m kedrin.model.records fault $$clean $(FAULT_LOG) | tee $(MODEL_RECORDS)/fault.log

# The skew bench over mismatch samples at several corners on Magic's extraction of the slice,
# whose fingers each draw their own mismatch, outside CI, and the figures of each corner from
# every sample's post. The nominal run of each corner
# comes with the samples. The records are in doc/failures/skew_mismatch.rst.
SKEW_CORNERS ?= tt,ss_cold,ff_cold,ss_hot
SKEW_SAMPLES ?= 30
SKEW_JOBS ?= 4
SKEW_RECORDS ?= build/records/skew-mismatch
SKEW_RUN := $(SKEW_RECORDS)/sim

.PHONY: skew-mismatch
skew-mismatch: SHELL := /bin/bash
skew-mismatch: .SHELLFLAGS := -o pipefail -c
skew-mismatch: layout
	mkdir -p $(SKEW_RECORDS)
	@status=0; \
	signoff sim signoff/kd_msb_slice.toml skew --corner $(SKEW_CORNERS) --samples $(SKEW_SAMPLES) -j $(SKEW_JOBS) \
		--out $(SKEW_RUN) | tee $(SKEW_RECORDS)/sim.log || status=1; \
	$(PYTHON) -m kedrin.skew_records $(SKEW_RUN)/spec/skew --corners $(SKEW_CORNERS) --samples $(SKEW_SAMPLES) --timing \
		2>&1 | tee $(SKEW_RECORDS)/summary.log || status=1; \
	exit $$status

# The sine at tt over four fixed-seed mismatch samples of the whole DAC, with the nominal run,
# on the drawn array (fingers joined), outside CI. Each sample's 25 cell currents are fitted
# from its own 128 settled output levels and given to the model, whose differential HD2 stands
# beside the transistors'. The records are in doc/model.rst, section Distortion of real parts.
SINE_MISMATCH_SAMPLES ?= 4
SINE_MISMATCH_JOBS ?= 5
SINE_MISMATCH_RECORDS ?= build/records/sine-mismatch
SINE_MISMATCH_DONE := $(SINE_MISMATCH_RECORDS)/sim/runs.done

$(SINE_MISMATCH_DONE): | cosim layout
	mkdir -p $(SINE_MISMATCH_RECORDS)
	-signoff sim signoff/kedrin.toml sine --corner tt --samples $(SINE_MISMATCH_SAMPLES) \
		-j $(SINE_MISMATCH_JOBS) --out $(SINE_MISMATCH_RECORDS)/sim | tee $(SINE_MISMATCH_RECORDS)/sim.log
	touch $@

.PHONY: sine-mismatch
sine-mismatch: SHELL := /bin/bash
sine-mismatch: .SHELLFLAGS := -o pipefail -c
sine-mismatch: $(SINE_MISMATCH_DONE) $(MODEL_DONE)
	$(PYTHON) -m kedrin.sine_records mismatch $(SINE_MISMATCH_RECORDS)/sim/spec/sine \
		--samples $(SINE_MISMATCH_SAMPLES) --parameters $(MODEL_TT) | tee $(SINE_MISMATCH_RECORDS)/summary.log

# The full-scale sine at tt with 3, 13 and 31 cycles of the 128-sample record, each on a copy
# of the project whose kedrin/sine.py differs only in its cycles, outside CI. Every record is
# played by the model from its tt parameters too. The sign-off bench keeps 7 cycles.
SWEEP_CYCLES ?= 3 13 31
SWEEP_RECORDS ?= build/records/sine-sweep
SWEEP_DONE := $(SWEEP_RECORDS)/runs.done

$(SWEEP_DONE): | cosim layout
	mkdir -p $(SWEEP_RECORDS)
	@for cycles in $(SWEEP_CYCLES); do \
		copy=$(SWEEP_RECORDS)/copy-$$cycles; \
		rm -rf $$copy; mkdir -p $$copy/build; \
		rsync -a --exclude /build --exclude /.git ./ $$copy/; \
		cp -r build/cosim build/layout $$copy/build/; \
		sed -i "s/^CYCLES = .*/CYCLES = $$cycles/" $$copy/kedrin/sine.py; \
		(cd $$copy && $(PYTHON) -m kedrin.sine) || exit 1; \
	done
	-@for cycles in $(SWEEP_CYCLES); do \
		echo "sine-sweep: $$cycles cycles"; \
		(cd $(SWEEP_RECORDS)/copy-$$cycles && signoff sim signoff/kedrin.toml sine --corner tt \
			--out $(abspath $(SWEEP_RECORDS))/cycles-$$cycles > $(abspath $(SWEEP_RECORDS))/cycles-$$cycles.log 2>&1) & \
	done; wait
	touch $@

.PHONY: sine-sweep
sine-sweep: SHELL := /bin/bash
sine-sweep: .SHELLFLAGS := -o pipefail -c
sine-sweep: $(SWEEP_DONE) $(SINE_MISMATCH_DONE) $(MODEL_DONE)
	$(PYTHON) -m kedrin.sine_records sweep $(SWEEP_RECORDS) --cycles $(SWEEP_CYCLES) \
		--seven $(SINE_MISMATCH_RECORDS)/sim/spec/sine/tt --parameters $(MODEL_TT) \
		--plot doc/plots/band_tt.png --source "Sine sweep and model bench of $(RUN_COMMIT)." \
		| tee $(SWEEP_RECORDS)/summary.log

# The model's sine over 1000 mismatch samples of every cell's current and timing at tt and ss_hot,
# and two tones at four corners, from the model bench's parameters, outside CI. The timing
# sigmas are the table in kedrin/model/parts.py.
PARTS_MISMATCH_CORNERS := tt ss_hot
PARTS_TWOTONE_CORNERS := tt ss_hot ss_cold ff_cold
model_parameters = $(foreach corner,$(1),$(MODEL_RUN)/spec/model/$(corner)/model_parameters.json)

.PHONY: model-mismatch model-twotone
model-mismatch: SHELL := /bin/bash
model-mismatch: .SHELLFLAGS := -o pipefail -c
model-mismatch: $(MODEL_DONE)
	$(PYTHON) -m kedrin.model.parts mismatch $(call model_parameters,$(PARTS_MISMATCH_CORNERS)) \
		| tee $(MODEL_RECORDS)/model-mismatch.log

model-twotone: SHELL := /bin/bash
model-twotone: .SHELLFLAGS := -o pipefail -c
model-twotone: $(MODEL_DONE)
	$(PYTHON) -m kedrin.model.parts twotone $(call model_parameters,$(PARTS_TWOTONE_CORNERS)) \
		| tee $(MODEL_RECORDS)/model-twotone.log

# The steps bench over 20 mismatch samples at tt and ss_hot, outside CI, and the model's timing
# table from them and from the skew bench's samples of make skew-mismatch SKEW_CORNERS=tt,ss_hot.
# The table it prints is pasted into kedrin/model/parts.py.
STEPS_MISMATCH_CORNERS := tt,ss_hot
STEPS_MISMATCH_SAMPLES ?= 20
STEPS_MISMATCH_RECORDS ?= build/records/steps-mismatch
STEPS_MISMATCH_DONE := $(STEPS_MISMATCH_RECORDS)/sim/runs.done

$(STEPS_MISMATCH_DONE): | cosim layout
	mkdir -p $(STEPS_MISMATCH_RECORDS)
	-signoff sim signoff/kedrin.toml steps --corner $(STEPS_MISMATCH_CORNERS) --samples $(STEPS_MISMATCH_SAMPLES) \
		-j 4 --out $(STEPS_MISMATCH_RECORDS)/sim | tee $(STEPS_MISMATCH_RECORDS)/sim.log
	touch $@

.PHONY: steps-mismatch model-timing
steps-mismatch: $(STEPS_MISMATCH_DONE)

model-timing: SHELL := /bin/bash
model-timing: .SHELLFLAGS := -o pipefail -c
model-timing: $(STEPS_MISMATCH_DONE)
	$(PYTHON) -m kedrin.model.parts timing --skew $(SKEW_RUN)/spec/skew --steps $(STEPS_MISMATCH_RECORDS)/sim/spec/steps \
		--corners $(STEPS_MISMATCH_CORNERS) --skew-samples $(SKEW_SAMPLES) --steps-samples $(STEPS_MISMATCH_SAMPLES) \
		| tee $(MODEL_RECORDS)/timing-table.log
