# RODQF: benches, sign-off and the runs kept outside CI

CONFIG := signoff/rodqf.toml
RUNS := runs/blocks.toml
BUILD := build
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all ctrl layout layout-picture tune test signoff lock fcode-sweep input-thd input-amplitude dff-skew ota-phase comparator-ac phase-sine runs crossings clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

all: ctrl layout

# controller for ngspice's d_cosim (simulation="ivlng")
ctrl: $(BUILD)/ctrl/rodqf_ctrl.vvp

$(BUILD)/ctrl/rodqf_ctrl.vvp: rtl/rodqf_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# drawn core, GDS only; the picture in doc/ is rebuilt by hand
layout: $(BUILD)/layout/rodqf_core.gds

$(BUILD)/layout/rodqf_core.gds: layout/rodqf_core.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rodqf_core.tcl > $(BUILD)/layout.log 2>&1 || (tail -20 $(BUILD)/layout.log; false)
	test -s $@

layout-picture: layout
	$(PYTHON_EXE) layout/render.py $(BUILD)/layout/rodqf_core.gds doc/rodqf_core.png

# main job: the lock bench at the typical corner
tune: ctrl layout
	signoff sim $(CONFIG) tune --corner tt

test: ctrl
	python3 -m pytest -q tests

signoff: ctrl layout
	signoff run $(CONFIG)
	signoff run signoff/rodqf_core.toml

lock:
	signoff lock

# runs outside CI, recorded in doc/runs.md
fcode-sweep:
	for corner in ff_cold ss_hot; do signoff sim $(RUNS) fcode_sweep --corner $$corner; done

input-thd:
	signoff sim $(RUNS) input_thd --corner ss_cold

input-amplitude:
	for corner in $(CORNERS); do signoff sim $(RUNS) input_amplitude --corner $$corner; done

dff-skew:
	for corner in $(CORNERS); do signoff sim $(RUNS) dff_skew --corner $$corner; done

ota-phase:
	for corner in $(CORNERS); do signoff sim $(RUNS) ota_phase --corner $$corner; done

comparator-ac:
	for corner in $(CORNERS); do signoff sim $(RUNS) comparator_ac --corner $$corner; done

# the same sine into both phase paths: the skew of comparators, buffers and flip-flop
# without the replica's waveform; compare with the phase bench at the same corner
phase-sine:
	for corner in $(CORNERS); do signoff sim $(RUNS) phase_sine --corner $$corner; done

runs: fcode-sweep input-thd input-amplitude dff-skew ota-phase comparator-ac phase-sine

clean:
	rm -rf $(BUILD)
