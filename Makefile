# swallow-tune build

IVERILOG ?= iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CORNER ?= tt

.PHONY: all venv test signoff layout plots crossings records-calibration clean sim-%

KLAYOUT ?= klayout
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/lna_*.py))

all: build/peak_search.vvp layout

# Compile the search for d_cosim (ivlng loads this file)
build/peak_search.vvp: rtl/peak_search.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# Draw each block from its KLayout script
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd output=$@

# Draw the layout plots of the datasheet (committed, made here)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
plots: layout
	$(KLAYOUT_PYTHON) doc/plots/layout_png.py lna_cascode --width 600
	$(KLAYOUT_PYTHON) doc/plots/layout_png.py lna_capbank --width 1400

# Make the Python environment of the measurement scripts
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# Run every check of the sign-off
signoff: all venv
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; \
	done

# Run one bench at one corner, e.g. make sim-rf_high CORNER=ss_hot
sim-%: all venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/uwb_lna.toml $* --corner $(CORNER) --samples 0

# Run every block bench at the crossings of the ranges, outside CI
CROSSINGS := slow_cold,fast_hot_low,slow_passives_best,fast_passives_worst
CROSSING_BENCHES := blk_cascode blk_bias blk_bias_step blk_buffer blk_capbank blk_detector blk_sample_hold blk_comparator blk_cosim
crossings: all venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim crossings/uwb_lna_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build

# Run the calibration over mismatch draws at each corner, outside CI.
# The offset sigma is blk_comparator's at env 0.15 V (16 seeds, tt), and the
# MIM sigma of one bank unit comes from blk_capbank with 16 seeds at tt.
RECORD_DRAWS ?= 1000
OFFSET_SIGMA ?= 0.64e-3
UNIT_SIGMA ?= 0.0011
BAND_UNIT_SIGMA ?= 0.0011
LNA_PARAMS_DIR ?= model/params
records-calibration:
	mkdir -p build/records
	for corner in tt ss_hot ss_cold ff_hot ff_cold; do \
	  test -f $(LNA_PARAMS_DIR)/$$corner.svh || { echo "$(LNA_PARAMS_DIR)/$$corner.svh missing"; exit 1; }; \
	  $(IVERILOG) -g2012 -DLNA_PARAMS=\"$(LNA_PARAMS_DIR)/$$corner.svh\" -DCORNER=\"$$corner\" \
	    -o build/records/calibration_$$corner.vvp rtl/peak_search.sv model/uwb_lna_model.sv \
	    model/cal_frontend_model.sv benches/logic/peak_search_tb.sv || exit 1; \
	  vvp -n build/records/calibration_$$corner.vvp +draws=$(RECORD_DRAWS) +offset_sigma=$(OFFSET_SIGMA) \
	    +unit_sigma=$(UNIT_SIGMA) +band_unit_sigma=$(BAND_UNIT_SIGMA) > build/records/calibration_$$corner.log; \
	  status=$$?; cat build/records/calibration_$$corner.log; test $$status -eq 0 || exit 1; \
	done
	grep -h '^|' $(foreach corner,tt ss_hot ss_cold ff_hot ff_cold,build/records/calibration_$(corner).log) > build/records/calibration.md
	cat build/records/calibration.md
