* RODQF continuous-time comparator

.subckt rodqf_comparator inp inn out tuning pd ibias vdda vss

* control levels
xpdn_p pd_n pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdh_p pd_hi pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdh_n pd_hi pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtun_p tuning_n tuning vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtun_n tuning_n tuning vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon_pa on_x tuning_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_pb out_on pd on_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_na out_on tuning_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon_nb out_on pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_p out_off out_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n out_off out_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wake-up precharge pulse
* The coupling corners sit near 0.2 MHz, so the coupled gates are shorted to
* their bias for about 0.5 us after PD falls.
xtimer_r pd_n wake vss sky130_fd_pr__res_high_po w=0.35 l=230 $ 230 kohm
xtimer_c vdda wake vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF, inverted until WAKE passes 0.9 V
xpre_pa pre_x pd_hi vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_pb pre wake pre_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_na pre pd_hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_nb pre wake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpren_p pre_n pre vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren_n pre_n pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias
xbias_d ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, L = 1 for matching
xbias_off ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_n pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
xpref_d pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/8 of a load source
xpref_off pbias pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input bias and cascode gate
* A 1/15 replica of an input side sets the gate bias, so the tail keeps about
* 0.35 V at every corner. The cascode gate sits 0.26 V above it.
xrep_src vcas pbias vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xrep_cas vcas vcm_in vss sky130_fd_pr__res_high_po w=0.69 l=55 $ 26 kohm
xrep_in vcm_in vcm_in rep_s vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.5 ad=0.77 as=0.77 pd=5.92 ps=5.92 $ 1/15 of an input device
xrep_deg rep_s rep_t vss sky130_fd_pr__res_high_po w=0.69 l=3 $ 15 times the degeneration
xrep_tail rep_t vss vss sky130_fd_pr__res_high_po w=0.69 l=75 $ 36 kohm, the tail headroom
xrep_off vcas pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input coupling, 0.2 MHz
xcc_p gate_p inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 95% of LP reaches the pair
xcc_n gate_n inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrb_p gate_p vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=740 $ 740 kohm
xrb_n gate_n vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=740
xpc_pn gate_p pre vcm_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_pp gate_p pre_n vcm_in vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_nn gate_n pre vcm_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_np gate_n pre_n vcm_in vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1: fast linear pair
* The main sine and the replica's triangle must cross alike, so the output
* pole sits near 0.6 GHz, with resistor loads only to keep the node light.
xin_p casc_n gate_p src_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 20 um2
xin_n casc_p gate_n src_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdeg_p src_p tail1 vss sky130_fd_pr__res_high_po w=5.73 l=1.6 $ about 100 ohm, keeps the pair symmetric
xdeg_n src_n tail1 vss sky130_fd_pr__res_high_po w=5.73 l=1.6
xcasc_p out1_n vcas casc_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ hides the pair's Miller capacitance from LP
xcasc_n out1_p vcas casc_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xload1_p vdda out1_p vss sky130_fd_pr__res_high_po w=2.85 l=20.6 $ 2.4 kohm
xload1_n vdda out1_n vss sky130_fd_pr__res_high_po w=2.85 l=20.6
xtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=136 l=1 nf=34 ad=19.72 as=20.88 pd=145.86 ps=154.44 $ 340 uA, 34 units

* interstage coupling, 0.2 MHz
* Stage 1 stays linear over the tuning swing, so this coupling removes the
* offset of the input pair and stage 1, and stage 2 sets the offset.
xcc2_p gate2_p out1_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcc2_n gate2_n out1_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrb2_p gate2_p vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=740
xrb2_n gate2_n vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=740
xpc2_pn gate2_p pre vcm_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2_pp gate2_p pre_n vcm_in vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2_nn gate2_n pre vcm_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2_np gate2_n pre_n vcm_in vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2: the offset-setting pair, degenerated
* Degenerated, it stays out of hard switching at the crossing and shows stage
* 1 a small, bootstrapped input capacitance.
xin2_p casc2_n gate2_p src2_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 20 um2, 1.3 mV pair offset
xin2_n casc2_p gate2_n src2_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdeg2_p src2_p tail2 vss sky130_fd_pr__res_high_po w=2.85 l=8.5 $ 1 kohm
xdeg2_n src2_n tail2 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
xcasc2_p out2_n vcas casc2_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ keeps the pair's Miller capacitance off stage 1
xcasc2_n out2_p vcas casc2_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xload2_p vdda out2_p vss sky130_fd_pr__res_high_po w=2.85 l=51 $ 6 kohm
xload2_n vdda out2_n vss sky130_fd_pr__res_high_po w=2.85 l=51
xtail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 120 uA

* stage 3
xin3_p out3_n out2_p tail3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 um2, its offset divides by stage 2 gain of 2.6
xin3_n out3_p out2_n tail3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload3_p vdda out3_p vss sky130_fd_pr__res_high_po w=1.41 l=51 $ 12 kohm, drops the output to 1.3 V for stage 4
xload3_n vdda out3_n vss sky130_fd_pr__res_high_po w=1.41 l=51
xtail3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 80 uA

* output stage, on only while tuning
* A mirror-loaded pair slews its output with the same current both ways, so its
* edges do not depend on how the rising and falling mirrors match. Off, both
* ends of the pair sit at VDDA, so no current flows, and the NOR holds OUT low.
xin4_p mirror out3_p tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin4_n single out3_n tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir_d mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide for headroom above the pair
xmir_o single mirror vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtail4 tail4s ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 80 uA
xtail4_sw tail4 out_on tail4s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir_off mirror out_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsingle_off single out_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The first inverter has a strong PMOS, so it switches near 1.2 V, the middle of
* the stage-4 swing.
xinv1_en inv1_s out_off vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cuts the leakage path while off
xinv1_p single_n single inv1_s vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1_n single_n single vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_pa nor_x out_off vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one buf_2 input
xnor_pb out single_n nor_x vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_na out single_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_nb out out_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_out1_p out1_p vss 5f
cw_out1_n out1_n vss 5f
cw_gate2_p gate2_p vss 5f
cw_gate2_n gate2_n vss 5f
cw_out2_p out2_p vss 5f
cw_out2_n out2_n vss 5f
cw_out3_p out3_p vss 5f
cw_out3_n out3_n vss 5f
cw_out out vss 5f

.ends rodqf_comparator
