# iglrefcal build and verification

CONFIG := signoff/iglrefcal.toml
BENCHES := startup tc psrr loop dac corestart overdrive
CORNERS := tt slow fast
PYTHON ?= python3

.PHONY: all gmid cosim typ corners mismatch test unit layout model logic datasheet clean

all: typ

# Device tables for sizing
gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

# SAR logic for d_cosim
cosim: build/cosim/iglrefcal_sar_cosim.so

build/cosim/iglrefcal_sar_cosim.so: rtl/iglrefcal_sar.sv rtl/iglrefcal_sar_cosim.v tools/build_cosim.sh
	bash tools/build_cosim.sh

# Whole circuit at typical, then every bench there
typ: gmid cosim
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

corners: gmid cosim
	@for corner in $(CORNERS); do \
		for bench in $(BENCHES); do \
			echo "== $$bench at $$corner"; \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

mismatch: gmid cosim
	@for corner in $(CORNERS); do \
		echo "== startup at $$corner, 16 samples"; \
		signoff sim $(CONFIG) startup --corner $$corner --samples 16 || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

test: gmid cosim unit
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

layout model logic datasheet:
	@echo "make $@: not built yet; see signoff/pending"
	@exit 1

clean:
	rm -rf build spec
