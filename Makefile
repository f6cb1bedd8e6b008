# iglrefcal build and verification

CONFIG := signoff/iglrefcal.toml
CORE_CONFIG := signoff/core.toml
BENCHES := startup powerdown tc psrr loop dac trim corestart overdrive coreloop supplydip noise psrrac vrefnoise
CORNERS := tt slow fast
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all gmid cosim gds typ corners mismatch crossings calibration-log headroom test unit layout model logic datasheet clean

all: typ

# Device tables for sizing
gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

# SAR logic for d_cosim
cosim: build/cosim/iglrefcal_sar_cosim.so

build/cosim/iglrefcal_sar_cosim.so: rtl/iglrefcal_sar.sv rtl/iglrefcal_sar_cosim.v tools/build_cosim.sh
	bash tools/build_cosim.sh

# Drawn reference core
gds: build/gds/iglrefcal_core.gds

build/gds/iglrefcal_core.gds: layout/core.py netlist/iglrefcal_core.spice
	$(PYTHON) layout/core.py --out $@

# Whole circuit at typical, then every bench there
typ: gmid cosim gds
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

corners: gmid cosim gds
	@for corner in $(CORNERS); do \
		for bench in $(BENCHES); do \
			echo "== $$bench at $$corner"; \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

# Long mismatch record, 100 samples a corner under a seed of its own, with each part's trim search and the model's calibrations
mismatch: gmid cosim gds build/model/iglrefcal.osdi
	$(PYTHON) tools/mismatch_record.py --samples 100 --seed 300 -j 4

# Shortest bench of each block at the crossings of the supply, temperature and process ranges, skewed process corners included
crossings: gmid cosim gds
	$(PYTHON) tools/crossings.py -j 3

# Calibrations with an offset near a code boundary, logged against the capture edges
calibration-log: gmid cosim gds
	$(PYTHON) tools/calibration_log.py

# Operating point and supply sweep of the core at the slow corner
headroom:
	$(PYTHON) tools/headroom_record.py

# Drawn core alone: DRC, LVS, extraction and its own row
layout: gds
	signoff run $(CORE_CONFIG)
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/iglrefcal_core.gds --out doc/core_layout.png

unit:
	$(PYTHON) -m pytest -q tests

# The core's DRC and LVS are single-threaded, so its run goes beside the macro's
test: gmid cosim gds build/model/iglrefcal.osdi unit
	@mkdir -p build/logs
	@signoff run $(CORE_CONFIG) > build/logs/core_signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); macro=$$?; \
	wait $$core; status=$$?; \
	echo "== signoff run $(CORE_CONFIG)"; cat build/logs/core_signoff.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	[ $$macro -eq 0 ] && [ $$status -eq 0 ]

# Datasheet curves at every corner and the power-up at tt
# startup runs at tt alone, because signoff sim judges the supply current row at every corner it is given.
datasheet: gmid cosim gds build/model/iglrefcal.osdi
	signoff sim $(CONFIG) tc loop psrrac vrefnoise --corner tt,slow,fast --samples 0 -j 2 --out build/datasheet/curves
	signoff sim $(CONFIG) startup --corner tt --samples 0 -j 2 --out build/datasheet/startup
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/datasheet/model
	$(PYTHON) tools/plot_datasheet.py build/datasheet/curves --startup build/datasheet/startup \
		--residuals build/datasheet/model/spec/model/tt/model_residuals.txt --residual-source "behavioural model at tt, model bench" --out doc

# SAR logic: testbench and reset test in Icarus, then the OpenROAD flow
logic:
	signoff sim $(CONFIG) logic --corner tt
	signoff sim $(CONFIG) flow --corner tt

# Behavioural model, compiled, then its bench at every corner
model: gds build/model/iglrefcal.osdi
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 3

build/model/iglrefcal.osdi: model/iglrefcal.va
	mkdir -p build/model
	openvaf model/iglrefcal.va -o $@

clean:
	rm -rf build spec
