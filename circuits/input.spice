* RODQF input network: IF coupling, 0.3 V mux and tuning reference drivers

.subckt rodqf_input inp inn ref_lo ref_hi sel tuning pd vcmref xp xn vdda vss

* control levels
xtun_p tuning_n tuning vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtun_n tuning_n tuning vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_pa en_x tuning_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_pb tune_en pd en_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_na tune_en tuning_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_nb tune_en pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenn_p tune_en_n tune_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn_n tune_en_n tune_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdn_p pd_n pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn_n pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdh_p pd_hi pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdh_n pd_hi pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wake-up precharge pulse, about 0.5 us after PD falls
xtimer_r pd_n wake vss sky130_fd_pr__res_high_po w=0.35 l=230 $ 230 kohm
xtimer_c vdda wake vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF, inverted until WAKE passes 0.9 V
xpre_pa pre_x pd_hi vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_pb pre wake pre_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_na pre pd_hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_nb pre wake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpren_p pre_n pre vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren_n pre_n pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference select, ref_sel_n = not(sel ? ref_hi : ref_lo) while tuning
* Out of tuning neither reference reaches the logic, so running references
* draw nothing from VDDA. The select and pair logic has its own supply switch,
* so its short devices do not leak in power-down.
xlogic_sw vlogic pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xseln_p sel_n sel vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln_n sel_n sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhi_pa hi_x sel_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_pb use_hi tune_en_n hi_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_na use_hi sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhi_nb use_hi tune_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlo_pa lo_x sel vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_pb use_lo tune_en_n lo_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_na use_lo sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlo_nb use_lo tune_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xaoi_pa aoi_x ref_hi vlogic vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaoi_pb aoi_x use_hi vlogic vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaoi_pc ref_sel_n ref_lo aoi_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaoi_pd ref_sel_n use_lo aoi_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaoi_na ref_sel_n ref_hi aoi_hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaoi_nb aoi_hi use_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaoi_nc ref_sel_n ref_lo aoi_lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaoi_nd aoi_lo use_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential pair of the selected reference
* The N side goes through a transmission gate in place of the P side's extra
* inverter, so the two sides switch within a few ps of each other.
xsel_p ref_sel ref_sel_n vlogic vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_n ref_sel ref_sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmatch_n ref_sel_d vdda ref_sel_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmatch_p ref_sel_d vss ref_sel_n vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p_p drive_p_n ref_sel vlogic vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p_n drive_p_n ref_sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_n_p drive_n_n ref_sel_d vlogic vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n_n drive_n_n ref_sel_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gated drivers
* Off, the drivers float and the integrators rest at VDDA/2 through their
* leak resistors, which is also their average while tuning, so TUNING starts
* the references without a step.
xdrv_p_pe drv_p_u tune_en_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2.5 kohm on, small against the 57 kohm below
xdrv_p_pi drive_p drive_p_n drv_p_u vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_p_ni drive_p drive_p_n drv_p_l vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_p_ne drv_p_l tune_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_n_pe drv_n_u tune_en_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_n_pi drive_n drive_n_n drv_n_u vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_n_ni drive_n drive_n_n drv_n_l vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_n_ne drv_n_l tune_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* attenuating integrators
* The square becomes a triangle whose fundamental is 125 mV differential at XP
* (42 MHz) and whose slope matches a 90 mV LP sine. Both comparators then cross
* on ramps of the same slope, and the load on XP moves the phase little.
xint_r_p drive_p int_p vss sky130_fd_pr__res_high_po w=0.35 l=56 $ 57 kohm, 58 ns with the 1 pF below
xint_r_n drive_n int_n vss sky130_fd_pr__res_high_po w=0.35 l=56
xint_c_p int_p vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xint_c_n int_n vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xleak_p int_p vmid vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
xleak_n int_n vmid vss sky130_fd_pr__res_high_po w=0.35 l=200
xshift_p ref_p int_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, shifts the triangle down to 0.3 V
xshift_n ref_n int_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrref_p ref_p vlo vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 800 kohm, 0.2 MHz
xrref_n ref_n vlo vss sky130_fd_pr__res_high_po w=0.35 l=800
xpcref_p ref_p pre vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcref_n ref_n pre vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IF coupling
xcif_p if_p inp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF against 100 ohm, the divider loss stays under 0.3 dB
xcif_n if_n inn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xrif_p if_p vlo vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, 2 MHz
xrif_n if_n vlo vss sky130_fd_pr__res_high_po w=0.35 l=40

* 0.3 V mux
* The switches are NMOS only, since the PMOS half of a transmission gate does
* not conduct at 0.3 V.
xswif_p mux_p tune_en_n if_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 100 ohm at ss_cold
xswif_n mux_n tune_en_n if_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswref_p mux_p tune_en ref_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswref_n mux_n tune_en ref_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* coupling to XP at VCMREF, 0.2 MHz
xcout_p xp mux_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 20 times the heaviest XP load
xcout_n xn mux_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xrx_p xp vcmref vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kohm
xrx_n xn vcmref vss sky130_fd_pr__res_high_po w=0.35 l=400
xpcx_pn xp pre vcmref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcx_pp xp pre_n vcmref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcx_nn xn pre vcmref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcx_np xn pre_n vcmref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mux and integrator bias, 5 uA
xdiv_sw vtop pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiv_top vtop vmid vss sky130_fd_pr__res_high_po w=0.35 l=179 $ 180 kohm to VDDA/2
xdiv_mid vmid vlo vss sky130_fd_pr__res_high_po w=0.35 l=119 $ 120 kohm to 0.3 V
xdiv_bot vlo vss vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kohm
xdec_lo vdda vlo vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.85 pF, inverted at 0.3 V

* estimated wire loads
cw_mux_p mux_p vss 5f
cw_mux_n mux_n vss 5f
cw_ref_p ref_p vss 5f
cw_ref_n ref_n vss 5f
cw_xp xp vss 5f
cw_xn xn vss 5f

.ends rodqf_input
