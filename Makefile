PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all test track signoff gmid clean

all: rtl

-include rtl/rtl.mk

test: all
	$(PYTHON) -m pytest -q tests

track: all
	$(SIGNOFF) sim signoff/rovtrack.toml track --corner tt --samples 0 --out build/track
	grep -h -E '^(trace|checkpoint|kick|err_lsb|track_lsb_mv)' build/track/spec/track/tt/post.log

signoff: all
	$(SIGNOFF) run signoff/rovtrack.toml

gmid:
	$(PYTHON) tools/gmid.py build

clean:
	rm -rf build

# DRAWN COMPARATOR CORE
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: layout layout-png
layout: build/gds/cmp_core.gds
build/gds/cmp_core.gds: layout/cmp_core.py
	$(PYTHON_EXE) layout/cmp_core.py
layout-png: build/gds/cmp_core.gds
	$(PYTHON_EXE) layout/plot.py

# CROSSINGS
# Each case is CORNER.BENCH of benches/crossings.toml; run with make -j2 -k crossings to get every case.
CROSSINGS ?= \
	tt.cmp tt.lshift tt.kick tt.power tt.core tt.trim tt.response tt.powerup \
	ss_cold.cmp ss_cold.lshift ss_cold.kick ss_cold.power ss_cold.core ss_cold.trim ss_cold.powerup \
	ff_hot_3v0.cmp ff_hot_3v0.lshift ff_hot_3v0.kick ff_hot_3v0.power ff_hot_3v0.core ff_hot_3v0.trim \
	sf_cold_3v0.cmp sf_cold_3v0.core sf_cold_3v0.trim sf_cold_3v0.response \
	sf_hot_3v0.cmp sf_hot_3v0.core sf_hot_3v0.trim sf_hot_3v0.response \
	fs_cold_3v0.cmp fs_cold_3v0.core fs_cold_3v0.trim fs_cold_3v0.response \
	fs_hot_3v0.cmp fs_hot_3v0.core fs_hot_3v0.trim fs_hot_3v0.response \
	sf_cold_3v6.lshift sf_cold_3v6.kick sf_cold_3v6.power sf_cold_3v6.powerup \
	sf_hot_3v6.lshift sf_hot_3v6.kick sf_hot_3v6.power \
	fs_cold_3v6.lshift fs_cold_3v6.kick fs_cold_3v6.power \
	fs_hot_3v6.lshift fs_hot_3v6.kick fs_hot_3v6.power \
	ff_wcs_27.cmp ff_wcs_27.lshift ff_wcs_27.kick ff_wcs_27.power ff_wcs_27.core ff_wcs_27.trim \
	ff_wcs_hot.cmp ff_wcs_hot.lshift ff_wcs_hot.kick ff_wcs_hot.power ff_wcs_hot.core ff_wcs_hot.trim \
	ss_bcs_27.cmp ss_bcs_27.lshift ss_bcs_27.kick ss_bcs_27.power ss_bcs_27.core ss_bcs_27.trim \
	ss_bcs_cold.cmp ss_bcs_cold.lshift ss_bcs_cold.kick ss_bcs_cold.power ss_bcs_cold.core ss_bcs_cold.trim
CROSSING_RUNS = $(addprefix crossing-,$(CROSSINGS))
.PHONY: crossings $(CROSSING_RUNS)
crossings: $(CROSSING_RUNS)
$(CROSSING_RUNS): crossing-%: build/gds/cmp_core.gds
	@mkdir -p build/crossings
	@corner=$(firstword $(subst ., ,$*)); bench=$(lastword $(subst ., ,$*)); start=$$(date +%s); \
	$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$* \
		> build/crossings/$*.log 2>&1; status=$$?; \
	echo "== $$corner $$bench: exit $$status, $$(( $$(date +%s) - start )) s"; \
	grep -h -E '^[a-z][a-z0-9_]* = ' build/crossings/$*/spec/$$bench/$$corner/run.log 2>/dev/null; \
	[ $$status -eq 0 ] || cat build/crossings/$*.log; \
	exit $$status

# FLOW
# The control through the stock OpenROAD flow, in build/flow.
.PHONY: flow
flow:
	sh flow/run.sh

# DATASHEET
# A long tracking record on the model through a converter's load step, for doc/plots.py.
# AFE_PARAMS may name the afe_params.txt of a model bench run; without it the model keeps its typical set.
AFE_PARAMS ?=
.PHONY: model-record
model-record:
	mkdir -p build/model_record
	iverilog -g2012 -I benches/lib -s record_tb -o build/model_record/record_tb.vvp rtl/rovtrack_ctrl.sv model/rovtrack_afe.sv benches/model/record_tb.sv
	vvp -n build/model_record/record_tb.vvp +record=build/model_record/record.txt +afe_time_step=1 $(if $(AFE_PARAMS),+afe_params=$(AFE_PARAMS))
