* RODQF analog top: filter, tuning paths, DACs, bias and the phase flip-flop

.subckt rodqf_analog vdda vss vddd inp inn outp outn iref ref_lo ref_hi ref_lo_m45 ref_hi_m135
+ pd tuning sel f0 f1 f2 f3 f4 f5 f6 q0 q1 q2 q3 q4 q5 q6 phase

* bias and control voltages
xbias iref pd vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vdda vss rodqf_bias
xdacf f0 f1 f2 f3 f4 f5 f6 pd ib_dacf vcmref vf qref vdda vss rodqf_dac
xdacq q0 q1 q2 q3 q4 q5 q6 pd ib_dacq qref vcmref vq vdda vss rodqf_dac_q

* signal path
xinmain inp inn ref_lo ref_hi sel tuning pd ib_spare vcmref xp xn vdda vss rodqf_input
xcore xp xn outp outn lpp lpn vf vq vcmref varef ib_core pd vdda vss rodqf_core

* phase detector paths
xinrep vss vss ref_lo_m45 ref_hi_m135 sel tuning pd ib_spare vcmref rxp rxn vdda vss rodqf_input
xcmpmain lpp lpn main_out tuning pd ib_cmpm vdda vss rodqf_comparator
xcmprep rxp rxn rep_out tuning pd ib_cmpr vdda vss rodqf_comparator
xbufmain main_out vss vss vddd vddd dff_d sky130_fd_sc_hd__buf_2
xbufrep rep_out vss vss vddd vddd clk_early sky130_fd_sc_hd__buf_2
* the CLK-path delay matches the flip-flop's own decision offset
xdelay clk_early vss vss vddd vddd dff_clk sky130_fd_sc_hd__buf_1
xdff dff_clk dff_d vss vss vddd vddd phase sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cw_vf vf vss 20f
cw_vq vq vss 20f
cw_lpp lpp vss 15f
cw_lpn lpn vss 15f
cw_main main_out vss 5f
cw_rep rep_out vss 5f
cw_d dff_d vss 3f
cw_clk dff_clk vss 3f
.ends rodqf_analog
