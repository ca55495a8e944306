# RODQF: benches, sign-off and the runs kept outside CI

CONFIG := signoff/rodqf.toml
RUNS := runs/blocks.toml
BUILD := build
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RUN_OUT := $(BUILD)/runs

.PHONY: all ctrl tune test signoff lock fcode-sweep qcode-sweep servo-mismatch dac-loops dac-wake dac-sweep dac-tune \
	dac-runs input-thd dff-skew ota-phase runs clean

all: ctrl

# controller for ngspice's d_cosim (simulation="ivlng")
ctrl: $(BUILD)/ctrl/rodqf_ctrl.vvp

$(BUILD)/ctrl/rodqf_ctrl.vvp: rtl/rodqf_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# main job: the lock bench at the typical corner
tune: ctrl
	signoff sim $(CONFIG) tune --corner tt

test: ctrl
	python3 -m pytest -q tests

signoff: ctrl
	signoff run $(CONFIG)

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

dff-skew:
	for corner in $(CORNERS); do signoff sim $(RUNS) dff_skew --corner $$corner; done

ota-phase:
	for corner in $(CORNERS); do signoff sim $(RUNS) ota_phase --corner $$corner; done

runs: dac-runs input-thd dff-skew ota-phase

clean:
	rm -rf $(BUILD)
