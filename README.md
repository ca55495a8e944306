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
taken from VDDA, at the DAC current, so f0 at a code moves only with VDDA and the MIM capacitors. The F DAC steps
0.49% over its middle 96 codes and about 1.5% outside them. The Q DAC runs on a copy of the F DAC's current, so
QCODE sets Gq as a fraction of G1 and G2. The reference triangles that drive the filter while tuning are charged
from IREF, with a larger current at the upper band edge, so that LP has one amplitude at both edges.

![The drawn core: the four transconductors in rows on the right, the 2 x 2 MIM array on the left](doc/rodqf_core.png)

The core (four transconductors, the VAREF replica, power-down switches and the MIM capacitors) is drawn by
layout/rodqf_core.tcl from the PDK's device generators in Magic, with each transconductor's input fingers, CMFF
copies and loads in common-centroid rows and the MIMs as a 2 x 2 array with each pair on a diagonal. `make layout`
writes build/layout/rodqf_core.gds, and every bench that holds rodqf_core simulates its extracted netlist.

## Results

Figures of the CI run of this revision (`signoff run signoff/rodqf.toml`, SIGNOFF OPEN), all on schematics
with estimated wire loads, with the controller's RTL in d_cosim. The core is not drawn yet, so the rows that the
specification states on the extracted core are judged on its schematic here. Open rows are listed in
signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| lock_tt, updates to LOCK from two codes off | at most 8 | 2 | | | | | met |
| lock, updates to LOCK | at most 8 | 2 | no lock codes | 7 | 7 | 4 | open |
| f0, tuned f0 error | within 2% | +0.76% | no figure | +0.28% | +1.95% | +0.74% | open |
| q, tuned Q | 9.0 to 11.0 | 9.94 | no figure | 10.05 | 9.99 | 9.80 | open |
| gain at f0 | within 1 dB | -0.16 dB | no figure | +0.26 dB | -0.77 dB | -0.49 dB | open |
| power while tuning | at most 4.5 mW | 3.60 mW | | | | | met |
| phase_error, mean and 3 sigma of 10 samples | within 3 deg | 3.09 | 2.20 | 3.00 | 3.96 (6 of 10) | 4.91 | open |
| wake_up | at most 2 us | 0.50 us | 1.90 us | 1.55 us | 0.45 us | 0.48 us | met |
| pd_current at ff_hot | at most 2 uA | | | | | 0.08 uA | met |
| cm_rejection, mean less 3 sigma of 10 samples | at least 30 dB | 22.9 dB | 15.2 dB | 12.7 dB | 11.9 dB | 9.8 dB | open |
| loop_stability, worst phase margin | at least 45 deg | 58.1 | 36.2 | 61.2 | 15.5 | 57.0 | open |
| bias_startup | at most 1 us | 0.17 us | 0.20 us | 0.18 us | 0.16 us | 0.16 us | met |
| im3, stretch | at most -40 dBc | -33.4 | -24.1 | -32.9 | -28.0 | -37.0 | missed, gates nothing |
| range_low, f0 at FCODE 0 | at most 28 MHz | 27.09 MHz | | | | | met |
| range_high, f0 at FCODE 127 | at least 52 MHz | 57.33 MHz | | | | | met |
| model, logic and flow rows | | | | | | | not built yet |

At ss_cold the frequency DAC runs out of range: f0 reaches 39.9 MHz at FCODE 127, so the tune bench finds no
lock codes there. At tt the loop locked on an FCODE reversal two updates in, with QCODE still two codes from the
AC lock code. Each lock transient runs on one thread; in this run it took 4.8 minutes of wall time at tt, 7.1 at
ff_hot, 10.1 at ss_hot and 10.9 at ff_cold, so the corners that lock late are over the 10 CPU minutes aimed
at. In a later run of the same revision the ff_cold transient ran past the bench's time-out, then 20 minutes
(now 30), so its run times vary with the machine's load. The whole sign-off took 14 to 22 minutes on 8 cores.

## Ports

| Pin | Dir | Function |
|---|---|---|
| VDDA, VSS | supply | analog supply (1.71 to 1.89 V) and ground |
| VDDD | supply | controller supply, kept on in power-down |
| INP, INN | in | IF input, AC coupled, from a 200 ohm differential source |
| OUTP, OUTN | out | bandpass output at VCMREF into the next stage |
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

Run the main job, the lock bench at the typical corner:

    make tune

It takes several minutes, most of them in the lock transient (the controller's RTL in d_cosim around the
transistor macro), and prints its figures at the end. Its progress shows in the run folder
build/signoff/rodqf.sim.tune/spec/tune/tt/: search.log appears when the lock-code search has ended, tran.log when
the lock transient has ended and held.log when the AC run at the held codes has ended. command.log holds the
figures and any error.

Run the tests:

    make test

`make signoff` runs the whole sign-off of both configurations (every bench at every corner), and `.ci/run`
does all of it as CI does, in about 30 minutes on 8 cores. Open items are listed in signoff/pending.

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
