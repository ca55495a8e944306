# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix. The figures come from the
block runs in runs/ (and from benches/loops.sp for the servo) run with `signoff sim` at the corner named,
while designing; the open items give the figures of the CI run in README.md.

## Transconductors and core

- **NMOS CMFB pair could not work.** Node A sits near 0.45 V at ss_cold, below the NMOS threshold, so an NMOS pair
  comparing node A with VAREF was off. Fix: PMOS devices on the sense line and on VAREF, with the current
  difference fed into node A (a current-mode CMFB). The CMFB needs no tail, so the core's bias input only ends in a
  diode.
- **Integrator losses too high.** PMOS loads at L = 0.5 um gave gm/gout of 30 to 35 (Q from the losses alone
  about 16). Fix: L = 1 um.
- **CM loop peaking near 20 MHz.** The node A pole near 65 MHz left the common-mode loop with negative phase
  margin. Fix: larger CMFF copies, so that the diode is as large as a load.
- **Series-unit degeneration added phase lead.** Stacking units in series to scale Gin and Gq added 2.6 to 6 degrees
  of lead at 40 MHz. Fix: single units only; Gq is scaled by a split input finger.
- **A slower node A in Gin made CMRR worse**, because the BP common mode then reached the G1 and G2 loads.
  Reverted.
- **CMRR across mismatch is short of the row** (mean minus 3 sigma of 12 to 23 dB against 30 dB). Sensitivity runs
  put most of the spread of the CM-to-DM gain in Gin's single degeneration unit and its loads. With a
  pseudo-differential Gin of exactly one unit a side no sizing closes it. Open: the row stays pending.

## DACs and bias

- **Forward-biased junction in power-down.** The servo's PMOS input pair has its well on the tail, and clamping the
  amplifier output to VDDA in power-down forward-biased a drain junction (2.6 uA). Fix: the reference divider is
  cut at the bottom and the output node clamped low behind a source switch.
- **Power-down leakage of short PMOS.** L = 0.15 um PMOS leaked about 31 nA each at ff_hot (445 nA in all). Fix:
  L = 0.35 um for logic and clamp PMOS.
- **Slow VF on wake-up.** The servo output node had to slew down through the compensation capacitor before VF could
  move (75 ns). Fix: it rests at 0 V in power-down, with a current-limited slew boost.
- **Servo margin at ff_cold.** Code 0 gave 39 to 45 degrees, since the replica is near saturation there. Fix: a
  larger nulling resistor and 10 kohm degeneration on the input pair.
- **Switched tail current moved the offset.** Raising the servo tail with the code shifted its offset by 0.7 mV
  and spoiled the steps at codes 32, 64 and 96. Fix: half of the compensation capacitor is switched on b6 instead.
- **VF out of headroom at ss_hot.** With 20 uA at code 64, VF hit the rail above about code 105 at ss_hot and the
  steps turned negative. Fix: a lower unit current.
- **m= on kit devices shared one mismatch draw.** Fix: mult= equal to m=, so the kit scales the spread to the
  group's area.
- **Code range short of the tuning range, and off the core's lock point.** The first DAC spanned 2.47:1 with 17 uA
  at code 64, while the core locks at 8.7 uA (ff_cold) to 17.6 uA (ss_hot) at the replica's 0.2 V, so the
  typical and fast corners fell below code 0. The core's units run at about 60 mV, not the replica's 0.2 V, and gm
  follows conductance less than proportionally. A first fix (2.97:1, 11 uA at code 64) covered 27.1 to 53.3 MHz
  at tt, but the slow corners reached only 38 MHz at code 127, since the servo copies the triode conductance and
  not the input devices' gm. Fix: segments of 1.17 (3.5:1 in all). ss_cold still ends at 39.9 MHz at code 127,
  so it stays open; a 3% higher unit current is the next step, with 0.9 MHz left at tt's code 0.
- **Servo ringing with the real load.** The servo was compensated for an estimated 3 pF on VF, while the core's
  gates are under 1 pF, and the lower unit current of the range fix raised the plant's gain at low codes. The
  loop bench with the real core gave -5.6 degrees at ff_cold and code 0. Doubling the replica made it worse
  (-14.6 degrees). A 2.4 pF MIM load inside the DAC and 1.2 pF of Miller capacitance below code 64 bring it to
  15.5 degrees at ff_cold and 58 degrees at tt. Still open.

## Comparator and input network

- **Output-stage skew.** The first output stage had 85 ps sigma of rise and fall skew from small mismatched
  mirrors. Fix: a mirror-loaded pair and a high-threshold inverter (20 to 30 ps).
- **Delay spread from PMOS sources near triode** in the first stage (20 ps sigma). Fix: L = 2 um (10 ps).
- **Output-stage current with TUNING low** (420 uA through its input pair). Fix: both ends of the pair held at VDDA
  and a NOR gate holding OUT low.
- **Power-down leakage and toggling.** Minimum-length logic leaked 0.6 uA at ff_hot, and the running references
  toggled the select logic in power-down. Fix: L = 0.5 um logic, a supply switch for the select logic, and the
  select gated by TUNING.
- **Short precharge pulse** (77 ns), because the NMOS timing capacitor sat in depletion. Fix: a PMOS capacitor.
- **XP bias resistor made the network's phase depend on its load.** 40 kohm gave a main-against-replica
  difference; 400 kohm and a precharged node bring it to about 0.15 degrees.
- **Square references gave 210 ps (3.2 degrees) between the two paths.** Fix: an RC integrator turns each reference
  into a triangle whose slope matches the LP sine.
- **A 58 um2 input pair loaded LP with 200 fF a side** and shifted the replica network's phase by 4.5 degrees. Fix:
  a 10 um2 pair and a second AC coupling after the first stage, so that the second stage sets the offset.
- **The phase error is still over the row** at tt (3.09 degrees), and its mean moves to +2.1 to +2.3 degrees at
  the fast corners, where the XP triangle is 38% larger. Open.

## Controller and benches

- **Clock edges counted twice in d_cosim.** An adc_bridge with separate low and high thresholds passes through the
  unknown state on every edge, and Verilog counts 0 to x and x to 1 as two rising edges, so the settling counter
  ran 8% fast. Fix: one threshold at half the supply.
- **Icarus returns 1 from $isunknown on a concatenation** and takes an integer power for $pow with an integer
  exponent. The controller bench uses a reduction XOR against x and real exponents.
- **nutmeg reads < and > as redirection** inside .control, so comparisons wrote files named -45 and -135. Fix: lt
  and gt. `ac lin 2` between two frequencies gave one point; the search uses three.
- **Vectors made after an analysis are lost at the next reset.** The lock search keeps its code list in vectors
  made before the first analysis.
- **The lock transient was too slow** (2 minutes for 0.5 us at a 50 ps step limit). The edges of the references
  set the step. Fix: KLU with device bypass, a 0.5 ns step limit, code bits through 1 kohm in place of 16 kit
  buffers, and the references other than REF_LO started 1.9 us in.

# Second revision: corners, mismatch and the drawn core

Failures met while closing the corners and drawing the core. Figures come from `signoff sim` runs of the bench
named, while designing, unless an entry names the CI run.

## Core and its layout

- **Gin's area against its phase.** Four times the area on Gin cut its CM-to-DM sensitivity by a third, but the
  source-node capacitance added 0.9 to 1.5 degrees of lead at 40 MHz. Gin's matching is set by the threshold
  spread over the overdrive of its triode unit, worst at ff_cold. No sizing inside the 0.5 degree line closes
  cm_rejection; the row stays pending with its attempts below.
- **CMRR attempts.** On the schematic at mean less 3 sigma of 10 samples (cmrr bench): a 2/2 unit gave a worst
  corner of 12.1 dB with 1.05 degrees of Gin lead and +1.2 dB of gain at tt; a 1.6/1 finger over a 1.7/2 unit gave
  15.1 dB with 1.47 degrees of lead at ff_cold; three times the CMFF copies gave 7.2 dB. The first cut had 9.8 dB.
- **Shared slice source node.** A source node shared along a row carried about 40 fF (G1) and 10 fF (Gin) of
  wiring and doubled the lead (Gin -1.13 degrees). Fix: one source node per slice, with the unit drawn over its
  finger (1.3 fF per slice).
- **Unequal XP to BP coupling.** 0.86 fF from XP to BPN alone set a systematic CMRR floor of 39 to 41 dB. Fix:
  mirrored track order with the rails in the middle of each channel (43 to 44 dB floor).
- **Node capacitance against phase.** Smaller MIMs lower VF, and the lead at the fast corners grows with it (Gin
  went from -0.31 to -1.13 degrees when the MIMs were cut). The MIMs were sized so that each node keeps the
  schematic's capacitance with the drawn wiring.
- **Wide PMOS fingers.** 25/1 or 6.25/1 load fingers moved the output CM by 15 to 20 mV and dropped BP gm/gout to 36
  to 38 at ff_cold, under the 40 the Q loop needs. Fix: back to 5/1 fingers.
- **CMRR row judged on the schematic.** The bench held rodqf_ota_in, which has no layout of its own. Fix: the next
  stage load in the deck is written as kit devices, so the row holds only the core.
- **Mixed-width rows.** Ring ties landed inside the taller devices. Fix: each device is aligned by its own ring.
- **OTA excess phase on the extracted core.** Gin, G2 and Gq lead by 0.52 to 0.79 degrees at the fast corners and
  G1 by 0.53 at ff_cold, over the 0.5 degree line (ota_phase run on the extracted core). Open.
- **CM loops short of margin at the top code (attempt one).** At FCODE 127 the BP common-mode loop has 42.5 degrees
  at ss_cold and 18 degrees at ss_cold_rclow, where the LP loop has 32. The loop's unity-gain frequency follows the
  tuned gm, so at ss_cold it rises from 8 MHz at code 0 to 20 MHz at code 127, while the node A poles follow only
  the square root of their current. Gin's and Gq's node A, with L = 2 diodes and loads at 2 to 9 uA, have poles
  near 45 and 30 MHz, and their CMFB slices are 45% and 130% of their node A current against 17% in G1 and G2, so
  these two slow paths carry 42% of the CMFB transconductance into BP. The attempt made every CMFB sense pair
  about an eighth of its node A diode in gm (Gin two 0.63/1 halves over a 0.5/1 mirror, Gq two 0.42/2 halves over
  a 0.42/2.5 mirror, G1 and G2 7.5/1 over 3/1 in place of 10/1 over 4/1). The loops bench gave 69 degrees or more
  at codes 0 and 127 at every corner, and 52 and 58 at ss_cold_rclow (block runs, common-mode loops). With the core
  centred at 40 MHz (core_op) the centring VF rose 24 mV at ss_cold, the core drew 36 to 44 uA less, the excess
  phase moved by 0.08 degrees or less (ota_phase), and the cmrr bench at tt gave 19.1 dB against 16.1 dB at mean
  less 3 sigma. The lower CMFB gain left BP up to 19 mV and LP up to 5 mV lower, away from Gin's input common mode at VCMREF, and the CI
  run of d7df884 then gave a passband gain of +1.42 dB at ss_cold and -1.19 dB at ff_cold (limit 1 dB), a lock
  code of 117 at ss_cold, outside the middle 96 codes (0.80% steps), and 9 and 10 updates at ff_cold and ss_hot.
  Not kept. The CM loops need their margin without a larger static error, which points at the same cause as the
  servo headroom below: the core's common mode sits under VCMREF.
- **CM loops short of margin at the top code (attempt two).** The CMFB share of the slow paths was moved into G1
  and G2 at the same DC gain, with Gq's slice moved into G2 (three slices there), or with Gin's and Gq's slices
  both moved into G1 and G2 (three slices each). On the loops bench the BP loop at FCODE 127 kept 41.2 and 49.3
  degrees at ss_cold and 17.6 and 16.5 at ss_cold_rclow, where the second left the LP loop at 15.6 (42.5 and 18.0
  before). G2's node A is no fast path for this loop, because it is also the LP sense line. What the BP loop puts
  into it reaches G1's node A, the BP sense line, through G1's CMFB, so a larger share there raised the crossing
  (31 MHz at ss_cold_rclow) instead of the phase. The single changes tried on the way agree. Less CMFB in G1 and G2,
  or none in Gq, gave margin only with the DC gain it cost, and a faster Gq node A (L = 1, alone or with Gin's
  share) gave 1 to 4 degrees. Each of the two moves also left BP or LP up to 3 mV further under VCMREF (schematic
  core at the centring VF and VQ). Not kept.
- **CM loops short of margin at the top code (attempt three).** Both CM loops sense through the node A of G1 and
  G2, whose pole sat close enough to the BP loop's crossing at FCODE 127 to leave 42.5 degrees at ss_cold. Fix:
  eight CMFF copies a side and a node A diode of 16 fingers in G1 and G2, 1.6 times a side's input and load in
  place of 1.2, with the CMFB at three slices so that it stays a sixth of the diode and the loops keep their DC
  gain. The BP and LP MIMs are trimmed to 19.95 and 20.7 um for the added copy gates and about 8 fF of wiring a
  node. The loops bench gives the BP loop at FCODE 127 53.9 degrees at ss_cold and 64.2 or more at the other
  corners, and 52.0 at ff_hot_low (37.3 before). With the core centred at 40 MHz (core_op) BP and LP sit 0.3 to
  1.8 mV closer to VCMREF at every corner and crossing. The tune bench at tt holds FCODE 66 from 69 in 7 updates
  with +0.14% of f0 error and 4.447 mW while tuning (4.336 mW before in the same run), and the core is 10.7%
  larger. G2 leads by 0.007 to 0.013 degrees more at 40 MHz at every corner, and the other transconductors move by
  0.004 degrees or less. With the MIMs left at their old size the excess phase came out smaller at the fast
  corners, but the AC lock code at tt moved up to 67 and the tune bench held FCODE 69 from a start of 70, one code
  of movement where it asks for two. The cmrr bench at mean less 3 sigma of 10 samples gave 19.9, 6.2, 6.9, 5.7
  and 15.8 dB (tt, ss_cold, ss_hot, ff_cold, ff_hot) against 16.1, 10.6, 13.8, 4.2 and 9.4 dB, on different
  samples, since the added devices change every draw. Over 30 samples ss_cold and ss_hot gave 9.0 and 11.3 dB
  against 13.6 and 17.6 dB, and 15.8 and 18.9 dB with the old MIMs, so the sample spread is larger than any effect
  of the change and the rejection needs a larger run before this is merged. Still open at ss_cold_rclow, where the
  BP loop at FCODE 127 keeps 37.5 degrees.
- **F servo out of headroom at FCODE 127 (attempt one).** At ss_hot, 20 replica slices of a 0.8/0.5 finger over a 1/1
  unit give at most 132.6 uA of current difference with VF at VDDA (an isolated replica pair, VDDA/2 plus and minus
  VDDA/18), against the 163.7 uA that the F DAC sources at code 127, so VF rests at 1.65 V with no loop gain. A
  stronger unit in every slice and replica was tried on the revision of 9f85729 (loops bench, an f0
  run at FCODE 0, 64 and 127, ota_phase at ff_cold, the tune bench at tt):

  | Unit | VF at FCODE 127, ss_hot | F servo gain there | f0 at FCODE 0 and 127, tt | Lead at 40 MHz, ff_cold, Gin and Gq |
  |---|---|---|---|---|
  | 1/1 | 1.651 V | -58.8 dB | 25.87, 56.61 MHz | 0.79, 0.77 deg |
  | 1.5/0.7 | 1.596 V | 9.0 dB | 27.92, 57.28 MHz | 1.45, 1.34 deg |
  | 1.6/0.7 | 1.522 V | 22.3 dB | 28.13, 57.36 MHz | 1.68, 1.58 deg |
  | 1.8/0.7 | 1.394 V | 36.9 dB | 28.52, 57.51 MHz | 2.20, 2.16 deg |

  Every unit that holds code 127 at ss_hot lifts the bottom of the range over the 28 MHz of range_low at tt. The
  stronger unit works near saturation at low codes, where the slice gm rises by about 3% for every 10 mV that the
  input common mode falls, and BP and LP sit 41 mV (tt) and 30 mV (ss_hot) below VCMREF, where the replica is
  biased. So the core's gm at low codes exceeds the replica's. With 1.6/0.7 the tune bench at tt also held FCODE 58
  from a start of 59 and gave -0.64 dB of gain, and BP gm/gout at ff_cold fell from 43.9 to 36.5. Not kept. The
  cause to fix first is the core's common mode below VCMREF.
- **F servo out of headroom at FCODE 127 (attempts two to four).** Three more slices were tried, each in every
  transconductor and in both DAC replicas (loops bench at every corner and at ff_hot_low, ota_phase on the
  extracted core, core_op and the tune bench at tt). Lead is the excess phase of Gin, G1, Gq and G2 at 40 MHz.

  | Slice | VF at FCODE 127, ss_hot and ff_hot_low | F servo at ss_hot | Worst loop, ss_cold and ss_hot | f0 at FCODE 0 and 127, tt | Lead at ff_cold | Tune at tt |
  |---|---|---|---|---|---|---|
  | 0.8/0.5 over 1/1, as kept | 1.651, 1.631 V | no gain | 42.5, 0 deg | 25.84, 56.62 MHz | 0.79, 0.53, 0.77, 0.59 deg | 69 to 66, 4.34 mW |
  | 0.8/0.5 over 1.2/0.5, F DAC base 396 | 1.548, 1.041 V | 18.7 dB, 95 deg | 42.3, 43.3 deg | 26.96, 57.41 MHz | 0.68, 0.41, 0.51, 0.46 deg | held 58 from 58, 4.37 mW |
  | 1.6/0.5 over 1/1, F DAC base 405 | 1.382, 1.215 V | 43.6 dB, 88 deg | 56.3, 56.6 deg | 25.57, 57.14 MHz | 0.98, 0.80, 0.99, 0.83 deg | 66 to 64, 4.63 mW |
  | 1/0.5 over 1/0.7 | 1.557, 1.175 V | 20.7 dB, 93 deg | 45.8, 46.9 deg | 26.95, 57.23 MHz | 0.67, 0.48, 0.48, 0.52 deg | held 62 from 63, 4.40 mW |

  Every slice that holds code 127 at ss_hot also has more gm than the replica at low codes, as in attempt one, so
  the lock codes fall (66 to 55, 63 and 60 at tt, 37 to 12, 29 and 21 at ff_cold). Cutting the F DAC's
  base and adding the units to segment 0 brings code 0 back under 28 MHz without touching the middle 96 codes, at
  the cost of steps of up to 2.2% over codes 0 to 16. Once the servo holds code 127, the tuned gm at ss_hot reaches
  the code's value, and the BP common-mode loop at code 127 there falls from 58 to 43 degrees with the 1.2/0.5
  unit. A wider finger runs the slices at more current, which speeds node A, so the 1.6/0.5 finger lifts that loop
  to 56 degrees at ss_cold and ss_hot (48.8 at ff_hot_low) and meets the row everywhere. It also draws 0.573 mA in
  the core against 0.464 mA at the tt centre, and the tune bench gave 4.63 mW while tuning. The 1/0.5 finger over a
  1/0.7 unit meets the row at all five corners, keeps 4.40 mW and lowers the lead at the fast corners (ff_hot 0.38
  to 0.48 degrees) with tt unchanged, but the loop's own lock point at tt sits about two codes above the AC lock
  code. The tune bench held FCODE 62 from a start of 63, and f0_transient_vs_ac went to -0.60%. The 1.2/0.5 unit
  gave -0.50% and did not move either, while the 1.6/0.5 finger gave -0.22% and moved two codes. At ff_cold the
  1/0.5 finger walked from FCODE 18 to 24 (AC lock code 21) in 13 updates without LOCK, with f0_transient_vs_ac
  at -0.94% and -1.53 dB of gain at the held codes. BP's common-mode loop at code 127 keeps only 38.9 degrees at
  ff_hot_low with the 1/0.5 finger, where the servo itself has 84. At ss_cold_rclow that loop has 38.9 degrees
  with the 1.6/0.5 finger and 22.9 with the 1/0.5 finger, against 18 as kept.

  The extra lead of attempt one comes from the unit's channel, not its junctions. A single slice on the schematic
  at ff_cold, at the same gm, leads by 0.145 degrees with the 1/1 unit, 0.22 with 1.6/0.7 (0.016 of it from the
  larger junction), 0.08 with 1.2/0.5 and 0.09 with 1/0.5 over 1/0.7, and a 1.6 wide finger adds 0.04. The BP
  gm/gout that ota_phase prints fell to 34.1 and 39.0 at ff_cold with the 1.2/0.5 and 1/0.7 units, but the bench
  holds its Gq copy at 0.9 V while BP sits 25 mV lower. With the copy at BP's common mode the figure is 55 to 59
  for the three slices (56.9 as kept). For the 1/0.7 unit the centre search at ff_cold needed its VF step halved at
  each reversal again. None was kept. The 1/0.5 finger over 1/0.7 needs the loop's lock point at tt back on the
  AC lock code, and the 1.6/0.5 finger needs about 0.13 mW found elsewhere. These tune runs still started from the
  false operating point of the lock transient (below), so the 1/0.5 finger over 1/0.7 was run again with the
  bench starting in power-down and the wake-up fixes (tune runs at tt and ff_hot and a signoff run of
  signoff/rodqf_core.toml, all of fab1895 on branch settle_a4). DRC and LVS pass. At tt and ff_hot the loop locked in 3 updates one code from its
  start (FCODE 62 from 63 against an AC lock code of 60, and 28 from 29 against 26), with f0_transient_vs_ac at
  -0.45 and -0.43% and 4.47 mW while tuning at tt. The shorter unit also widens Gin's spread, and
  cm_rejection_core at mean less 3 sigma of 10 samples fell to 1.3, -0.3, 11.2, -15.5 and 0.9 dB (tt, ss_cold,
  ss_hot, ff_cold, ff_hot). Not kept.
- **CM regulation under mismatch.** In one ss_cold sample LP's common mode moved 80 mV and the VF centre went to
  1.23 V. The CM loop gain is 2 to 9 dB below the first cut's, because node A's diode is now 1.2 loads. Open.

## Input network and comparators

- **Integrator common mode too low.** PMOS loads with their gates on the integrator midpoint put it at 0.27 V at
  ss_cold and squeezed the tail. Fix: loads mirrored from a copy of the tail current, with the common mode held
  at VCMREF by leak resistors.
- **Tuning amplitude wider than the MIM spread.** The bias reference read 10.6 to 11.3 uA in the benches, because
  the bench's IREF source has 1 Mohm across it, so LP runs from 77.6 to 100.8 mV at f2 over the corners (-14% and
  +12% about 90 mV). Not changed at the time; the fourth revision below gives the benches exactly 10 uA.
- **Transient f0 below the AC f0.** At about 90 mV of LP the OTAs compress enough that the transient f0 sits
  0.79% (tt) and 1.53% (ff_cold) below the AC f0 (tune runs on the first commit of the new input network), over
  the 0.5% of the row f0_transient_vs_ac, and the loop's own lock point sat two codes above the AC lock code, so
  the lock bench's start on the upper side moved only one code. Fix: nine charging units at f1 and eleven at f2
  in place of thirteen and sixteen. At tt LP is 63.7 and 60.0 mV in the two windows, the transient f0 sits 0.43%
  below the AC f0 and the loop goes from FCODE 69 to 66, the AC lock code, in 7 updates (tune run at tt on the
  schematic, signoff sim). The other corners and the phase bench at the new amplitude are not run yet. These
  tune runs started from the false operating point described below, so their transient figures are not those of
  a settled filter.
- **Lock transient started from a false operating point.** The tune bench ran its transient from PD low, and
  at four of the five corners (all but ff_cold) ngspice's dynamic gmin stepping failed and true gmin stepping
  ended at a false solution: VF 0.48 V against 1.24 V, VCMREF 47 mV low and 0.39 A drawn from VDDA (the tran.log
  of each corner in the CI run of 5b0eb5b). From there XP recovered through its 400 kohm bias with a time
  constant of about 2 us, and VCMREF and VF drifted for more than 8 us, so the loop followed a moving filter. A
  transient of the macro at FCODE 110 and QCODE 36 with no input at ss_cold, from that start (a diagnostic deck,
  not kept), had VF rise 68 mV over 8 us. This is what the earlier diagnosis of the ss_cold lock read as a tuning-mode filter
  with 1.55% less f0 than the AC response (-46.1 and -137.4 degrees against -40.9 and -126.5). Normal-mode sines
  at those codes from the same start (diagnostic decks, not kept) drifted by about 2 degrees in 0.5 us as well. Fix: the bench starts in power-down, whose operating point converges
  at every corner, and wakes as the macro does, with the controller's 2.1 us of settling before the first
  window. The wake-up fixes below are needed with it, since the slow VCMREF and the XP precharge left the same
  drift after a real wake-up (the same diagnostic transient from power-down had VF 46 mV high at 2 us at
  ss_cold, and under 2 mV off from 1 us on with the fixes).
- **Loop lock point away from the AC lock codes at ss_cold.** With a settled start the transient f0 sits 0.75%
  below the AC f0 at ss_cold (-0.20 to -0.38% at the other corners), and the tuning-mode Q sits 2 to 7% above the
  AC Q at every corner, since the OTAs compress at the tuning amplitude (LP 54 to 73 mV). At ss_cold the loop
  went from FCODE 105 and QCODE 44 to 109 and 42 in four updates and then walked QCODE down to 37 one code an
  update, so no LOCK came in the 13 us record (13 updates). The other corners locked in 5 to 7 updates (tune runs
  of 87c5c6c, signoff sim, one corner a run). Attempt: the charging current cut from 9 and 11 units to 6.5 and 8
  (tune run at tt of 690ad90, branch settle_amp, LP 43 and 50 mV). At tt the loop then locked in 3 updates at FCODE 68, one code from its start, with LP
  against XP at -41.1 and -128.4 degrees, because the phase detector's own error grows as the amplitude falls,
  and f0 came out 0.97% high. Not kept. A second attempt raised VCMREF from a half to 0.5175 of VDDA (30 mV at
  1.71 V), which gives the slices more overdrive at ss_cold. The transient f0 there then sat 0.36% under the AC
  f0, but the tuning-mode Q still sat 3.3% above the AC Q, so QCODE walked from 46 to 40 with no LOCK in 13
  updates, and the power at tt rose from 4.40 to 4.54 mW, over the 4.5 mW of the power row (tune runs at tt and
  ss_cold). Not kept. At ss_cold a QCODE step moves Q by only about 0.6%, so a few percent of Q offset costs
  five or more updates (tune runs at tt and ss_cold of 97f5df9, branch settle_vcm). Open.
- **Wake-up over 2 us at the slow corners.** The CI run of 9f85729 gave 2.075 us at ss_hot and 2.275 us at
  ss_cold. Wake runs with VF, VQ, VCMREF, XP and the mux nodes saved (signoff sim wake, one corner a run) showed
  two causes. VCMREF rises in about 0.6 us on its 15 uA follower tail, and meanwhile the DAC servos, whose
  replicas sit at VCMREF, drive VF to 1.66 V at ss_hot, from where it comes down slowly. At ss_cold the XP
  precharge kicks the 0.3 V mux bias VLO, which is loaded by about 10 pF of couplings through 50 kohm, 0.15 V up,
  and after the pulse XP's common mode settles for microseconds through its 0.2 MHz coupling, so the output
  envelope was still growing at 3 us. Fixes, tried one at a time: the follower at 45 uA (ss_hot 2.1 to 1.6 us),
  the IF nodes held at VLO by the precharge (ss_cold 2.175 to 2.15 us), a divider of a tenth of the resistance on
  VLO during the pulse (1.7 us), and the pulse lengthened from about 0.5 to 0.8 us so that VCMREF has settled
  when XP is released (ss_cold 1.3 us, ss_hot 1.25 us). A first try of the VLO divider left its bottom resistor
  connected after the pulse, which pulled VLO to 0.03 V (2.425 us). The CI run of 5ac7210 gave 0.6 to 1.3 us at
  every corner, but its tune bench, still starting from the false operating point above, held FCODE 68 from 69
  at tt, and the change was first taken out. With the bench starting in power-down it was put back: the tune runs
  of 87c5c6c lock at tt, ss_hot, ff_cold and ff_hot and move FCODE by 2 to 4 codes.
- **DC kick in the phase bench.** A 20 ns ramp on the LP sine left about 1 mV in the 0.2 MHz couplings. Fix: a
  200 ns raised-cosine fade-in, and the XP measurement taken after it.
- **Step at TUNING.** With both steering devices on in normal mode, their mismatch split the tail unevenly and the
  step when tuning started reached the replica through three 0.2 MHz couplings (replica duty sigma about 200 ps).
  Fix, in part: charging currents only while tuning, 30 kohm leaks and a 0.3 us precharge after TUNING rises.
- **Comparator over its current.** 380 uA in the first stage made 0.70 to 0.74 mA a comparator. Fix: 340 uA.
- **Larger second-stage cascodes** (12/0.5) made the skew worse (sigma 1.02 degrees). Reverted.
- **Phase error over the row at every corner.** Mean and 3 sigma of 10 samples: tt -1.40 and 5.15, ss_cold -2.46
  and 6.95, ss_hot -5.93 and 2.71, ff_cold 0.16 and 3.10, ff_hot -0.72 and 3.51 degrees (phase bench runs on the
  final comparator). Attempts: seven comparator variants (the same-sine sigma went from 1.01 to 0.80 degrees, the
  second stage's skew stayed near 45 ps sigma), three input-network revisions, and stronger precharge switches
  (worse on the samples that finished, not kept). The same sine into both paths gives under 0.2 degrees without
  mismatch, so the mean comes from the replica's side: a DC of -1.4 to +2.9 mV left at the replica comparator's
  coupled gate and a duty shift of the replica XP of -150 ps (ss_cold) to +110 ps (ss_hot). Open.

## Bias

- **Supply-ramp start-up under the row at the slow corners.** Timed from VDDA reaching 1.71 V and no longer
  clamped, case B of the startup bench reads -0.476 us at ss_cold and -0.477 us at ss_hot against 0 to 1 us
  (+0.019 us at tt, +0.47 us at the fast corners). VCMREF, which follows VDDA, is the last output in its 5% band,
  at 9.52 us on every corner, while a 1.71 V supply reaches 1.71 V only at the ramp's end at 10 us. The bias
  currents settle 1.6 to 1.7 us before VDDA reaches 1.71 V. The figure is printed as it is and the row is missed
  (build/runs/startup_after/, doc/runs.md). Open.

# Third revision: CI within its budget

## Benches

- **Lock transient over 10 CPU minutes a corner.** About ten edges a REF_LO period, each resolved in 20 to 40
  points at the TRTOL of 1 that XSPICE devices impose, cost about 2 CPU minutes a microsecond. Relaxing it
  (xtrtol 2 and 7), slower source edges and a larger step limit were tried at fixed codes with `make lock-hold`.
  Each moved f0_transient or the edge phases by more than the measurement's own spread (xtrtol = 7: f0 -0.53% at
  ss_cold), so none was kept (doc/runs.md). The record now ends one update past the lock row's limit. Open.
- **One window pair cannot resolve a tenth of the margins.** At fixed codes the LP phase moves by about 1 degree
  from one window to the next and between runs that differ only by a 2% smaller step limit, which is about 2% of
  q_transient. A comparison of settings, and any row on q_transient, needs the phases of several windows
  averaged (make lock-hold at tt and ss_cold, and a scratch 9 us copy of its default deck at tt, not kept). Open.
- **DACs on pfet_01v8 moved the lock at the fast corners.** With every LVT device moved to pfet_01v8 (wider
  cascodes with their gate from a diode over a res_high_po drop, segment switches on the units' side), block runs
  kept the FCODE and QCODE steps, the servo margins and wake-up (branch dac, c36dd3b, its doc/runs.md). In the
  CI run of 7cc79a5 the loop at ff_cold raised FCODE one code an update from 34 to 41 (AC lock code 37) without
  LOCK, and at ff_hot it held FCODE 44 from a start of 45 (AC lock code 42), which the bench fails as no move.
  The cause was not traced, so the LVT DACs stay and the row dac_lvt_devices stays listed. Open.
- **Phase bench over its CPU line.** A nominal phase run takes 99 to 120 CPU seconds at tt under load, against
  the 48 that 50 runs in 40 CPU minutes allow, and the slide's 22,298 timepoints sit at its 95.1 ps step limit.
  Twice that limit moved the flip of PHASE 1.5 degrees at tt and device bypass moved it 0.94 degrees. The first
  run at a coarser step and KLU in the slide each moved it one slide cycle (0.3 degree) at ss_cold, and together
  they moved three ss_cold samples by up to 0.46 degree. None was kept (phase runs at tt and ss_cold, listed
  under Phase and wake bench run time in Block runs outside CI). Open.
- **Wake time at ss_cold follows the record and the step.** The envelope still creeps up by about 0.1 dB after
  2.5 us there, so ending the record at 3.0 us gave 1.25 us instead of 1.30, and a 0.5 ns step gave 1.225 us
  (signoff sim of the wake deck with the 0.5 ns limit at ss_cold). The transient keeps its 3.2 us and 0.25 ns,
  and only the lock-code search was made faster.

# Fourth revision: the 10 uA reference and the tuning range

Figures come from `signoff sim` runs of the bench named on the extracted core, one corner a run, unless an entry
names the CI run. The tables of these attempts are in doc/runs.md under Tuning range at 10 uA.

- **Every bench fed IREF more than 10 uA.** The fixture's source returned its 1 Mohm to VDDA, so 10.6 to 11.3 uA
  reached the pin. At exactly 10 uA (CI run of 9edf197) FCODE 127 gave 42.4 MHz at ss_hot and the ss_cold gain
  +1.45 dB. The issue's Q of 8.55 did not show, since the bench starts QCODE two codes from its AC lock code (49)
  and the loop held QCODE 46 with Q 10.47 (tune run). Fix: exactly 10 uA in every bench and block run, and the
  circuit re-centred as below.
- **The slices ran out of gm at the slow corners.** With a 0.8/0.5 finger VF reached VDDA at about 140 uA of DAC
  current at ss_hot (42.4 MHz, search runs), while 52 MHz needs about 170 uA. MIMs cut from 20 to 16 um reached
  56.7 MHz but doubled the lead at ff_cold (Gq 2.41 degrees) and ran ff_hot out of QCODE. A 1/0.35 finger ran
  ff_cold and ff_hot out of QCODE, since the short finger lowers gm/gout. A bias 10% stronger (11 uA at every
  output) with the F DAC scaled to match still railed at 47.2 MHz (ss_cold) and 42.3 MHz (ss_hot). Fix: a 1.6/0.5
  finger in every slice and both DAC replicas, which keeps VF at 1.53 V at FCODE 127 at ss_hot (loops run).
- **Range and lock codes with the stronger slice.** Fix: the F DAC spans 57 to 182 uA (382 units at code 0, 198 in
  segment 0, 300 in segment 7, the middle 96 codes at 0.49%), which puts the AC lock codes between 27 (ff_hot) and
  96 (ss_cold), and the Q DAC's diode grows from 350 to 440 units, which brings ff_hot's QCODE from past 127 to 104.
- **Passband gain spread with the stronger slice.** With Gin at exactly a tenth of G1 the gain at the held codes ran
  from +0.19 (ss_cold) to -1.39 dB (ff_cold, tune runs). Gin 6% wider (0.89/0.5 over 0.53/1 halves) moved every
  corner up by about 0.5 dB but ff_cold, +0.70 to -1.39 dB. Gin's gates sit at the input's common mode, above
  BP's, so its units ran at a higher Vds (0.115 against 0.098 V at ff_cold) and Gin fell to 0.965 tenths of G1
  there (AC runs of the core). Fix: halves of a 0.6/0.5 finger over a 0.55/1 unit, 0.95 to 1.09 tenths over the
  corners (make ota-phase), which gave -0.77 (ss_hot) to +0.20 dB (ff_hot, tune runs).
- **The lock-code search fell out of its loop on an undone jump.** ngspice's continue leaves a while loop that sits
  inside an if block altogether, which is where the tune bench includes the search, so the first undone jump (at
  ss_cold and ff_hot with 10 uA) ended the deck with an error. The test's deck kept the search at the top level and
  never saw it. Fix: a flag skips the rest of the step, and the test's deck now wraps the search in an if block.
- **The loop held FCODE one code from its start at tt.** The loop's own lock point sits one to two codes above the AC
  lock code (compression at the tuning amplitude and the detector's offset), so a start three codes above it
  moved FCODE from 69 to 68 and the bench failed as no move. Fix: FCODE starts four codes from the AC lock code.
  At tt the loop then went from 70 to 67 in 7 updates.
- **No LOCK at ss_cold and ff_cold.** At ss_cold the tuning-mode Q sits over the AC Q (11.09 against 10.30 at the
  held codes), so after FCODE has risen from 92 to 95 the Q loop lowers QCODE one code an update, 25 to 21, with
  no LOCK in 9 updates. At ff_cold the loop's own lock point sits three codes over the AC lock code (FCODE 28 to
  35 in seven updates). Q and gain at the held codes are in their rows (tune runs). Open.
- **f0_transient_vs_ac at ss_hot.** With Gin's narrow finger LP fell from 52 to 47 mV at ss_hot and the transient
  f0 read 0.80% under the AC f0 at the held codes (0.33% with the 0.89/0.5 finger), against 0.5%; ss_cold went
  from -0.61 to -0.42%. Open, listed with the row (tune runs).
- **The lock transient's wall-clock guard ended runs on a loaded machine.** tune.py stopped ngspice after 45
  minutes as a guard against a hung run, and the bench after 60. With the lock transient at 28 to 37 CPU minutes
  on this machine, a clean-clone CI run of 8433890 beside two more tune runs had every lock transient but
  ff_hot's cut at 45 minutes, so those rows gave no value. Fix: the guard is 110 minutes and the bench's 120, far
  over a loaded run; the transient's length is still set by its update count and the stop at LOCK.
- **Wake-up started from a power-down state that device bypass set.** With the wake bench's `bypass=1` the
  transient's operating point in power-down left OUTP and OUTN at 0.875 V at ss_hot; without bypass they sit at
  0.389 V, and the wake-up read 0.475 against 0.775 us at ss_hot and 0.775 against 0.525 us at ss_cold (same
  codes, wake deck with bypass on and off, under Wake-up and device bypass in Block runs outside CI). Fix: the
  wake bench runs without bypass.
