# Block runs outside CI

These runs are make targets on runs/blocks.toml and runs/crossings.toml, kept out of CI because of their length
or because they serve the design review rather than a row. Each table gives the figures as printed by the run
named in its heading (run folders under build/signoff/rodqf_runs.sim.BENCH/, or the --out folder named). Unless
a section says otherwise, the figures are from schematics, with the drawn core's extracted netlist wherever a
bench holds rodqf_core.

## Crossings (make crossings)

Each block's shortest bench at the crossings that the specification's ranges allow, beside the ss_cold corner
(ss, -40 C, 1.71 V) that the sign-off already runs: ff_hot_low is ff at 85 C and 1.71 V, ss_cold_rclow is ss at
-40 C and 1.71 V with res and cap low, ff_hot_rchigh is ff at 85 C and 1.89 V with res and cap high. One run of
`make crossings` (run folders under build/crossings/) gave:

| Block, bench | Figure | ff_hot_low | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|
| core, core_op | VF at f0 = 40 MHz, Q = 10 | 0.934 V | 0.955 V | 1.019 V |
| core, core_op | BP and LP common mode | 0.870, 0.864 V | 0.861, 0.859 V | 0.890, 0.888 V |
| core, core_op | core current | 0.529 mA | 0.297 mA | 0.642 mA |
| DACs, dac_sweep | F DAC current at codes 0 and 127 | 72.0, 166.5 uA | 66.2, 156.5 uA | 74.9, 173.0 uA |
| DACs, dac_sweep | worst F step over the middle 96 codes | 0.56% | 0.55% | 0.55% |
| DACs, dac_sweep | VF at codes 0 and 127 | 0.855, 1.631 V | 0.880, 1.569 V | 0.867, 1.344 V |
| input, input_thd | mux on-resistance, IF gain, THD | 225 ohm, -0.28 dB, -84.6 dB | 167 ohm, -0.30 dB, -83.8 dB | 198 ohm, -0.23 dB, -82.2 dB |
| comparator, comparator_pd | power-down current, precharge time | 0.5 nA, 0.34 us | 0.06 nA, 0.28 us | 0.6 nA, 0.46 us |
| bias, startup | settling after PD release | 0.161 us | 0.185 us | 0.167 us |
| standby | analog power-down current | 0.100 uA | 0.003 uA | 0.111 uA |
| loops | worst servo margin, codes 0 and 127 | 0 (no gain left at code 127) | 71.9 deg | 87.0 deg |
| loops | worst CM-loop margin, code 0 | 79.9 deg | 71.4 deg | 87.0 deg |
| loops | worst CM-loop margin, code 127 | 37.3 deg | 18.0 deg | 69.4 deg |

Two blocks miss at the crossings, both at the top of the code range. At ff_hot_low the F servo runs out of
headroom at code 127 (VF 1.63 V against a 1.71 V supply), so its loop gain is gone there. At ss_cold_rclow the BP
and LP common-mode loops at code 127 keep only 18 and 32 degrees, and at ff_hot_low the BP loop keeps 37 degrees.
The lock codes sit in the middle of the range, so neither stops the filter from tuning, but both stay listed in
signoff/pending. The dac_sweep run also prints a step of -1.04% (ff_hot_low) and -1.13% (ff_hot_rchigh) in the
Q DAC's reference current, which is not monotonic there. Every other figure holds.

## Common-mode loops with a smaller CMFB, not kept (signoff sim loops)

Phase margins of the BP and LP common-mode loops in degrees at FCODE 0 and 127, from the loops bench (schematic
core body with the drawn core's wiring capacitors), one run a corner, with the crossings from runs/crossings.toml.
The last column is the BP loop at code 127 of the design as kept. The change was reverted after the CI run of
d7df884 (passband gain and lock code, see doc/failures.md), so the crossings table above holds for the design.

| Corner | BP, code 0 | LP, code 0 | BP, code 127 | LP, code 127 | BP, code 127 before |
|---|---|---|---|---|---|
| tt | 94.6 | 95.8 | 81.4 | 87.1 | 56.8 |
| ss_cold | 90.7 | 90.1 | 69.0 | 74.3 | 42.5 |
| ss_hot | 94.9 | 94.1 | 82.8 | 87.5 | 58.1 |
| ff_cold | 95.6 | 97.5 | 86.0 | 91.1 | 66.9 |
| ff_hot | 97.4 | 98.9 | 85.5 | 91.6 | 59.1 |
| ss_cold_rclow | 89.3 | 90.0 | 52.0 | 58.3 | 18.0 |
| ff_hot_low | 93.8 | 95.9 | 71.8 | 81.1 | 37.3 |
| ff_hot_rchigh | 97.5 | 98.5 | 88.0 | 92.5 | 69.4 |

With it, the BP loop at ss_cold crossed at 11.5 MHz at code 127 (20.5 MHz before) and at 4.3 MHz at code 0
(8.1 MHz before), and its DC loop gain at code 0 was about 4 dB lower, 15.5 dB at tt against 19.9 dB.

The lower CMFB gain left a larger static common-mode error, which moved the passband gain and the lock codes, so
the change was reverted. Its core_op, ota_phase, cmrr and CI figures are with its entry in doc/failures.md.

## Lock transient run time (make lock-hold)

The tune bench prints the CPU time of its lock transient as lock_cpu_min, and its tran.log now ends with
ngspice's rusage. The limit is 10 CPU minutes a corner. The CI run of c84fde7 took 23.1 (tt), 39.0 (ss_cold,
13 us without LOCK), 26.7 (ss_hot), 29.7 (ff_cold) and 28.1 (ff_hot). Run again at tt on 09c5dda beside other
workers (`signoff sim signoff/rodqf.toml tune --corner tt`, load average 7 to 11 on 8 cores), it gave the same
figures as CI (5 updates, FCODE 69 to 67, f0 +0.505%, Q 9.867) in 18.2 CPU minutes.

Where the time goes was read from a 4.7 us record of the lock transient's deck with its code pins tied to the tt
lock codes (66 and 64), which ngspice's rusage closed: 49,702 time points, 10,635 of them rejected, and 191,367
Newton iterations (3.9 a point). Loading the devices took 61% of the analysis time, factoring 16% and solving 5%.
Between edges the 0.5 ns step limit holds. While tuning, one REF_LO period carries about ten edges (the four
reference buffers, both comparators and their buffers, the flip-flop), and each is resolved in 20 to 40 points of
10 to 30 ps, about 350 points a period, or 12 points a nanosecond. Before the first window only REF_LO runs and the
rate is 3.4 points a nanosecond. So the time follows the number of edges and the points each one takes, and a
microsecond of tuning costs about 2 CPU minutes on a loaded machine. These figures come from scratch copies of the
deck (the same deck that lock_hold writes, with rusage added), run once and not kept.

With XSPICE devices present ngspice sets TRTOL to 1, so the points an edge takes are set by the local truncation
error at a tolerance seven times tighter than usual. `option xtrtol` relaxes it. A relaxed setting was judged at
fixed codes, as `make lock-hold` does it: the corner's AC lock codes are tied to the code pins while the
controller runs its windows, the record runs to the end of the third update (4.8 us), and tune.py's analysis reads
f0_transient and q_transient from the last A and B windows. A setting passes where both move by no more than a
tenth of their rows' margins (0.05% and 0.15%) from the default. The second line repeats the default with the step
limit 2% smaller, which shows how far the measurement moves on its own. Run folders
build/runs/lock_hold/spec/lock_hold/CORNER/SETTING/, load average 5 to 7 on 8 cores.

| Setting | tt f0_transient, Q | tt moves, f0 and Q | ss_cold f0_transient, Q | ss_cold moves, f0 and Q | CPU minutes, tt and ss_cold |
|---|---|---|---|---|---|
| default (TRTOL 1) | 39.956 MHz, 10.010 | | 39.892 MHz, 11.204 | | 10.06, 10.50 |
| step limit 0.49 ns | 39.985 MHz, 10.286 | +0.073%, +2.76% | 39.884 MHz, 10.948 | -0.019%, -2.28% | 10.19, 9.75 |
| xtrtol = 2 | 39.875 MHz, 10.240 | -0.203%, +2.30% | 39.842 MHz, 11.169 | -0.125%, -0.31% | 8.14, 7.50 |
| xtrtol = 7 | 39.880 MHz, 10.495 | -0.189%, +4.85% | 39.679 MHz, 10.721 | -0.534%, -4.31% | 5.55, 6.17 |

No setting passes, and the default itself does not pass against its own repeat. A step limit 2% smaller moves
q_transient by 2.3 to 2.8% and f0_transient by up to 0.07%, so one A and B window pair cannot resolve a tenth of
the margins. A scratch copy of the default deck at tt, run on to 9 us and not kept, gave LP phases of -44.5 to -47.2 degrees over eight A windows
(standard deviation 1.0 degree) and -135.7 to -137.4 degrees over seven B windows (0.6 degree), at fixed codes
and with no trend, which is about 0.1% of f0 and 2% of Q from a single pair. Even so, both relaxed settings move
f0_transient the same way at both corners by more than that spread: xtrtol = 7 by -0.19 and -0.53% (the second
is more than the whole margin of f0_transient_vs_ac) with the f2 phase 1.5 to 2.4 degrees lower, and xtrtol = 2
by -0.13 and -0.20% for a saving of only 20 to 30%. The lock bench therefore keeps ngspice's default. Two other
attempts also left it unchanged: source edges of 400 ps in place of 100 ps (fewer breakpoints) gave 2% more time
points and moved the f1 phase by 2.6 degrees, and earlier a 1 ns step limit saved 3%, trtol = 15 changed nothing
and gear integration took 26% more.

What the bench does save is the record past the row's limit. The record now ends one update after the eighth,
9.87 us in (it was 13 us), because a loop that has not locked by then has already failed row lock. Every corner
that locks stops at LOCK as before, and the held codes of a corner that locks are unchanged.

## Phase and wake bench run time

CI runs the phase bench 50 times (10 mismatch samples at each of the five corners) and the wake bench once a
corner. Every run below is one `signoff sim` of the bench at one corner with `-j 1` (`--samples 0` for the phase
bench's nominal run, which is one run like each sample), timed with /usr/bin/time as user plus system time. Other
workers kept the load average at 3 to 12 on 8 cores, and the same run took up to 40% more CPU time at the higher
load, so each before and after pair in the wake table ran at the same time. Run folders are under build/bs/, in
f/pw_old_CORNER and f/pw_new_CORNER for the wake pairs and in r/ for the decks tried.

In the phase bench, the first run (0.595 us) took 7,445 timepoints and the slide (1.77 us) 22,298, 933 of them
rejected, with 81,398 iterations. Nearly every step sits at the 95.1 ps limit, and device evaluation is 70% of the
analysis time. The deck has no XSPICE devices, so TRTOL stays at 7, and after its reset the slide runs on Sparse,
not KLU. The first run is about a quarter of the CPU time and the slide the rest. In the wake bench, the
transient took 12,837 timepoints at its 0.25 ns limit (10 rejected) and 36,169 iterations. The lock-code search
before it moved one code an AC run from 64 and 64, and every AC run reloaded the netlist (2.3 s) and solved the
operating point from scratch by gmin stepping (about 1,400 iterations). At ss_cold that was 67 AC runs, which
took 388 s of the run's 501 s elapsed.

The wake bench now searches with benches/wake_search.inc. It sets the code bits by alter instead of reloading the
netlist, solves on KLU, and lets a loop jump to short of the flip that its last slope of cot(-phase) predicts,
which is close to linear in either code (0.10 a code along FCODE and 0.01 along QCODE at ss_cold). A jump that
crosses a flip is undone, so every decision is the one lock_search.inc makes, which the tune bench keeps. No
jump had to be undone at any corner. The transient is unchanged, and its record is byte for byte the same at tt
and ss_cold. tests/test_wake_search.py runs both searches on a behavioural biquad, the coarse DAC segment
included, and requires the same codes from fewer AC runs.

| Corner | AC runs, before and after | Codes (FCODE, QCODE) | wake_up, before and after | CPU s, before and after | Load |
|---|---|---|---|---|---|
| tt | 3, 3 | 66, 64 | 0.700, 0.700 us | 115, 126 | 6.3 to 7.9 |
| ss_cold | 67, 18 | 108, 42 | 1.300, 1.300 us | 506, 194 | 4.3 to 6.4 |
| ss_hot | 34, 15 | 82, 51 | 1.250, 1.250 us | 272, 192 | 5.8 to 8.0 |
| ff_cold | 48, 16 | 37, 82 | 0.600, 0.600 us | 406, 205 | 4.3 to 6.4 |
| ff_hot | 76, 19 | 34, 107 | 0.675, 0.675 us | 510, 196 | 4.3 to 6.0 |

The five runs took 30.1 CPU minutes before and 15.2 after, against the wake bench's line of 10. The
transient alone takes about 100 to 130 CPU seconds a corner at these loads and the search's 15 to 19 AC runs
3 to 4 s each, mostly the operating point's gmin stepping, so the line is still missed. At tt the search was
already 3 AC runs, and the two runs differ by no more than their spread under load.

Nothing was kept for the phase bench, whose CPU time a run is unchanged (about 1.6 to 2 CPU minutes, against 0.8).
The flip of PHASE depends on the slide's step: at tt it came at 4.32 degrees with a 190.2 ps limit, 2.82 with
95.1 ps and 2.55 with 47.56 ps, so the figure carries about 0.3 degree of step error, one cycle of the slide.
Near a cycle boundary even the solver's rounding moves the flip by a whole cycle, which is what the first run at a
coarser step and KLU in the slide did at ss_cold. With mismatch the two together moved three ss_cold samples by
-0.46, +0.18 and +0.38 degree for 14% less CPU time, so the bench's figure is not held to a tenth of a degree
against any change of its numerics.

Settings tried and not kept, each in a nominal run at the bench's own corner and seed. The unchanged phase deck
took 99 to 120 CPU seconds at tt (load 3 to 9) and 95 at ss_cold (load 7).

| Setting | Corner | Figure, before and after | CPU s (load) |
|---|---|---|---|
| phase, 190.2 ps limit in both runs | tt | error 2.816, 4.316 deg | 74 (8.1) |
| phase, device bypass and KLU in both runs | tt | error 2.816, 1.878 deg; replica duty 285, 100 ps | 81 (8.8) |
| phase, first run at 190.2 ps | tt, ss_cold | error 2.816, 2.825 and 1.434, 1.169 deg | 113 (11.3), 98 (6.2) |
| phase, KLU in the slide | tt, ss_cold | error 2.816, 2.816 and 1.434, 1.134 deg | 110 (7.1), 105 (6.6) |
| phase, both of the last two | ss_cold | error 1.434, 1.169 deg | 81 against 95, at the same time |
| the same, samples 1 to 3 | tt | error 2.266, 2.261; 1.102, 1.415; 3.172, 3.174 deg | 310 against 323 (5 to 7) |
| the same, samples 1 to 3 | ss_cold | error -3.130, -3.588; 3.085, 3.269; 4.130, 4.507 deg | 288 against 336 (4 to 5) |
| phase, trtol 1 and 190.2 ps in both runs | tt | error 2.816, 2.512 deg | 143 (6.9) |
| phase, slide at 47.56 ps (reference) | tt | error 2.816, 2.549 deg | 171 (6.6) |
| phase, first run's XP window ending at 0.5 us (from its record) | tt | slide start 0.40 deg later | |
| wake, 0.5 ns limit | tt, ss_cold | 0.700, 0.700 and 1.300, 1.225 us | 69 (11.2), 143 (11.3) |
| wake, record ending at 3.0 or 2.8 us (from the record) | ss_cold | 1.300, 1.250 or 1.200 us | |
| wake search, gminsteps 10, gminsteps 0, noopiter or itl1 1000 | tt | same codes; 6,332, 4,969, 3,664 or 6,667 OP iterations against 3,967 | 24, 24, 19, 24 against 15 (5.3 to 6.7) |

At ss_cold the output envelope still creeps up by about 0.1 dB between 2.5 and 3.2 us, so the wake time there
follows the record's length and the step's accuracy. The XP fundamental is still settling at 0.5 us, so the first
run of the phase bench cannot end earlier either.

## CI run time (.ci/run)

.ci/run prints the CPU time of each sign-off configuration and of the whole run, children included, with the
machine's core count and load average. Its run on a clean clone of ef409fc with ../shared beside it and an empty
HOME, on 8 cores with no other work on the machine (load average at the end 3.3, 5.9 and 6.6), gave:

| Part | CPU minutes | Minutes | Line of the budget |
|---|---|---|---|
| signoff run signoff/rodqf.toml | 203.2 | 27.0 | |
| of which the five lock transients (lock_cpu_min) | 87.9 | | 50 |
| of which everything else in rodqf.toml | 115.3 | | 75 (searches and held runs 10, phase 40, wake 10, the rest 15) |
| signoff run signoff/rodqf_core.toml | 2.0 | 0.3 | |
| CI in all | 205.3 | 27.5 | 150, with 25 kept for the model, logic and flow benches |

The lock transients took 14.54 (tt), 19.56 (ss_cold), 17.60 (ss_hot), 18.83 (ff_cold) and 17.44 CPU minutes
(ff_hot), with 98,958 to 133,304 time points each. A second clean-clone run, of 9e00dc6, which changes only
documents and reason texts, gave the same figures in 201.0 CPU minutes and 26.9 minutes, with lock transients of
13.87 to 19.37 CPU minutes. The run of 09c5dda took 265 CPU minutes and 41 minutes. The
saving comes from the lock record ending one update past the row's limit and from the lock-code searches of the
tune and wake benches, which now set the code bits by alter with strides instead of reloading the netlist for
every code. CI is 55 CPU minutes over its budget, most of it in the lock transients and the phase bench. Shared
evenly over two cores the same work would take about 103 minutes, inside CI's two hours but with little margin.
That is an estimate; no 2-core run was made.

## Drawn core (signoff run signoff/rodqf_core.toml)

DRC is clean in Magic and KLayout, LVS matches (216 devices and 14 ports), and the extraction holds 1534 fF of
wiring. The core is 39,291 um2. Each node's MIM is sized so that the node keeps the schematic's capacitance with
the drawn wiring (about 173 fF on BP and 130 fF on LP a side). The picture is doc/rodqf_core.png.

## Transconductor excess phase on the extracted core (make ota-phase)

Phase at 40 MHz against an ideal -gm with the core centred at f0 = 40 MHz and Q = 10, in degrees (negative is a
lead). The limit of each line is 0.5 degrees. Gq is measured on the bench's own schematic copy.

| Corner | Gin | G1 | G2 | Gq |
|---|---|---|---|---|
| tt | -0.32 | -0.22 | -0.29 | -0.35 |
| ss_cold | -0.04 | 0.03 | -0.03 | 0.02 |
| ss_hot | 0.02 | 0.03 | -0.03 | -0.04 |
| ff_cold | -0.79 | -0.53 | -0.59 | -0.77 |
| ff_hot | -0.55 | -0.45 | -0.52 | -0.73 |

The fast corners lead by up to 0.79 degrees. The integrators' gm/gout stays between 43 and 84, above the 40 that
the Q loop needs.

## Phase paths (make phase-sine, make input-amplitude)

The same 42.05 MHz sine into both paths, without mismatch, gives a phase error of +0.17 (tt), -0.13 (ss_cold),
+0.18 (ss_hot), -0.14 (ff_cold) and -0.14 degrees (ff_hot), so the skew of the comparators, buffers and flip-flop
is under 0.2 degrees. The phase bench's means of +1.4 to +2.3 degrees (and -1.6 at ss_hot) come from the
replica's waveform and its input network. With the reference integrators charged from IREF, LP is 87.2 mV at f1
and 88.1 mV at f2 at tt (input_amplitude), and runs from 77.6 to 100.8 mV at f2 over the corners.

# First cut

The sections below hold the first cut's figures, kept for comparison. They come from the first cut's
schematics with estimated wire loads.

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

## Bias start-up after a supply ramp (signoff sim startup)

Case B of the startup bench ramps VDDA from 0 V over 10 us with PD low. It is now timed from the moment VDDA
reaches 1.71 V on the ramp, the lowest supply of the specification, and printed as it is. Before, it was timed
from the end of the ramp and a negative figure was clamped to 0. Both decks were run once at every corner with
`signoff sim signoff/rodqf.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1` (run folders
build/runs/startup_before/ and build/runs/startup_after/, rodqf_bias as a schematic).

| Corner | VDDA | VDDA reaches 1.71 V | PD release (case A) | supply ramp, before | supply ramp, after |
|---|---|---|---|---|---|
| tt | 1.80 V | 9.50 us | 0.133 us | 0 us | +0.019 us |
| ss_cold | 1.71 V | 10.00 us | 0.149 us | 0 us | -0.476 us |
| ss_hot | 1.71 V | 10.00 us | 0.135 us | 0 us | -0.477 us |
| ff_cold | 1.89 V | 9.05 us | 0.132 us | 0 us | +0.467 us |
| ff_hot | 1.89 V | 9.05 us | 0.130 us | 0 us | +0.469 us |

Case A reads the same in both runs. In case B the last output to settle is VCMREF at every corner. It follows
VDDA (0.85 V at 1.71 V, 0.94 V at 1.89 V), so it enters its 5% band only once VDDA is within about 5% of its final
value, 9.52 us into the ramp at every corner. The six bias currents settle well before that, at 7.80 us (tt),
8.40 us (ss_cold) and 7.33 to 7.38 us (ff_hot), 1.6 to 1.7 us before VDDA reaches 1.71 V. These times come from the
same deck with each output's last time outside its band printed, run once at tt, ss_cold and ff_hot and not kept.
Timed from the end of the ramp, the same settling reads -0.48 us at every corner, which the old deck clamped to 0.

At the slow corners, where the supply ends at 1.71 V, VDDA reaches 1.71 V only at the end of the ramp, after
VCMREF has settled, so case B reads -0.48 us. The row bias_startup (0 to 1 us) is therefore missed at ss_cold and
ss_hot. The run printed "row bias_startup, missed on the schematic: -0.476781 us (at least 0, at most 1) at ss_hot;
10 values from -0.47678 to 0.46903, 2 outside". The row is listed in signoff/pending with these figures.
