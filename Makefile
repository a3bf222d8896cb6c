# Kedrin build targets

PYTHON ?= python3
NGSPICE ?= ngspice

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/kd_decoder_cosim.so
COSIM_WORK := $(COSIM_DIR)/vlnggen
DECODER_RTL := rtl/kd_decoder_cosim.sv rtl/kd_decoder.sv

.PHONY: deps cosim vectors test sine signoff check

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
sine: deps cosim
	signoff sim signoff/kedrin.toml sine --corner tt
	cp build/signoff/kedrin.sim.sine/spec/sine/tt/spectrum.png build/sine_spectrum.png
	@echo "spectrum plot in build/sine_spectrum.png"

signoff: cosim
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/kedrin.toml

check: test signoff
