* Bias currents and VCMREF

.subckt rodqf_bias iref pd vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vdda vss

* Every current comes from IREF, so nothing here is self-biased and no
* start-up circuit is needed.

* Power-down polarity, minimum size with PMOS L=0.35 against leakage at ff_hot
xpd1p pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpd1n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd2p pda pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpd2n pda pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* IREF diode, W=2 L=2 units at 2.5 uA for matching and VGS near 0.8 V
xnd iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 10 uA to the PMOS diode, 45 uA to the VCMREF buffer tail
xnp pgate iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnb btail iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=18 mult=18 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PMOS mirror, W=2 L=1 units at 2.5 uA so that VSG stays near 1.15 V
xpg pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xo1 ib_core pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xo2 ib_dacf pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xo3 ib_dacq pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xo4 ib_cmpm pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xo5 ib_cmpr pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xo6 ib_spare pgate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VCMREF divider, VDDA/2 at 2.2 uA in four equal segments, switched at the
* bottom so that no current flows in power-down; W=4 keeps the switch under 0.5%
xr1 vdda r1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2 r1 vmid vss sky130_fd_pr__res_high_po w=0.35 l=200
xr3 vmid r3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr4 r3 rbot vss sky130_fd_pr__res_high_po w=0.35 l=200
xrsw rbot pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* VCMREF follower, NMOS pair at 22.5 uA a side
* W=4 L=1 units keep VGS near 0.65 V so the tail has 0.2 V at ss_cold.
* The tail current sets how fast VCMREF rises after PD falls. At 7.5 uA a side
* the DAC servos ran VF to the rail while their replicas waited for VCMREF, and
* the wake-up took 2.1 us at ss_hot.
xma bdiode vmid btail vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 mult=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb vcmref vcmref btail vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 mult=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xla bdiode bdiode vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 mult=6 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb vcmref bdiode vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 mult=6 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output pole, keeps the single stage stable for any load
xcv vcmref vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* Power-down clamps
* IREF goes to ground in power-down, never to VDDA
xkd iref pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkp pgate pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkb bdiode pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkv vcmref pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Estimated wire loads
cwpg pgate vss 50f
cwvm vmid vss 5f
.ends
