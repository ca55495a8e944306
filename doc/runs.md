# Block runs outside CI

These runs are make targets on runs/blocks.toml and runs/crossings.toml, kept out of CI because of their length
or because they serve the design review rather than a row. Each table gives the figures as printed by the run
named in its heading (run folders under build/signoff/rodqf_runs.sim.BENCH/, or the --out folder named). Unless
a section says otherwise, the figures are from schematics, with the drawn core's extracted netlist wherever a
bench holds rodqf_core.

## DACs on pfet_01v8 (make fcode-sweep, qcode-sweep, dac-loops, dac-wake, dac-sweep)

The DACs' cascodes, divider, servo mirror, servo output device and start-up device were first built on
pfet_01v8_lvt, which is not one of the specification's devices. They are now on pfet_01v8 like every other PMOS.
The standard threshold is 0.2 to 0.3 V higher, and at ss_cold (1.71 V, -40 C) a cascode of the old size needed
1.36 V of VSG, so the headroom was found in five places:

- The cascodes are four times wider (W/L of 0.4 a unit), and PCAS comes from a W=4 L=2 diode with a res_high_po
  drop of about 0.35 V under it (200 kohm at 1.7 uA in the F DAC, 140 kohm at 2.5 uA in the Q DAC). PCAS falls to
  about 0.1 V at ss_cold, and it is clamped to VDDA in power-down.
- The switch that connects a fully-on segment sits between its units and its cascode, where its gate at 0 V
  sees about 1.2 V, instead of between the cascode and the output (0.4 to 0.8 V). It is W=10 like the divider's
  switch, so a segment's units see the same drop whether the segment is divided or fully on. Segment 7's
  cascode, which no switch served, is gone.
- The divider devices are W=4 L=2, so that DIV sits near the cascoded unit drains.
- The servo's output device MO is wider (14 units against 7 in the F DAC, 12 against 3 in the Q DAC), which
  keeps YB above cascode B's saturation at ss_cold. The F DAC's CC grows from 55 to 68 um a side for its margin
  at ff_cold. The mirrors keep their sizes, because wider ones cost servo margin.
- The start-up device's gate moved from VN/2 to VN/8, since a standard-threshold device could not turn on from
  VN/2 at ss_cold, and it is W=4 L=2.

The attempts that were not kept are in doc/failures.md. The LVT rows below are the design of 09c5dda and the
pfet_01v8 rows the design as committed. Every run is `signoff sim` on the make target's configuration and bench,
with the run folder named:

- LVT: fcode_sweep and qcode_sweep at all five corners with `-j 3` (build/runs/base/fcode_sweep/ and
  build/runs/base/qcode_sweep/), and loops, dac_wake and dac_sweep one corner at a time
  (build/runs/base/BENCH_CORNER/), dac_sweep at tt, ss_cold and ss_hot only.
- pfet_01v8: every bench one corner at a time, at most three at once (build/runs/new/BENCH_CORNER/).

The make targets run five corners at once, which is more than the three runs that this work could have at a
time on the shared machine (load average 8 to 12 on 8 cores), so their commands were run as above instead.

FCODE sweep: f0 of the macro in normal mode at every FCODE, QCODE 64 (fcode_sweep).

| Corner | DACs | f0 at code 0 | f0 at code 127 | largest step, middle 96 | smallest step, middle 96 | largest outer step | FCODE nearest 40 MHz |
|---|---|---|---|---|---|---|---|
| tt | LVT | 25.87 MHz | 56.61 MHz | 0.508% | 0.446% | 1.50% | 66 |
| tt | pfet_01v8 | 25.73 MHz | 56.66 MHz | 0.480% | 0.439% | 1.45% | 67 |
| ss_cold | LVT | 22.43 MHz | 46.28 MHz | 0.467% | 0.414% | 1.40% | 107 |
| ss_cold | pfet_01v8 | 22.42 MHz | 46.35 MHz | 0.441% | 0.404% | 1.33% | 107 |
| ss_hot | LVT | 23.42 MHz | 42.34 MHz | 0.486% | 0.000% | 1.57% | 83 |
| ss_hot | pfet_01v8 | 23.35 MHz | 42.42 MHz | 0.490% | -0.001% | 1.54% | 83 |
| ff_cold | LVT | 30.40 MHz | 62.20 MHz | 0.484% | 0.400% | 1.39% | 36 |
| ff_cold | pfet_01v8 | 30.12 MHz | 62.07 MHz | 0.442% | 0.396% | 1.35% | 38 |
| ff_hot | LVT | 29.64 MHz | 66.94 MHz | 0.540% | 0.206% | 1.52% | 33 |
| ff_hot | pfet_01v8 | 27.83 MHz | 65.58 MHz | 0.523% | 0.475% | 1.60% | 43 |

QCODE sweep: Q at every QCODE at the corner's FCODE nearest 40 MHz (qcode_sweep).

| Corner | DACs | FCODE | Q at code 0 | Q at code 127 | QCODE steps | QCODE nearest Q = 10 |
|---|---|---|---|---|---|---|
| tt | LVT | 66 | 5.91 | 14.32 | 0.471 to 0.971% | 63 |
| tt | pfet_01v8 | 67 | 5.92 | 14.36 | 0.450 to 1.001% | 63 |
| ss_cold | LVT | 107 | 7.53 | 19.51 | 0.000 to 1.146% | 41 |
| ss_cold | pfet_01v8 | 107 | 7.53 | 19.49 | 0.000 to 1.135% | 41 |
| ss_hot | LVT | 83 | 8.33 | 17.75 | 0.001 to 0.980% | 48 |
| ss_hot | pfet_01v8 | 83 | 8.30 | 17.78 | 0.000 to 1.140% | 48 |
| ff_cold | LVT | 36 | 5.81 | 12.06 | 0.383 to 0.814% | 85 |
| ff_cold | pfet_01v8 | 38 | 5.82 | 12.09 | 0.385 to 0.816% | 85 |
| ff_hot | LVT | 33 | 5.07 | 10.73 | -0.424 to 0.909% | 108 |
| ff_hot | pfet_01v8 | 43 | 5.29 | 11.59 | 0.387 to 0.904% | 93 |

Servo phase margins in degrees at codes 0 and 127 (loops).

| Corner | DACs | F, code 0 | F, code 127 | Q, code 0 | Q, code 127 |
|---|---|---|---|---|---|
| tt | LVT | 88.3 | 89.1 | 85.0 | 80.8 |
| tt | pfet_01v8 | 107.5 | 94.6 | 88.1 | 84.6 |
| ss_cold | LVT | 94.2 | 89.8 | 88.5 | 86.0 |
| ss_cold | pfet_01v8 | 107.3 | 91.4 | 87.9 | 83.0 |
| ss_hot | LVT | 89.4 | 0.0 | 88.3 | 84.6 |
| ss_hot | pfet_01v8 | 98.6 | 0.0 | 89.3 | 86.4 |
| ff_cold | LVT | 85.4 | 87.2 | 80.4 | 77.3 |
| ff_cold | pfet_01v8 | 88.3 | 106.9 | 86.8 | 82.8 |
| ff_hot | LVT | 78.9 | 88.6 | 82.6 | 74.9 |
| ff_hot | pfet_01v8 | 99.8 | 92.0 | 84.7 | 80.2 |

DAC wake-up and currents, worst of codes 0, 64 and 127 (dac_wake): time after PD release until VF and VQ stay within 0.5%, supply current of both DACs at code 64, and their power-down current.

| Corner | DACs | VF settles | VQ settles | supply current, code 64 | power-down current |
|---|---|---|---|---|---|
| tt | LVT | 0.37 us | 0.31 us | 454.1 uA | 1.50 nA |
| tt | pfet_01v8 | 0.87 us | 0.62 us | 451.6 uA | 0.66 nA |
| ss_cold | LVT | 0.94 us | 0.32 us | 324.5 uA | 1.11 nA |
| ss_cold | pfet_01v8 | 1.41 us | 0.72 us | 323.0 uA | 0.60 nA |
| ss_hot | LVT | 0.56 us | 0.55 us | 410.2 uA | 2.84 nA |
| ss_hot | pfet_01v8 | 1.08 us | 0.90 us | 407.9 uA | 1.21 nA |
| ff_cold | LVT | 0.22 us | 0.28 us | 507.0 uA | 1.45 nA |
| ff_cold | pfet_01v8 | 0.61 us | 0.64 us | 503.9 uA | 0.70 nA |
| ff_hot | LVT | 0.33 us | 0.30 us | 606.0 uA | 40.28 nA |
| ff_hot | pfet_01v8 | 0.87 us | 0.55 us | 587.6 uA | 1.86 nA |

The wake and standby benches of the sign-off, on the whole macro with the extracted core:

| Row | Limit | LVT (CI run of c84fde7) | pfet_01v8 |
|---|---|---|---|
| wake_up, ss_cold | at most 2 us | 1.300 us | 1.250 us |
| wake_up, ss_hot | at most 2 us | 1.250 us | 1.125 us |
| pd_current, ff_hot | at most 2 uA | 0.12 uA | 0.105 uA |

The FCODE steps over the middle 96 codes are smaller than before at every corner but ss_hot, where the largest step
is 0.490% against 0.486%. The LVT divider sat above the cascoded unit drains, so each segment boundary took the
largest step (0.508% at code 112 at tt) and at ff_hot the boundary steps fell to 0.21 to 0.31%. Now the first step
into each segment is the largest at tt and ss_hot (code 81 there), and the boundary steps sit a little under their
neighbours (0.44 to 0.47% at tt). At ff_hot the steps grow smoothly with the code, to 0.523% at code 112. The range
at tt is 25.73 to 56.66 MHz against 28 and 52 MHz. The top codes at ss_hot still saturate the servo, as before (the
smallest step there is 0). The outer steps are as before or smaller except at ff_hot, where code 1 steps 1.60%
against 1.52%. There the servo now holds VF 12.5 mV lower at code 0 (dac_wake), so f0 at code 0 fell from 29.64 to
27.83 MHz and the FCODE nearest 40 MHz rose from 33 to 43. The likely cause is the LVT segment switches, whose
leakage at ff_hot fed current from the open segments into the output, which would also explain the LVT design's low
boundary steps there.

The largest QCODE step grew at tt (1.001% at code 15 against 0.971%) and at ss_hot, where the Q servo now leaves
its rail at code 31 in one step of 1.14% (the LVT servo left it over five codes) and the other steps reach 1.007%
against 0.980%. At ss_cold it is 1.135% against 1.146%. At ss_cold and ss_hot both designs hold VQ at its rail
below QCODE 15 and 31, where Q does not move, far from the Q lock codes (41 and 48). At ff_cold the steps are 0.385
to 0.816% against 0.383 to 0.814%. At ff_hot the Q DAC is now monotonic (0.387 to 0.904% against -0.424 to 0.909%,
where the LVT design stepped back at the segment boundaries from code 64 on), and the QCODE nearest Q = 10 moved
from 108 to 93 with the FCODE (43 against 33).

Every servo margin is as large as before or larger, except the Q servo at ss_cold, which has 87.9 and 83.0 degrees
at codes 0 and 127 against 88.5 and 86.0, because its MO is four times wider for YB's headroom. The F servo at code
127 at ss_hot still has no loop gain (VF at the rail), the open item of the loop row. The loop gains rose at every
corner, by up to 36 dB at ff_hot, since cascode B now stays saturated.

The DACs settle later after PD release (dac_wake, up to 1.41 us against 0.94 us, both at ss_cold), because PCAS now
starts from VDDA in power-down and is pulled down by 1.7 uA into cascodes four times wider, and the F servo's CC is
larger. The wake bench still meets its 2 us at ss_cold and ss_hot. Both DACs together draw 451.6 uA at code 64 at
tt against 454.1 uA, and their power-down current falls at every corner (1.9 against 40 nA at ff_hot, where the LVT
switches leaked).

fcode_sweep at tt, ss_cold and ss_hot and qcode_sweep at tt and ss_cold ran before the last two changes to the
DACs, with the F servo's MO at 28 units and CC at 55 um, and at tt also without the power-down clamp on PCAS. The
clamp is off while the DAC runs, and the servo change moved VF by 0.6 mV at most (loops at ss_cold, codes 0 and
127), so these sweeps stand for the committed design. Every other figure above is of the committed design. The
crossings, servo_mismatch and dac_sweep runs and the tune bench were not run on the new DACs. A working copy with
the committed divider gave F DAC current steps of 0.48 to 0.52% over the middle 96 codes at tt, ss_cold and ff_hot
(dac_sweep), against 0.49 to 0.55% for the LVT design at tt, ss_cold and ss_hot.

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
Q DAC's reference current, which is not monotonic there. Every other figure holds. The DAC and loops rows are
of the LVT DACs and were not run again after the move to pfet_01v8 (next section).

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
the margins. The same deck run on to 9 us at tt gave LP phases of -44.5 to -47.2 degrees over eight A windows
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
