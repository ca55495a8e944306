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
 QCODE --> [rodqf_dac_q] --> VQ (Gq)
```

## Results

RESULTS_TABLE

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

The project needs `signoff` (the sign-off command; only SIGNOFF PASS, its last line, is signed off),
ngspice 45 with XSPICE d_cosim and Icarus Verilog's libvvp, Icarus Verilog 13, the sky130A PDK under
$PDK_ROOT, GNU make and Python 3 with numpy and pytest.

Run the main job, the lock bench at the typical corner:

    make tune

Run the tests:

    make test

`make signoff` runs the whole sign-off (every bench at every corner, a few minutes on 8 cores), and
`.ci/run` does all of it as CI does. Open items are listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; analog.spice is the macro's analog top |
| rtl/ | the tuning controller, rodqf_ctrl.sv |
| benches/ | ngspice decks, one a bench |
| scripts/ | the tune bench's driver and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| runs/ | a configuration for block runs kept outside CI |
| tests/ | tests of the measurement code and the controller |
| doc/ | design review, block runs and design failures |
