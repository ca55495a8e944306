# RODQF

RODQF is a self-tuned Gm-C bandpass biquad for the IF channel filter of burst receivers, a hard macro on
SKY130 for a 1.71 to 1.89 V supply and -40 to 85 C. It is centred at 40 MHz with a Q of 10 and 0 dB of
passband gain. Four pseudo-differential, source-degenerated transconductors with common-mode feedforward and
feedback integrate onto cap_mim_m3_1 capacitors, and their gm is tuned through the gate of the triode
degeneration devices. A digital phase-comparison loop sets the frequency and Q codes: during TUNE the filter is
driven with square waves at the band edges (38.05 and 42.05 MHz), and a flip-flop compares the lowpass output
with -45 and -135 degree copies of them. The controller stays powered in power-down, so the receiver wakes
with the filter still tuned.

```
 INP/INN ---+                                                    OUTP/OUTN
 REF_LO ----+--[rodqf_input]--XP/XN--> Gin --> BP ===============> (next stage)
 REF_HI ----+      (main)               Gq: BP -> BP    |   ^
                                                        G1  G2
 REF_LO_M45 --+                                         v   |
 REF_HI_M135 -+--[rodqf_input]--> [rodqf_comparator]    LP -+--> [rodqf_comparator]
                  (replica)        (replica)  |                   (main)  |
                                              +-buf-delay- CLK [DFF] D -buf-+
                                                                | PHASE
 IREF --> [rodqf_bias] --> bias currents, VCMREF          [rodqf_ctrl] <- REF_LO, PD, TUNE, RESET_N
 FCODE --> [rodqf_dac] --> VF (Gin, G1, G2)                 | -> SEL, TUNING, FCODE, QCODE, LOCK
                  | F DAC current / 8
 QCODE --> [rodqf_dac_q] --> VQ (Gq)
```

Each DAC's servo holds the transconductance of a replica slice pair, biased at VCMREF plus and minus a step
taken from VDDA, at the DAC current, so f0 at a code depends mainly on VDDA and the MIM capacitors, but it still
moves with temperature, and the filter is tuned again after the temperature has changed. The F DAC steps
0.49% over its middle 96 codes and 1.5 to 3.2% outside them, by its unit counts. The Q DAC runs on a copy of the F DAC's current, so
QCODE sets Gq as a fraction of G1 and G2. The reference triangles that drive the filter while tuning are charged
from IREF, with a larger current at the upper band edge, so that LP has one amplitude at both edges.

![The drawn core: the four transconductors in rows on the right, the 2 x 2 MIM array on the left](doc/rodqf_core.png)

The core (four transconductors, the VAREF replica, power-down switches and the MIM capacitors) is drawn by
layout/rodqf_core.tcl from the PDK's device generators in Magic, with each transconductor's input fingers, CMFF
copies and loads in common-centroid rows and the MIMs as a 2 x 2 array with each pair on a diagonal. `make layout`
writes build/layout/rodqf_core.gds, and every bench that holds rodqf_core simulates its extracted netlist. The
picture is generated from that GDS by `make layout-picture` (layout/render.py).

## Results

The table gives the figures of the CI run of this revision (`.ci/run` on a clean clone of 49f751b with an empty
HOME, rows of `signoff run signoff/rodqf.toml`). The From column names the netlist. The core is the extracted
layout wherever a bench holds rodqf_core (the tune bench prints core_extracted = 1 from its netlist, although
signoff's own table calls those rows schematic), and every other block is a schematic. The controller's RTL runs
in d_cosim. The bench drives exactly 10 uA into IREF. Open rows are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|---|
| lock_tt, lock: updates to LOCK | at most 8 | 7 | 9, no LOCK | 8 | 9, no LOCK | 6 | extracted core | open |
| start, held and AC lock FCODE | | 70, 67, 66 | 92, 96, 96 | 88, 84, 84 | 28, 35, 32 | 31, 27, 27 | extracted core | |
| f0 error | within 2% | +0.28% | +0.24% | +0.37% | +0.66% | +0.01% | extracted core | met |
| q | 9.0 to 11.0 | 9.80 | 10.30 | 9.82 | 9.78 | 9.61 | extracted core | met |
| gain | within 1 dB | -0.12 dB | +0.02 dB | -0.77 dB | -0.12 dB | +0.20 dB | extracted core | met |
| f0_transient_vs_ac | within 0.5% | -0.19% | -0.42% | -0.80% | -0.44% | -0.23% | extracted core | open |
| power while tuning | at most 4.5 mW | 4.43 mW |  |  |  |  | extracted core | met |
| range_low: f0 at FCODE 0 | at most 28 MHz | 22.29 MHz | 20.61 MHz | 19.88 MHz | 26.48 MHz | 25.82 MHz | extracted core | met |
| range_high: f0 at FCODE 127 | at least 52 MHz | 62.08 MHz | 53.48 MHz | 58.04 MHz | 68.32 MHz | 77.83 MHz | extracted core | met |
| wake_up | at most 2 us | 0.650 us | 0.525 us | 0.775 us | 0.575 us | 0.650 us | extracted core | met |
| pd_current | at most 2 uA |  |  |  |  | 0.12 uA | schematic | met |
| bias_startup, PD release | 0 to 1 us | 0.133 us | 0.149 us | 0.135 us | 0.132 us | 0.130 us | schematic | met |
| bias_startup, supply ramp from VDDA at 1.71 V | 0 to 1 us | +0.019 us | -0.476 us | -0.477 us | +0.467 us | +0.469 us | schematic | open |
| phase_error, mean less and plus 3 sigma of the samples with a value | within 3 deg | -5.40, 8.18 | -8.91, 9.76 | -6.41, 5.89 (9) | -2.48, 5.48 (9) | -10.34, 10.11 | schematic | open |
| cm_rejection, mean less 3 sigma of 10 samples | at least 30 dB | 8.7 dB | 9.9 dB | 16.5 dB | 4.6 dB | 8.4 dB | extracted core | open |
| loop_stability, worst margin | at least 45 deg | 60.7 deg | 50.5 deg | 50.3 deg | 68.9 deg | 57.0 deg | schematic with the core's extracted wiring | met |
| im3 (stretch) | at most -40 dBc | -31.9 dBc | -27.7 dBc | -36.6 dBc | -23.3 dBc | -33.0 dBc | extracted core | open |
| lock transient, CPU minutes | at most 10 | 53.75 | 58.92 | 56.63 | 64.11 | 45.77 | | open |

The lock bench starts in power-down, wakes the macro and lets the controller settle, then starts FCODE four codes
from the AC lock code (above it at tt, ss_hot and ff_hot, below it at ss_cold and ff_cold) and QCODE two codes off.
It fails when the loop moves FCODE by less than two codes. At three corners the loop locks in 6 to 8 updates. The
record ends one update past the row's limit of 8, 9.87 us in. At ss_cold the loop raises FCODE from 92 to 95 and
then lowers QCODE one code an update (25 to 21), since the OTAs compress at the tuning amplitude and the
tuning-mode Q sits above the AC Q there, so no LOCK comes within the record. At ff_cold the loop walks FCODE from
28 to 35, three codes over the AC lock code, where its own lock point sits. At ss_hot, where LP is smallest (47
mV), the transient f0 sits 0.80% under the AC f0. Two of the 50 phase runs (ss_hot and ff_cold, sample 4) gave no
value, since PHASE flipped twice in the slide; the phase figures are the mean and sample standard deviation of the
other samples' post.log figures, computed for this table, their count in brackets. The attempts made on these rows
and not kept are described in doc/failures.md with their runs. The supply-ramp start-up is timed from VDDA reaching
1.71 V and printed as it is. At the 1.71 V corners the bias is in its 5% band 0.48 us before that, which the row's
lower limit of 0 reads as a miss. The drawn core passes DRC in Magic and KLayout and matches in LVS.

CI took 76.4 minutes and 579 CPU minutes on 8 cores in this run, against 30 minutes and 150 CPU minutes. The
lock transients took 279 of those CPU minutes, and their time is set by the edges that each REF_LO period carries
at the tight time-step tolerance that the controller's XSPICE devices impose (doc/runs.md). The run of b08e63f,
with the same lock-transient decks and time points, took 326 CPU minutes in all, when this machine ran them
about 1.8 times faster.

## Ports

| Pin | Dir | Function |
|---|---|---|
| VDDA, VSS | supply | analog supply (1.71 to 1.89 V) and ground |
| VDDD | supply | controller supply, kept on in power-down |
| INP, INN | in | IF input, AC coupled, from a 200 ohm differential source |
| OUTP, OUTN | out | bandpass output at VCMREF into the next stage's input; the figures hold for 50 fF a side, with a Gin-sized gate pair besides on the core's own benches |
| IREF | in | 10 uA bias reference |
| REF_LO, REF_HI | in | 50% squares at 38.05 and 42.05 MHz; REF_LO also clocks the controller |
| REF_LO_M45, REF_HI_M135 | in | -45 degree copy of REF_LO, -135 degree copy of REF_HI |
| PD | in | 1 powers the analog blocks down; codes and LOCK are kept |
| TUNE | in | a rising edge seen with PD low starts a tuning run, which goes on while TUNE is 1 |
| RESET_N | in | 0 resets the controller: codes to 64, LOCK to 0 |
| FCODE[6:0], QCODE[6:0] | out | held codes; a higher FCODE raises f0, a higher QCODE raises Q |
| LOCK | out | 1 once the loop has locked since TUNE last rose |

A tuning run needs TUNE to rise after PD has fallen. Every TUNE rising edge clears LOCK, one seen during PD
too, and the first window starts no earlier than 2.1 us after PD fell. TUNE low or PD high returns the IF input
at once, even with REF_LO stopped.

## Set-up

The project needs these tools:

| Tool | Used for | Install |
|---|---|---|
| `signoff` | the sign-off command; only SIGNOFF PASS, its last line, is signed off | comes with the design machine (/usr/local/bin/signoff) |
| ngspice 45 with XSPICE and d_cosim | every bench | built from source with `--enable-xspice --with-ngshared`; Debian's ngspice 44 package lacks the Icarus bridge we use |
| Icarus Verilog 13 (iverilog, vvp and libvvp) | the controller in d_cosim and its own testbench | built from source (`sh autoconf.sh && ./configure && make install`); Debian's iverilog is 12 |
| sky130A PDK under $PDK_ROOT | models, cells, Magic and KLayout set-up | the PDK as installed on the design machine (/opt/pdk) |
| Magic 8.3, netgen 1.5, KLayout 0.30 | drawing the core, DRC, LVS and extraction | built from source, or `apt-get install netgen-lvs klayout` for the last two |
| GNU make, Python 3 with numpy and pytest | runs and tests | `apt-get install make`, `python3 -m pip install numpy pytest` |
| GNU time | CPU time of each sign-off configuration in CI | `apt-get install time` |

Run the main job, the lock bench at the typical corner:

    make tune

It takes about 30 to 35 CPU minutes, most of them in the lock transient (the controller's RTL in d_cosim around the
transistor macro), and prints its figures at the end. Its progress shows in the run folder
build/signoff/rodqf.sim.tune/spec/tune/tt/: search.log appears when the lock-code search has ended, tran.log when
the lock transient has ended and held.log when the AC run at the held codes has ended. command.log holds the
figures and any error.

Run the tests:

    make test

`make signoff` runs the whole sign-off of both configurations (every bench at every corner), and `.ci/run`
does all of it as CI does, in about 44 minutes on 8 cores, and prints the CPU time of each configuration. Open items are listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; analog.spice is the macro's analog top |
| rtl/ | the tuning controller, rodqf_ctrl.sv |
| benches/ | ngspice decks of the sign-off benches, and their shared includes |
| scripts/ | the tune bench's driver and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic Tcl script that draws the core, and the script that renders its picture |
| runs/ | block runs kept outside CI, their decks, and the crossing corners (runs/crossings.toml) |
| tests/ | tests of the measurement code and the controller; planted faults in tests/faults/ |
| doc/ | design review, block runs and design failures |
