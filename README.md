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
