* RODQF input network: IF coupling, 0.3 V mux and tuning reference drivers

.subckt rodqf_input inp inn ref_lo ref_hi sel tuning pd ibias vcmref xp xn vdda vss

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

* wake-up precharge pulse, about 0.8 us after PD falls
* XP is released at the VCMREF of that moment, and what VCMREF still rises
* afterwards reaches XP only through the 0.8 us of its coupling. At 0.5 us
* VCMREF was still 20 mV short at ss_cold.
xtimer_r pd_n wake vss sky130_fd_pr__res_high_po w=0.35 l=370 $ 370 kohm
xtimer_c vdda wake vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF, inverted until WAKE passes 0.9 V
xpre_pa pre_x pd_hi vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_pb pre_wake wake pre_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_na pre_wake pd_hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_nb pre_wake wake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tuning-start pulse, about 0.3 us after TUNING rises
* The charging currents start with TUNING and the integrators settle in about
* 0.3 us, so XP and the reference nodes are held at their bias meanwhile.
* Otherwise the settling step reaches the replica comparator through three
* couplings near 0.2 MHz and shifts its crossings for microseconds.
xstart_r tune_en start_rc vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kohm
xstart_c start_rc vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xstart_off start_rc tune_en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_n_p late_n start_rc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_n_n late_n start_rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlate_p late late_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_n late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_pa start_x tune_en_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_pb start late start_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_na start tune_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_nb start late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge while either pulse is high
xpren_pa pren_x pre_wake vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpren_pb pre_n start pren_x vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpren_na pre_n pre_wake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpren_nb pre_n start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_p pre pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_n pre pre_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
xnand_p_pa steer_p ref_sel vlogic vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p_pb steer_p tune_en vlogic vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p_na steer_p ref_sel nand_p_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p_nb nand_p_x tune_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n_pa steer_n ref_sel_d vlogic vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n_pb steer_n tune_en vlogic vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n_na steer_n ref_sel_d nand_n_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n_nb nand_n_x tune_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charging current from IREF
* IBIAS is shared with the other input network, so each diode here carries
* half of the bias output. SEL adds two units to nine at f2, so the
* triangle's fundamental, and with it LP, has about one amplitude at both
* edges. Nine units set LP near 55 mV at tt with 10 uA into IREF: at 90 mV
* the OTAs compressed enough to put the transient f0 0.63 to 0.78% below the
* AC f0, and compression goes with the square of the amplitude.
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA a unit
xdiode_off ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecouple ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the tail's drain kicks
xtail_lo tail_lo ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_hi tail_hi ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_sel tail_lo sel tail_hi vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_on tail tune_en tail_lo vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load current, half of the tail's to each side
xfeed_lo feed_lo ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed_hi feed_hi ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed_sel feed_lo sel feed_hi vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_on load_g tune_en feed_lo vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_d load_g load_g vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_off load_g tune_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current-steered integrators
* The load and tail currents match only to a few percent, so the common mode
* is held at VCMREF through the leaks. They are low, so that the differential
* DC that the load mismatch leaves stays near 1 mV and hardly moves with SEL.
xsteer_p int_p steer_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsteer_n int_n steer_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p int_p load_g vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n int_n load_g vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleak_p int_p vcmref vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kohm, 45 ns with the node
xleak_n int_n vcmref vss sky130_fd_pr__res_high_po w=0.35 l=30
xint_c_p int_p vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, with the shift path about 1.3 pF
xint_c_n int_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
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
* The precharge holds the IF nodes at 0.3 V as well. Left to their 40 kohm, they
* took the kick of the XP precharge and handed it back to XP through the 0.2 MHz
* coupling after the pulse, so that XP's common mode settled for microseconds.
xpcif_p if_p pre vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcif_n if_n pre vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* mux bias, 5 uA
xdiv_sw vtop pd vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so that the precharge divider drops under 10 mV
xdiv_top vtop vlo vss sky130_fd_pr__res_high_po w=0.35 l=298 $ 300 kohm to 0.3 V
xdiv_bot vlo vss vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kohm
* The precharge pulse adds a divider of a tenth of the resistance from the same
* switched top. The couplings load VLO with about 10 pF, and the XP precharge
* kicked it 0.15 V up, which the 50 kohm divider alone took microseconds to undo.
xboost_sw vboost pre_n vtop vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.2 kohm against 30 kohm
xboost_t1 vboost boost1 vss sky130_fd_pr__res_high_po w=0.35 l=5.9 $ five units of about 6 kohm over one
xboost_t2 boost1 boost2 vss sky130_fd_pr__res_high_po w=0.35 l=5.9
xboost_t3 boost2 boost3 vss sky130_fd_pr__res_high_po w=0.35 l=5.9
xboost_t4 boost3 boost4 vss sky130_fd_pr__res_high_po w=0.35 l=5.9
xboost_t5 boost4 vlo vss sky130_fd_pr__res_high_po w=0.35 l=5.9
xboost_b vlo boost_off vss sky130_fd_pr__res_high_po w=0.35 l=5.9
xboost_off boost_off pre vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 50 ohm, under 1% of its unit
xdec_lo vdda vlo vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.85 pF, inverted at 0.3 V

* estimated wire loads
cw_mux_p mux_p vss 5f
cw_mux_n mux_n vss 5f
cw_ref_p ref_p vss 5f
cw_ref_n ref_n vss 5f
cw_xp xp vss 5f
cw_xn xn vss 5f

.ends rodqf_input
