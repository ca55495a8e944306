# RODQF: benches, sign-off and the runs kept outside CI

CONFIG := signoff/rodqf.toml
RUNS := runs/blocks.toml
BUILD := build
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RUN_OUT := $(BUILD)/runs

.PHONY: all ctrl layout layout-picture tune test signoff lock fcode-sweep qcode-sweep servo-mismatch dac-loops \
	dac-wake dac-sweep dac-tune dac-runs input-thd input-amplitude dff-skew ota-phase comparator-ac phase-sine runs \
	crossings lock-hold clean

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
# DACs: f0 at every FCODE, Q at every QCODE at the corner's 40 MHz FCODE, the servos' mismatch, the loop
# margins at codes 0 and 127, wake-up and the static transfer, each at the corners named
fcode-sweep:
	signoff sim $(RUNS) fcode_sweep --corner $(ALL_CORNERS) -j 5 --out $(RUN_OUT)/fcode_sweep

qcode-sweep:
	signoff sim $(RUNS) qcode_sweep --corner $(ALL_CORNERS) -j 5 --out $(RUN_OUT)/qcode_sweep

# nominal first, whose VF, VQ, f0 and Q the ten samples compare against
servo-mismatch:
	signoff sim $(RUNS) servo_mismatch --corner tt --out $(RUN_OUT)/servo_mismatch_nominal
	log=$(RUN_OUT)/servo_mismatch_nominal/spec/servo_mismatch/tt/run.log; \
	get() { sed -n "s/^$$1 = //p" $$log | tail -1; }; \
	signoff sim $(RUNS) servo_mismatch --corner tt --samples 10 -j 5 --out $(RUN_OUT)/servo_mismatch \
	  --at vfnom=$$(get vf_nom) --at vqnom=$$(get vq_nom) --at f0nom=$$(get f0_mhz) --at qnom=$$(get q)

dac-loops:
	signoff sim $(CONFIG) loops --corner $(ALL_CORNERS) -j 5 --out $(RUN_OUT)/loops

dac-wake:
	signoff sim $(RUNS) dac_wake --corner $(ALL_CORNERS) -j 5 --out $(RUN_OUT)/dac_wake

dac-sweep:
	signoff sim $(RUNS) dac_sweep --corner $(ALL_CORNERS) -j 5 --out $(RUN_OUT)/dac_sweep

dac-tune: ctrl
	for corner in tt ss_cold; do signoff sim $(CONFIG) tune --corner $$corner --out $(RUN_OUT)/tune_$$corner; done

dac-runs: fcode-sweep qcode-sweep servo-mismatch dac-loops dac-wake dac-sweep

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

# the tuning-mode transient at the AC lock codes under each simulator setting of scripts/lock_hold.py
lock-hold: ctrl layout
	signoff sim $(RUNS) lock_hold --corner tt,ss_cold -j 2 --out $(RUN_OUT)/lock_hold

runs: dac-runs input-thd input-amplitude dff-skew ota-phase comparator-ac phase-sine


# each block's shortest bench at the crossings of the specification's ranges, recorded in doc/runs.md
CROSSINGS := ff_hot_low,ss_cold_rclow,ff_hot_rchigh
CROSSING_BENCHES := core_op dac_sweep input_thd comparator_pd startup loops standby

crossings: ctrl layout
	signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
