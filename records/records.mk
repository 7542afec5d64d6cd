# record runs outside CI, three corners at once with make -j3

RECORDS := records/crossings.toml
# parallel runs of a mismatch record
RECORD_JOBS ?= 3
LOCKED_CORNERS := tt ss_hot_rlow ss_cold_rlow ff_cold_rhigh ff_hot_rhigh
comma := ,
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(\(ss\|ff\)_.*_[hl]v\)"$$/\1/p' $(RECORDS))
CROSSING_BENCHES := sparam sensor_transfer dac_dnl strongarm_offset
# a record is made again when a circuit, a bench or its measurement code changes
RECORD_INPUTS := $(RECORDS) signoff/narrowgm.toml $(wildcard circuits/*.spice layout/*.py benches/*.py benches/*.sp measure/*.py)

.PHONY: crossings sensor-mismatch offset-record retrim-pairings
crossings: records/crossings.md
sensor-mismatch: records/sensor_mismatch.txt
offset-record: records/comparator_offset.txt
retrim-pairings: $(LOCKED_CORNERS:%=build/retrim_pairings/%.txt)

# one signoff process and one ngspice run at a time per corner
build/crossings/%.txt: $(RECORD_INPUTS) | requirements
	mkdir -p build/crossings
	signoff sim $(RECORDS) $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 \
		--out build/crossings/$* > $@.part 2>&1 || true
	mv $@.part $@

# a run that gave no figures is kept in the table, and make still reports it
records/crossings.md: $(LOCKED_CORNERS:%=build/crossings/%.txt) $(CROSSING_CORNERS:%=build/crossings/%.txt)
	$(PYTHON) records/tabulate.py build/crossings $(LOCKED_CORNERS) $(CROSSING_CORNERS) > $@.part; \
	status=$$?; mv $@.part $@; exit $$status

# the record is kept when a row misses, and make still reports the miss
# Each phase's static crossing, then the sensed gm through the chopped search, at tt and at the
# slow corners, where the step and the LSB are smallest.
SENSOR_CORNERS := tt,ss_hot_rlow,ss_cold_rlow
records/sensor_mismatch.txt: $(RECORD_INPUTS) | requirements
	signoff sim $(RECORDS) sensor_transfer --corner $(SENSOR_CORNERS) --samples 30 -j $(RECORD_JOBS) \
		--out build/sensor_mismatch > $@.part 2>&1; \
	static=$$?; \
	signoff sim $(RECORDS) sensed_gm --corner $(SENSOR_CORNERS) --samples 30 -j $(RECORD_JOBS) \
		--out build/sensed_gm_mismatch >> $@.part 2>&1; \
	chopped=$$?; mv $@.part $@; test $$static -eq 0 -a $$chopped -eq 0

# ten samples cannot resolve an offset limit within 10%, so fifty at every locked corner
records/comparator_offset.txt: $(RECORD_INPUTS) | requirements
	signoff sim $(RECORDS) strongarm_offset --corner $(subst $(eval) ,$(comma),$(LOCKED_CORNERS)) \
		--samples 50 -j $(RECORD_JOBS) --out build/comparator_offset > $@.part 2>&1; \
	status=$$?; mv $@.part $@; exit $$status

build/retrim_pairings/%.txt: $(RECORD_INPUTS) | requirements
	mkdir -p build/retrim_pairings
	signoff sim $(RECORDS) retrim_pairings --corner $* --samples 0 -j 1 \
		--out build/retrim_pairings/$* > $@.part 2>&1
	mv $@.part $@

# model bench at every locked corner, then the tt fit run alone against temperature and supply
.PHONY: model-sweep
model-sweep: records/model_sweep.md

build/model_sweep/%.txt: $(RECORD_INPUTS) model/narrowgm_lna.va | requirements model layout
	mkdir -p build/model_sweep
	signoff sim signoff/narrowgm.toml model --corner $* --samples 0 -j 1 \
		--out build/model_sweep/$* > $@.part 2>&1
	mv $@.part $@

records/model_sweep.md: $(LOCKED_CORNERS:%=build/model_sweep/%.txt) model/sweep.py
	$(PYTHON) -m model.sweep build/model_sweep $(LOCKED_CORNERS) > $@.part
	mv $@.part $@
