RODQF phase paths with the same sine in both: delay skew apart from waveform error

* Both comparators see a 90 mV sine behind the LP node's impedance, faded in
* over 200 ns so that no step reaches the AC couplings. The
* replica's stays put, the main one slides 0.3 degrees a cycle from -8 to +8
* degrees against it, so the flip point is the skew of the two paths alone.
.param fref=42.05e6 period={1/fref} lp_amp=0.09 phase_rate=0.3 slide_start=0.35u

* supplies, IREF and the bias block
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
iiref 0 iref dc 10u
ciref iref 0 1p
xbias iref 0 vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vdda 0 rodqf_bias
xlcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacf ib_dacf ib_dacf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacq ib_dacq ib_dacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vtune tuning 0 pwl(0 0 1n 0 1.1n {vdd_digital})

* two sines, each behind 3.3 kohm and 1.1 pF a side, the main one sliding
bmain_p main_source_p 0 v = 0.9 + 0.5*lp_amp*(0.5 - 0.5*cos(pi*min(time/200n, 1)))*cos(2*pi*fref*time + pi/180*(-8 + phase_rate*fref*max(time - slide_start, 0)))
bmain_n main_source_n 0 v = 0.9 - 0.5*lp_amp*(0.5 - 0.5*cos(pi*min(time/200n, 1)))*cos(2*pi*fref*time + pi/180*(-8 + phase_rate*fref*max(time - slide_start, 0)))
brep_p rep_source_p 0 v = 0.9 + 0.5*lp_amp*(0.5 - 0.5*cos(pi*min(time/200n, 1)))*cos(2*pi*fref*time)
brep_n rep_source_n 0 v = 0.9 - 0.5*lp_amp*(0.5 - 0.5*cos(pi*min(time/200n, 1)))*cos(2*pi*fref*time)
rmain_p main_source_p lpp 3.3k
rmain_n main_source_n lpn 3.3k
cmain_p lpp 0 1.1p
cmain_n lpn 0 1.1p
rrep_p rep_source_p rxp 3.3k
rrep_n rep_source_n rxn 3.3k
crep_p rxp 0 1.1p
crep_n rxn 0 1.1p

* the two paths as in the analog top
xcmpmain lpp lpn main_out tuning 0 ib_cmpm vdda 0 rodqf_comparator
xbufmain main_out 0 0 vddd vddd dff_d sky130_fd_sc_hd__buf_2
xcmprep rxp rxn rep_out tuning 0 ib_cmpr vdda 0 rodqf_comparator
xbufrep rep_out 0 0 vddd vddd clk_early sky130_fd_sc_hd__buf_2
xdelay clk_early 0 0 vddd vddd dff_clk sky130_fd_sc_hd__buf_1
xdff dff_clk dff_d 0 0 vddd vddd phase sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cw_lpp lpp 0 15f
cw_lpn lpn 0 15f
cw_rxp rxp 0 15f
cw_rxn rxn 0 15f
cw_main main_out 0 5f
cw_rep rep_out 0 5f
cw_d dff_d 0 3f
cw_clk dff_clk 0 3f
cw_q phase 0 3f

.control
set num_threads=1
option klu
save v(vddd) v(lpp) v(lpn) v(rxp) v(rxn) v(phase) v(main_out) v(rep_out) v(dff_d) v(clk_early)
save v(xcmpmain.out1_p) v(xcmpmain.out1_n) v(xcmpmain.out2_p) v(xcmpmain.out2_n) v(xcmpmain.out3_p) v(xcmpmain.out3_n)
save v(xcmprep.out1_p) v(xcmprep.out1_n) v(xcmprep.out2_p) v(xcmprep.out2_n) v(xcmprep.out3_p) v(xcmprep.out3_n)
tran 47.56p 1.62u 0 95.1p

* stage by stage delays of each path at the start of the slide, where the
* main sine leads by 8 degrees (528 ps) and both rise through zero
let half = 0.5*v(vddd)[0]
let m_in = v(lpp) - v(lpn)
let r_in = v(rxp) - v(rxn)
let m_1 = v(xcmpmain.out1_p) - v(xcmpmain.out1_n)
let r_1 = v(xcmprep.out1_p) - v(xcmprep.out1_n)
let m_2 = v(xcmpmain.out2_p) - v(xcmpmain.out2_n)
let r_2 = v(xcmprep.out2_p) - v(xcmprep.out2_n)
let m_3 = v(xcmpmain.out3_p) - v(xcmpmain.out3_n)
let r_3 = v(xcmprep.out3_p) - v(xcmprep.out3_n)
let m_o = v(main_out) - half
let r_o = v(rep_out) - half
let m_b = v(dff_d) - half
let r_b = v(clk_early) - half
meas tran tm_in when m_in=0 rise=1 td=0.3u
meas tran tr_in when r_in=0 rise=1 td=0.3u
meas tran tm_1 when m_1=0 cross=1 td=$&tm_in
meas tran tr_1 when r_1=0 cross=1 td=$&tr_in
meas tran tm_2 when m_2=0 cross=1 td=$&tm_in
meas tran tr_2 when r_2=0 cross=1 td=$&tr_in
meas tran tm_3 when m_3=0 cross=1 td=$&tm_in
meas tran tr_3 when r_3=0 cross=1 td=$&tr_in
meas tran tm_o when m_o=0 cross=1 td=$&tm_in
meas tran tr_o when r_o=0 cross=1 td=$&tr_in
meas tran tm_b when m_b=0 cross=1 td=$&tm_in
meas tran tr_b when r_b=0 cross=1 td=$&tr_in
let main_stage1_ps = (tm_1 - tm_in)*1e12
let rep_stage1_ps = (tr_1 - tr_in)*1e12
let main_to_out3_ps = (tm_3 - tm_in)*1e12
let rep_to_out3_ps = (tr_3 - tr_in)*1e12
let main_to_out_ps = (tm_o - tm_in)*1e12
let rep_to_out_ps = (tr_o - tr_in)*1e12
let main_to_buffer_ps = (tm_b - tm_in)*1e12
let rep_to_buffer_ps = (tr_b - tr_in)*1e12
let skew_stage1_ps = main_stage1_ps - rep_stage1_ps
let skew_stage2_ps = (tm_2 - tm_in - tr_2 + tr_in)*1e12
let skew_stage3_ps = main_to_out3_ps - rep_to_out3_ps
let skew_out_ps = main_to_out_ps - rep_to_out_ps
let skew_buffer_ps = main_to_buffer_ps - rep_to_buffer_ps
echo "main_to_out_ps = $&main_to_out_ps"
echo "rep_to_out_ps = $&rep_to_out_ps"
echo "skew_stage1_ps = $&skew_stage1_ps"
echo "skew_stage2_ps = $&skew_stage2_ps"
echo "skew_stage3_ps = $&skew_stage3_ps"
echo "skew_out_ps = $&skew_out_ps"
echo "skew_buffer_ps = $&skew_buffer_ps"

* main phase against the replica sine at each sample of the slide
linearize v(lpp) v(lpn) v(rxp) v(rxn) v(phase)
set sampled_plot = $curplot
let omega = 2*pi*42.05e6
let period = 1/42.05e6
let lp = v(lpp) - v(lpn)
let rp = v(rxp) - v(rxn)
let lp_cos = integ(lp*cos(omega*time))
let lp_sin = integ(lp*sin(omega*time))
let rp_cos = integ(rp*cos(omega*time))
let rp_sin = integ(rp*sin(omega*time))
let first = floor(0.35e-6/(period/500) + 0.5)
let last = first + 53*500
let rp_phase = ph((rp_cos[last] - rp_cos[first]) - j(rp_sin[last] - rp_sin[first]))
let lo = first + 250
let hi = last - 250
let lp_re = lp_cos[lo+250,hi+250] - lp_cos[lo-250,hi-250]
let lp_im = lp_sin[lo+250,hi+250] - lp_sin[lo-250,hi-250]
let difference = (ph(lp_re - j(lp_im)) - rp_phase)*180/pi
let phase_window = difference - 360*floor((difference + 180)/360)
let q_window = v(phase)[lo,hi]
let t_window = time[lo,hi]
setplot new
let time_window = {$sampled_plot}.t_window
let phase_deg = {$sampled_plot}.phase_window
let phase = {$sampled_plot}.q_window
setscale time_window
wrdata flip.dat phase_deg phase
.endc
.end
