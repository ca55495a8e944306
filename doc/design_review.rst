Design review
=============

The plan was reviewed twice by reading and hand calculation before any circuit was built. The table keeps
each failing case that held, its severity, what was done about it, and the test or run that covers it now.
Cases R1 to R13 come from the first round, S1 to S3 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CMFB pair held the PMOS diode (node A) at VCMREF, below the pfet threshold at ss_cold, so every
       branch ran subthreshold.
     - serious
     - The CMFB compares node A with VAREF, the node A of a replica half on VF whose input sits at VCMREF.
     - benches/core_op.sp at every corner
   * - R2
     - The Q counter moved the wrong way, since a higher QCODE raised Gq and lowered Q.
     - serious
     - A higher QCODE raises Q. The Q DAC takes the inverted code, so Gq falls as QCODE rises.
     - tune bench from two codes above and below in Q (directions swapped at ff)
   * - R3
     - Gin equal to Gq on VQ gave -3.5 dB at f0, moving with the integrator losses.
     - serious
     - Gin is G1 scaled to one tenth on VF.
     - row gain (tune bench)
   * - R4
     - The LP node's DC offset from OTA mismatch reached the comparator and moved the decision.
     - serious
     - Both comparators are AC coupled with a 0.2 MHz corner and precharged coupling nodes.
     - phase bench with mismatch
   * - R5
     - The comparator current was too low for its offset and speed.
     - serious
     - 0.5 mA a comparator, up to 0.7 mA.
     - phase bench prints offset, first-stage bandwidth and current; row power
   * - R6
     - PD during TUNE kept the counters running on frozen PHASE, so the codes ran to a rail.
     - serious
     - PD clears TUNING and SEL, freezes the counters and discards the window. A run needs a TUNE rising
       edge seen with PD low, and starts 2.1 us after PD fell.
     - tests/rtl/rodqf_ctrl_tb.sv (PD mid-window, PD released with TUNE high)
   * - R7
     - TUNING could not fall once REF_LO stopped.
     - serious
     - TUNE low or PD high clears TUNING and SEL without a clock.
     - tests/rtl/rodqf_ctrl_tb.sv (REF_LO stopped after TUNE falls)
   * - R8
     - 7 bits could not cover the corner spread at 0.5% steps.
     - serious
     - The DAC sets conductance through a servo, in equal-ratio steps.
     - make fcode-sweep (ff_cold, ss_hot); tune bench prints the lock codes and the step at the lock code
   * - R9
     - The comparator's loading of LP changed with the tuning amplitude.
     - serious
     - Degenerated, linear first stage.
     - tune bench prints the transient f0 at the tuning amplitude beside the AC f0
   * - R10
     - Transmission gates at 0.9 V were off at ss_cold.
     - moderate
     - The mux sits at a common mode near 0.3 V.
     - make input-thd (on-resistance and THD at ss_cold)
   * - R11
     - The phase bench counted the replica input network as error.
     - serious
     - The error is taken against XP.
     - phase bench
   * - R12
     - The DFF's decision point had no budget.
     - serious
     - A kit-cell delay in the CLK path, 0.4 degrees budgeted.
     - make dff-skew; phase bench through the DFF
   * - R13
     - OTA excess phase was missing from the f0 budget.
     - serious
     - Under 0.5 degrees at 40 MHz for each OTA.
     - make ota-phase at every corner
   * - S1
     - With 40 MHz at code 64 and gm following conductance less than proportionally, the code range gave
       by the review's square-law estimate, about 31 to 50.5 MHz against the 28 to 52 MHz of the tuning range, and no row saw it.
     - serious
     - DAC ratio and centre sized for the full range. The tune bench measures f0 at codes 0 and 127 and
       fails at the typical corner when they fall short.
     - tune bench at tt; rows range_low and range_high of the project's configuration
   * - S2
     - An unsynchronised TUNE fall or PD rise within the flip-flops' setup and hold window at an update
       could leave part of a code updated (63 to 0 instead of 63 or 64).
     - serious
     - TUNE and PD reach the sequencer and counters only through synchronisers. The clockless clear acts on
       the TUNING and SEL outputs alone.
     - tests/rtl/rodqf_ctrl_tb.sv (TUNE falling at seven offsets around an update edge)
   * - S3
     - LOCK stayed high when TUNE rose during power-down, although no run followed.
     - serious
     - Every TUNE rising edge clears LOCK, one seen during PD too. A tuning run needs TUNE to rise after PD
       has fallen.
     - tests/rtl/rodqf_ctrl_tb.sv (TUNE raised during PD)

Changes from the plan
---------------------

The first cut departs from the plan in the places below. None of them has had a review round of its own yet.

- The CMFB is current-mode: PMOS devices on the neighbour's node A and on VAREF steer current into node A.
  An NMOS pair with a tail could not work, since node A sits near 0.45 V at ss_cold.
- The VAREF replica half sits in the core beside the transconductors it copies, not in the bias block.
- The input network turns each reference square into a triangle with an RC integrator, whose slope matches the
  90 mV LP sine, so both comparators cross on nearly the same ramp. A square reference gave 210 ps (3.2 degrees)
  of delay difference between the two paths in the phase bench while designing.
- The comparator is AC coupled twice, at its input and after a linear, degenerated first stage, so that the
  second stage (20 um2 devices) sets the offset. Its input pair is 10 um2, which keeps the LP load near 55 fF a
  side. The first stage is 0.17 GHz, not the 1.5 GHz of the budget; the slope matching of the references is what
  makes that acceptable.
- The DAC is piecewise exponential: eight segments growing by 1.145, each split in 16 equal steps. It is monotonic
  by construction with one current mirror. The Q DAC is the same cell behind inverted bits.
