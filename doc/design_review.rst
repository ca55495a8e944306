Design review
=============

The plan was reviewed twice by reading and hand calculation before any circuit was built. The table keeps
each failing case that held, its severity, what was done about it, and the test or run that covers it now.
Cases R1 to R13 come from the first round, S1 to S3 from the second. T1 to T14 come from a third round, which
read the first cut's circuits, benches and CI run as a design review, and then the plan as revised for them.
U1 to U8 come from a fourth round, which read the revision with the corners, mismatch and the drawn core in the
same way. Where a U case is still open, its fix column says so. W1 comes from a fifth round, which ran the
benches with exactly the specified 10 uA reference.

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
   * - T1
     - The DAC servo held the triode unit's conductance, not the slice's transconductance, so the input
       finger's threshold and mobility stayed in f0. Lock codes spread from 26 (ff_cold) to past 127 (ss_cold
       out of range).
     - serious
     - Each servo forces the current difference of a replica slice pair at VCMREF plus and minus dV (from VDDA
       by a res_high_po divider) to equal the DAC current, so gm = I_DAC/(2 dV).
     - make fcode-sweep and make qcode-sweep at every corner; rows lock, f0, q and gain at every corner
   * - T2
     - The servo's margin fell to 15.5 degrees at ff_cold, code 0, where its triode replica saturated.
     - serious
     - The replica slice pair stays in one regime at every code and corner, so one compensation serves.
     - row loop_stability (benches/loops.sp at codes 0 and 127, every corner)
   * - T3
     - The reference triangles followed VDD/(R C), LP reached 146 mV at ff_cold, and the compressed OTAs made
       the loop tune the AC f0 1.95% high.
     - serious
     - The reference integrators are charged by currents copied from IREF, so the amplitude spreads only with
       the MIM.
     - tune bench prints f0_transient_vs_ac_pct, held within 0.5% by the project's row f0_transient_vs_ac
   * - T4
     - Q's dead band is about ten times the FCODE step, up to 8.5% at the first cut's 0.87% steps.
     - serious
     - 0.49% FCODE steps over the middle 96 codes. LOCK keeps its rule (see T13).
     - tune bench prints f0_step_pct; tests/rtl/rodqf_ctrl_tb.sv with QCODE 30 to 60 codes off and both
       counters run into 0 and 127
   * - T5
     - The lock bench passed at tt with no net move of the codes (start and held codes 58 and 83).
     - serious
     - FCODE starts three codes from the AC lock code, on alternating sides over the corners, and QCODE two
       codes off. The bench fails when FCODE ends less than two codes from its start. The transient starts in
       power-down, since from PD low ngspice found a false operating point at four corners.
     - tune bench (start, held and AC lock codes printed)
   * - T6
     - f0 was read at zero phase, which the IF coupling's lead moves 0.1 to 0.3% above the centre.
     - moderate
     - f0 is the geometric centre of the -3 dB edges and the gain is read there. The peak is fitted, so a peak
       between grid points does not widen the band.
     - tests/test_measure.py (5 degrees of excess phase, a coupling high-pass, Q = 23 between grid points)
   * - T7
     - The wake bench ran at codes 64 at every corner.
     - serious
     - The wake bench finds the corner's own lock codes by an AC search in the same run and wakes at them.
     - row wake_up (benches/wake.sp prints the codes it found)
   * - T8
     - The phase bench drove a fixed LP amplitude against a triangle 38% larger at the fast corners, and the
       replica's triangle met a 0.17 GHz first stage.
     - serious
     - The bench drives LP at 0.673 of the measured XP at the corner. The comparator's first stage is a
       resistor-loaded pair near 0.6 GHz.
     - row phase_error; make phase-sine (the same sine into both paths)
   * - T9
     - Gin's single small unit a side set the CMRR at 9.8 to 22.9 dB.
     - serious
     - Gin built of per-half slices with common-centroid loads in the drawn core. Three recorded attempts did
       not reach 30 dB (doc/failures.md); the row stays pending with its best figure.
     - rows cm_rejection and cm_rejection_core, 10 samples at every corner on the extracted core
   * - T10
     - A single 0.49% FCODE range cannot give plus or minus 30% around 40 MHz.
     - serious
     - 0.49% steps over the middle 96 codes and about 1.5% outside.
     - rows range_low and range_high at tt; make fcode-sweep at every corner
   * - T11
     - With one replica slice a side and a small dV, the replica's offset moved the lock code by 43 codes.
     - serious
     - dV of about 100 mV and at least 20 replica slices a side.
     - make servo-mismatch (10 samples at tt, lock-code shift printed for each)
   * - T12
     - The Q DAC's range could not reach Q = 10 at every corner.
     - serious
     - The Q DAC takes its reference from the F DAC's current, so QCODE sets Gq/G in steps of about 1.2%.
     - make qcode-sweep at every corner; row q at every corner
   * - T13
     - A three-move LOCK rule took 9 updates from a start two codes off.
     - moderate
     - Not adopted. LOCK rises at the first reversal of the loop that moved last.
     - tests/rtl/rodqf_ctrl_tb.sv (codes at LOCK against 8 updates later); row lock
   * - T14
     - A fixed-slope triangle makes LP 22% larger at f1 than at f2, and the loop reads the compression
       difference as about 2% of Q.
     - moderate
     - The charging current is switched with SEL, 11 units at f2 against 9 at f1.
     - tune bench prints lp_f1_mv and lp_f2_mv; make input-amplitude

   * - U1
     - The replica's chord gm does not follow the core slices' gm over temperature, so the AC lock codes span
       74 codes (34 at ff_hot to 108 at ss_cold) against the 27 that the supply and MIM spread allow.
     - serious
     - Open. A block run is to split the spread into its terms before the fine segment is re-centred.
     - tune bench's search_fcode at every corner; make crossings
   * - U2
     - The tuning-mode Q sits 2 to 7% above the AC Q, so the Q loop settles off the AC lock code and ss_cold
       takes 13 updates.
     - serious
     - Open. One A and B window pair also reads q_transient only to about 2%, so a row on it needs the phases of
       several windows averaged.
     - make lock-hold; row lock
   * - U3
     - CI took 265 CPU minutes, more than a 2-core machine can finish within CI's two hours.
     - serious
     - CI prints its CPU time for each configuration. The lock record ends one update past the lock row's
       limit, and the tune and wake benches search the lock codes by alter with strides. Every relaxed
       time-step setting tried moved the transient figures, so the lock transient and the phase bench stay over
       their CPU lines.
     - .ci/run's CPU lines; lock_cpu_min; make lock-hold
   * - U4
     - The DACs use pfet_01v8_lvt, which is not one of the specification's devices.
     - serious
     - Open. A version on pfet_01v8 kept the DAC figures in block runs but moved the loop's lock at ff_cold and
       ff_hot in CI, so it was not kept.
     - row dac_lvt_devices in signoff/pending; make fcode-sweep, qcode-sweep, dac-loops, dac-wake
   * - U5
     - The replica network's XP duty varies 140 to 181 ps rms over mismatch at the slow corners.
     - serious
     - Open.
     - row phase_error
   * - U6
     - 30 dB of rejection at mean less 3 sigma needs the CM-to-DM mismatch at about 0.21% rms, against about 3%.
     - serious
     - Open.
     - rows cm_rejection and cm_rejection_core
   * - U7
     - Tuning takes 4.40 mW of 4.5, which leaves nothing for the slice that would hold FCODE 127 at ss_hot.
     - moderate
     - The 1.6/0.5 slices hold FCODE 127 at ss_hot with 4.43 mW while tuning at tt (CI run of b08e63f).
     - row loop_stability; tune bench's power_mw
   * - U8
     - The supply-ramp start-up was timed from the end of the ramp and clamped to 0, so five of its figures
       read 0 us.
     - moderate
     - Timed from VDDA reaching 1.71 V and printed unclamped. At the 1.71 V corners the bias is in its band
       0.48 us before that, which the row's lower limit of 0 reads as a miss, so the row is listed.
     - row bias_startup
   * - W1
     - Benches fed IREF 10.6 to 11.3 uA; at 10 uA FCODE 127 gave 42.4 MHz at ss_hot (CI run of 9edf197).
     - serious
     - Exactly 10 uA in every bench; 1.6/0.5 slices, re-centred F DAC.
     - rows range_low, range_high

Changes from the plan
---------------------

The design departs from the plan in the places below. None of them has had a review round of its own yet.

- The CMFB is current-mode: PMOS devices on the neighbour's node A and on VAREF steer current into node A.
  An NMOS pair with a tail could not work, since node A sits near 0.45 V at ss_cold.
- The VAREF replica half sits in the core beside the transconductors it copies, not in the bias block.
- The comparator is AC coupled twice, at its input and after its first stage, which is a resistor-loaded 40/0.5
  pair near 0.6 GHz, and its second stage is degenerated.
- The reference integrators are a current-steered NMOS pair into 0.5 pF a side, charged from IREF through the
  bias block's spare output, which both input networks share. Their common mode is held at VCMREF by leak
  resistors, and XP and the reference nodes are precharged for 0.3 us after TUNING rises.
- The F DAC is segmented: eight segments, each split in 16 equal steps, monotonic by construction with one
  current mirror. Its cascodes and divider use pfet_01v8_lvt, which the specification's device list does not
  name, so they are listed in signoff/pending until they are redrawn on pfet_01v8.
- The drawn core gives each slice its own source node, with the unit drawn over its finger, and splits Gin and Gq
  into halves over units of their own.
