# Block runs outside CI

These runs are make targets on runs/blocks.toml, kept out of CI because of their length or because they serve
the design review rather than a row. Each table gives the figures as printed by the run named in its heading
(run folders under build/signoff/rodqf_runs.sim.BENCH/). All figures are from schematics with estimated wire
loads.

## Transconductor excess phase (make ota-phase, R13)

The core is set to f0 = 40 MHz and Q = 10 by a bench search of VF and VQ, and each transconductor's phase at
40 MHz is compared with an ideal -gm. A negative excess phase is a lead. The limit is 0.5 degrees.

| Corner | Gin | G1 | G2 | Gq | gm/gout BP | gm/gout LP |
|---|---|---|---|---|---|---|
| tt | -0.11 | -0.15 | -0.14 | -0.14 | 55 | 63 |
| ss_cold | 0.05 | 0.05 | 0.06 | 0.12 | 134 | 81 |
| ss_hot | 0.10 | 0.05 | 0.06 | 0.10 | 63 | 61 |
| ff_cold | -0.37 | -0.40 | -0.38 | -0.44 | 53 | 66 |
| ff_hot | -0.25 | -0.34 | -0.33 | -0.45 | 46 | 52 |

Every OTA stays within 0.5 degrees on the schematic, with 0.05 degrees left for Gq at ff_hot. The extracted core
will need margin that this first cut does not have yet.

## Input network at ss_cold (make input-thd, R10)

| Figure | Value |
|---|---|
| transmission-gate on-resistance | 167 ohm |
| IF path gain at 40 MHz | -0.25 dB |
| THD of the IF path, 100 mV at 40 MHz | -83 dB |

## Flip-flop decision point (make dff-skew, R12)

The decision point is the D-to-CLK skew at which the sky130_fd_sc_hd__dfxtp_1 output changes, for a rising and a
falling D, without and with the sky130_fd_sc_hd__buf_1 delay in the CLK path (positive: D must lead CLK).

| Corner | rising D | rising D, with delay | falling D | falling D, with delay | buf_1 delay |
|---|---|---|---|---|---|
| tt | 33 ps | -50 ps | 68 ps | -18 ps | 77 ps |
| ss_cold | 49 ps | -74 ps | 105 ps | -29 ps | 113 ps |
| ss_hot | 54 ps | -56 ps | 98 ps | -18 ps | 102 ps |
| ff_cold | 22 ps | -43 ps | 51 ps | -17 ps | 63 ps |
| ff_hot | 24 ps | -42 ps | 50 ps | -19 ps | 64 ps |

The kit delay overcompensates the rising-D offset by 42 to 74 ps (0.6 to 1.1 degrees at 42 MHz), which the
phase bench carries in its error. A smaller delay is the next step.

## FCODE sweep (make fcode-sweep, R8)

f0 of the whole analog top in normal mode at every FCODE with QCODE 64, from the LP-against-XP phase of -90
degrees. The step at the lock code comes from the tune bench's lock-code search (run folders
build/signoff/rodqf.sim.tune/spec/tune/CORNER/).

| Corner | f0 at code 0 | f0 at code 127 | worst step, at code | AC lock code | step at the lock code |
|---|---|---|---|---|---|
| ff_cold | 30.4 MHz | 79.3 MHz | 1.25%, code 1 | 26 | 0.87% |
| ss_hot | 22.2 MHz | 41.2 MHz | 0.70%, code 1 | 118 | 0.37% |

The spread between the corners is wider than the 1.3:1 of the plan. The servo holds the triode conductance, but
the input devices' gm and the MIM spread move f0 on their own, so ff_cold locks at code 26 and ss_hot at 118. At
ff_cold the step at the lock code is 0.87%, over the 0.5% of the f0 budget, and ss_cold (not in this run) runs
out of range: its f0 at code 127 is 39.9 MHz in the tune bench. Both are open.
