.PHONY: model
model: build/model/narrowgm_lna.osdi

build/model/narrowgm_lna.osdi: model/narrowgm_lna.va
	mkdir -p build/model
	openvaf $< -o $@
