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
`make crossings` (run folders under build/crossings/) on the design with the 1.6/0.5 slices and exactly 10 uA
into IREF, with Gin's halves still at 0.89/0.5 over 0.53/1 (before its narrow finger; not rerun since), gave:

| Block, bench | Figure | ff_hot_low | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|
| core, core_op | VF at f0 = 40 MHz, Q = 10 | 0.915 V | 0.923 V | 0.977 V |
| core, core_op | BP and LP common mode | 0.866, 0.861 V | 0.859, 0.855 V | 0.887, 0.885 V |
| core, core_op | core current | 0.641 mA | 0.380 mA | 0.775 mA |
| DACs, dac_sweep | F DAC current at codes 0 and 127 | 59.7, 182.7 uA | 55.1, 172.9 uA | 61.2, 187.1 uA |
| DACs, dac_sweep | worst F step over the middle 96 codes | 0.57% | 0.56% | 0.56% |
| DACs, dac_sweep | VF at codes 0 and 127 | 0.820, 1.317 V | 0.850, 1.144 V | 0.859, 1.286 V |
| input, input_thd | mux on-resistance, IF gain, THD | 228 ohm, -0.31 dB, -84.6 dB | 168 ohm, -0.34 dB, -83.8 dB | 200 ohm, -0.26 dB, -82.2 dB |
| comparator, comparator_pd | power-down current, precharge time | 0.5 nA, 0.34 us | 0.06 nA, 0.28 us | 0.6 nA, 0.46 us |
| bias, startup | settling after PD release | 0.128 us | 0.141 us | 0.129 us |
| standby | analog power-down current | 0.089 uA | 0.000 uA | 0.123 uA |
| loops | worst servo margin, codes 0 and 127 | 70.0 deg | 63.2 deg | 84.5 deg |
| loops | F servo loop gain at code 127 | 28.0 dB | 64.0 dB | 21.2 dB |
| loops | worst CM-loop margin, code 0 | 84.0 deg | 79.0 deg | 88.8 deg |
| loops | BP and LP CM-loop margin, code 127 | 40.1, 81.9 deg | 30.6, 58.9 deg | 67.9, 92.2 deg |

One block misses at the crossings, at the top of the code range: at ss_cold_rclow the BP common-mode loop at
code 127 keeps 30.6 degrees, and at ff_hot_low 40.1 degrees. The lock codes sit between 27 and 95, so it does
not stop the filter from tuning, but it stays listed in signoff/pending. The F servo keeps 28 dB of loop gain at
code 127 at ff_hot_low (VF 1.32 V), where the 0.8/0.5 slices had left it none (VF 1.63 V). The dac_sweep run also
prints a step of -0.98% (ff_hot_low) and -1.09% (ff_hot_rchigh) in the Q DAC's reference current, which is not
monotonic there. Every other figure holds.

## Tuning range at 10 uA (signoff sim search, tune, wake, loops)

Runs of the fourth revision, one corner a run, on the extracted core with exactly 10 uA into IREF. The search
runs are the tune bench's AC lock-code search alone, from a scratch configuration with the same fixture; the
others are `signoff sim signoff/rodqf.toml BENCH --corner CORNER`.

f0 at FCODE 0 and 127 in MHz and the AC lock codes (FCODE, QCODE). Before is the circuit of 9edf197 with its 0.8/0.5
slices; after is the design as kept, with the 1.6/0.5 slices, the re-centred F DAC and Gin's narrow finger
(the tune runs below).

| Corner | Before: code 0, code 127 | Before: lock codes | After: code 0, code 127 | After: lock codes |
|---|---|---|---|---|
| tt | 23.66, 51.54 | 87, 63 | 22.29, 62.08 | 66, 56 |
| ss_cold | 20.87, 42.90 | 119, 49 | 20.61, 53.48 | 96, 23 |
| ss_hot | 21.47, 42.41 | 102, 51 | 19.88, 58.04 | 84, 33 |
| ff_cold | 27.78, 56.60 | 57, 81 | 26.48, 68.32 | 32, 77 |
| ff_hot | 26.88, 60.58 | 53, 106 | 25.82, 77.83 | 27, 104 |

The changes tried for the top of the range, each with the F DAC re-scaled to its current (search runs unless
named):

| Change | f0 at code 127, ss_cold and ss_hot | What decided |
|---|---|---|
| MIMs 16.4 and 17.1 um instead of 20 | 57.3, 56.7 MHz | lead at ff_cold 1.57 (Gin) and 2.41 degrees (Gq); QCODE past 127 at ff_hot; not kept |
| slice finger 1/0.35 | under 52, 48.6 MHz | QCODE past 127 at ff_cold and ff_hot; not kept |
| bias outputs at 11 uA, 0.8/0.5 slices | 47.2, 42.3 MHz | VF at the rail; tune runs: tt and ff_hot moved FCODE one code, ss_cold +1.20 dB without LOCK; not kept |
| slice finger 1.6/0.5 | 53.48, 58.04 MHz | kept |

With the 1.6/0.5 finger and Gin at exactly a tenth of G1 the tune runs gave a gain at the held codes of -0.52
(tt), +0.19 (ss_cold), -0.56 (ss_hot), -1.39 (ff_cold) and -0.55 dB (ff_hot). Gin 6% wider in the slices'
proportion (0.89/0.5 over 0.53/1 halves) gave -0.13, +0.70, -0.04, -1.39 and -0.32 dB, since Gin fell to 0.965
tenths of G1 at ff_cold (doc/failures.md). The tune runs of the design as kept, with Gin's halves of a 0.6/0.5
finger over a 0.55/1 unit:

| Corner | Start, held FCODE | Start, held QCODE | Updates | f0 error | Q | Gain | f0_transient_vs_ac | Power | LP at f1, f2 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 70, 67 | 54, 52 | 7 | +0.28% | 9.80 | -0.12 dB | -0.19% | 4.43 mW | 55.0, 55.4 mV |
| ss_cold | 92, 96 | 25, 21 | 9, no LOCK | +0.24% | 10.30 | +0.02 dB | -0.42% | 3.45 mW | 49.2, 48.5 mV |
| ss_hot | 88, 84 | 31, 29 | 8 | +0.37% | 9.82 | -0.77 dB | -0.80% | 4.04 mW | 47.2, 45.1 mV |
| ff_cold | 28, 35 | 79, 78 | 9, no LOCK | +0.66% | 9.78 | -0.12 dB | -0.44% | 4.74 mW | 61.1, 60.5 mV |
| ff_hot | 31, 27 | 102, 102 | 6 | +0.01% | 9.61 | +0.20 dB | -0.23% | 5.35 mW | 67.5, 60.9 mV |

The AC lock codes are in the first table. At ss_cold the loop raises FCODE from 92 to 95 in three updates and then lowers QCODE one
code an update from 25 to 21, with one more FCODE step to 96 between, to the record's end, since the tuning-mode
Q sits over the AC Q there (11.09 against 10.30). At ff_cold
FCODE walks up for seven updates to 35, three codes over the AC lock code, with the A window's phase at -43.5
degrees, so the loop's own lock point sits there; f0 is 0.66% high at the held codes. The lock transients took
29.0 to 36.8 CPU minutes each with the five runs beside one another on the machine.

With Gin's halves at 0.89/0.5 over 0.53/1, one run a corner of wake, loops, startup and standby, at each
corner's own lock codes from the search, gave:

| Corner | Wake-up | Worst loop margin | F servo at code 127: VF, loop gain | BP CM loop at code 127 | PD release | Power-down current |
|---|---|---|---|---|---|---|
| tt | 0.650 us | 60.97 deg | 1.15 V, 54.8 dB | 60.97 deg | 0.133 us | 0.033 uA |
| ss_cold | 0.525 us | 50.96 deg | 1.14 V, 63.9 dB | 50.96 deg | 0.149 us | 0.000 uA |
| ss_hot | 0.475 us | 50.78 deg | 1.53 V, 28.0 dB | 50.78 deg | 0.135 us | 8.78 uA |
| ff_cold | 0.550 us | 69.06 deg | 1.00 V, 62.0 dB | 69.06 deg | 0.132 us | 0.030 uA |
| ff_hot | 0.650 us | 57.22 deg | 1.29 V, 21.2 dB | 57.22 deg | 0.130 us | 0.123 uA |

With Gin's halves at 0.6/0.5 over 0.55/1, the loops bench gave a worst margin of 50.46 degrees at ss_cold and
50.30 at ss_hot (both the BP common-mode loop at code 127), and the wake bench 0.775 us at ss_cold; the other
corners of these benches were not rerun before the CI run.

The power-down current is judged at ff_hot alone. At ss_hot, with IREF delivering nothing and the pin left to
itself, the analog blocks draw 8.78 uA in power-down; the circuit of 9edf197 gave the same with the same bench, so
it is not a change of this revision. It is listed in signoff/pending.

## Common-mode loops with a smaller CMFB, not kept (signoff sim loops)

Phase margins of the BP and LP common-mode loops in degrees at FCODE 0 and 127, from the loops bench (schematic
core body with the drawn core's wiring capacitors), one run a corner, with the crossings from runs/crossings.toml.
The last column is the BP loop at code 127 of the design then kept, with the 0.8/0.5 slices. The change was
reverted after the CI run of d7df884 (passband gain and lock code, see doc/failures.md); the crossings table
above gives the design as it is now.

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
machine's core count and load average. Its run on a clean clone of b08e63f (the fourth revision) with ../shared
beside it and an empty HOME, on 8 cores with no other work on the machine (load average at the end 2.6, 4.9 and
6.5), gave:

| Part | CPU minutes | Minutes | Line of the budget |
|---|---|---|---|
| signoff run signoff/rodqf.toml | 323.4 | 43.1 | |
| of which the five lock transients (lock_cpu_min) | 163.3 | | 50 |
| of which everything else in rodqf.toml | 160.1 | | 75 (searches and held runs 10, phase 40, wake 10, the rest 15) |
| signoff run signoff/rodqf_core.toml | 2.3 | 0.4 | |
| CI in all | 325.9 | 43.7 | 150, with 25 kept for the model, logic and flow benches |

The lock transients took 31.81 (tt), 34.14 (ss_cold, no LOCK), 32.48 (ss_hot), 36.60 (ff_cold, no LOCK) and
28.24 CPU minutes (ff_hot), with 108,345 to 142,280 time points each. The run of ef409fc took 205.3 CPU minutes
and 27.5 minutes, with lock transients of 14.54 to 19.56 CPU minutes over 98,958 to 133,304 time points, about
8.8 ms a point; these took 15.0 to 15.6 ms a point. The same 3 us of the lock transient at ss_cold, run by hand
with ngspice on the two tune decks with two runs on the machine, took 12.9 ms a point on the circuit of 9edf197
and 13.3 ms a point on this one (294 and 300 s for 22,774 and 22,643 points), and at tt the project's former IREF
source (10 uA with 1 Mohm across it) against the exact 10 uA gave 10.9 against 11.4 ms a point. So most of the
rise comes from the machine running the same decks about 1.45 times slower than in the run of ef409fc, and the
rest from the longer records of the corners that take 8 or 9 updates. Shared evenly over two cores the same work
would take about 163 minutes, over CI's two hours; that is an estimate, and no 2-core run was made. The run of
9edf197, with the exact 10 uA and the circuit before this revision, ended after 45.6 minutes.
A second clean-clone run, of 571c16c (the hang guard and documents), gave the same figures in 318.4 CPU minutes
and 43.2 minutes. Both runs are over the budget's 150 CPU minutes and 30 minutes, and over what a 2-core machine
can finish within CI's two hours; the row ci_cpu_time in signoff/pending holds it.
A third clean-clone run, of 95fe877 (documents and comments only), gave the same figures and the same time points
in 607.2 CPU minutes and 80.5 minutes (rodqf.toml 603.2 and 79.6, rodqf_core.toml 3.6 and 0.6). Its lock
transients took 57.37 (tt), 61.98 (ss_cold), 59.09 (ss_hot), 66.78 (ff_cold) and 50.17 CPU minutes (ff_hot),
27.3 to 28.2 ms a point, 295.4 in all, and the rest of rodqf.toml 307.8: about 1.8 times the run of b08e63f for
the same decks, so the machine ran them slower again. Shared evenly over two cores that is about 304 minutes.
The clean-clone run of 49f751b, whose wake bench runs without device bypass (Wake-up and device bypass, below),
took 579.3 CPU minutes and 76.4 minutes (rodqf.toml 574.8 and 75.4, rodqf_core.toml 4.2 and 0.7; load average at
the end 3.0, 4.4 and 6.4). Its lock transients took 53.75 (tt), 58.92 (ss_cold), 56.63 (ss_hot), 64.11 (ff_cold)
and 45.77 CPU minutes (ff_hot), 279.2 in all, and the rest of rodqf.toml 295.6. Every figure but wake_up at
ss_cold and ss_hot came out as in the runs of b08e63f and 95fe877. Shared evenly over two cores that is about 290
minutes, over CI's two hours.

## Drawn core (signoff run signoff/rodqf_core.toml)

DRC is clean in Magic and KLayout, LVS matches (216 devices and 14 ports), and the extraction holds 1556 fF of
wiring. The core is 39,906 um2 with the 1.6/0.5 slices of the fourth revision. Each node's MIM is sized so that
the node keeps the schematic's capacitance with the drawn wiring (176 and 177 fF on BP and 131 and 134 fF on
LP). The picture is doc/rodqf_core.png.

## Transconductor excess phase on the extracted core (make ota-phase)

Phase at 40 MHz against an ideal -gm with the core centred at f0 = 40 MHz and Q = 10, in degrees (negative is a
lead). The limit of each line is 0.5 degrees. Gq is measured on the bench's own schematic copy.

| Corner | Gin | G1 | G2 | Gq | Gin over a tenth of G1 |
|---|---|---|---|---|---|
| tt | -0.53 | -0.58 | -0.61 | -0.62 | 1.017 |
| ss_cold | -0.36 | -0.30 | -0.32 | -0.16 | 0.974 |
| ss_hot | -0.31 | -0.37 | -0.39 | -0.31 | 0.949 |
| ff_cold | -0.79 | -0.80 | -0.83 | -1.00 | 1.067 |
| ff_hot | -0.62 | -0.79 | -0.82 | -0.96 | 1.088 |

These are the slices of the fourth revision: 1.6/0.5 fingers in G1, G2 and Gq, whose wider finger leads 0.2 to
0.4 degrees more than the 0.8/0.5 finger did (-0.32 to -0.79 degrees at tt and the fast corners before), and
Gin's halves of a 0.6/0.5 finger over a 0.55/1 unit. tt and the fast corners lead by 0.53 to 1.00 degrees. The
integrators' gm/gout stays between 41 and 84, above the 40 that the Q loop needs. The tuned f0, Q and gain at
the held codes are in the tune runs under Tuning range at 10 uA.

## Phase paths (make phase-sine, make input-amplitude)

The same 42.05 MHz sine into both paths, without mismatch, gives a phase error of +0.17 (tt), -0.13 (ss_cold),
+0.18 (ss_hot), -0.14 (ff_cold) and -0.14 degrees (ff_hot), so the skew of the comparators, buffers and flip-flop
is under 0.2 degrees. The phase bench's means of +1.4 to +2.3 degrees (and -1.6 at ss_hot) come from the
replica's waveform and its input network. With the reference integrators charged from IREF, LP is 87.2 mV at f1
and 88.1 mV at f2 at tt (input_amplitude), and runs from 77.6 to 100.8 mV at f2 over the corners.
Those figures predate the triangle of nine units and the exact 10 uA into IREF; the tune runs of the fourth
revision give LP of 48 to 63 mV (Tuning range at 10 uA). input_amplitude was not rerun on them.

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

## Wake-up and device bypass (signoff sim wake at ss_hot and ss_cold, standby at ff_hot)

The wake bench ran its transient with `option klu bypass=1`. The same deck with `bypass=0` and nothing else
changed (a scratch copy at ss_hot, then the bench itself at ss_cold once it was changed) and the bench with bypass
were each run with `signoff sim ... wake --corner C -j 1` on the extracted core, one or two runs on the machine at
a time (run folders build/s/wake_byp_sshot, build/s/wake_nob_sshot and build/s/wake_new_sscold; the ss_cold figure
with bypass is the CI run of 95fe877). Each pair found the same codes.

| Corner, codes | Device bypass | OUTP, OUTN common mode in power-down (0.19 us) | Envelope at the end | wake_up | CPU s |
|---|---|---|---|---|---|
| ss_hot, 84 and 33 | on | 0.875 V | 47.1 mV | 0.475 us | 269 |
| ss_hot, 84 and 33 | off | 0.389 V | 46.3 mV | 0.775 us | 293 |
| ss_cold, 96 and 23 | on (CI run of 95fe877) | | | 0.775 us | |
| ss_cold, 96 and 23 | off | 0.656 V | 49.9 mV | 0.525 us | 424 |

Without bypass the ss_cold output overshoots to 110 mV at 0.45 us after release, is within 1 dB of its end value
0.525 us after it, and then creeps up by 0.8 dB to the end of the record. The wake bench now runs without bypass;
in the CI run of 49f751b it gave 0.525 us at ss_cold, 0.775 us at ss_hot and the same as before at the other three
corners (0.650, 0.575 and 0.650 us at tt, ff_cold and ff_hot).
The standby bench, which also runs with bypass, gave 0.118 uA at ff_hot with bypass off (build/s/standby_nob_ffhot,
a scratch copy) against 0.118 uA with it in the CI run of 95fe877, so it keeps it.
