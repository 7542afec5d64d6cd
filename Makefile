PYTHON ?= python3
CORNER ?= tt

.PHONY: all test calibration sparam requirements clean
all: cosim layout model

include rtl/rtl.mk
include layout/layout.mk
include records/records.mk
include model/model.mk
include flow/flow.mk

requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: requirements all
	$(PYTHON) -m pytest -q tests

calibration: requirements all
	signoff sim signoff/narrowgm.toml calibration --corner $(CORNER) --samples 0

sparam: requirements layout
	signoff sim signoff/narrowgm.toml sparam --corner $(CORNER) --samples 0

clean:
	rm -rf build
