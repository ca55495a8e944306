RODQF phase error of the comparator and replica paths at 42.05 MHz

* LP is a 90 mV differential sine whose phase slides 0.3 degrees a cycle through
* the decision. flip.dat holds the LP phase against the XP fundamental and the
* flip-flop output at each sample of the slide.
.param fref=42.05e6 period={1/fref}
.param lp_gain=1.42 phase_start=-276 phase_rate=0.3 slide_start=0.3u

* supplies, bias and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vsense_cmp vdda vdda_cmp 0
vsense_in vdda vdda_in 0
ibias_main vdda ib_main 10u
ibias_rep vdda ib_rep 10u
vvcm vcm_source 0 0.9
rvcm vcm_source vcmref 1k
vtune tuning 0 pwl(0 0 1n 0 1.1n {vdd_digital})
vref_hi ref_hi_source 0 pulse(0 {vdd_digital} 0 100p 100p {period/2-100p} {period})
vref_135 ref_135_source 0 pulse(0 {vdd_digital} {0.375*period} 100p 100p {period/2-100p} {period})
xbuf_hi ref_hi_source 0 0 vddd vddd ref_hi sky130_fd_sc_hd__buf_4
xbuf_135 ref_135_source 0 0 vddd vddd ref_hi_m135 sky130_fd_sc_hd__buf_4

* main input network into Gin, IF input quiet behind 200 ohm
vif_p if_p 0 0
vif_n if_n 0 0
rif_p if_p inp 100
rif_n if_n inn 100
xinmain inp inn 0 ref_hi vddd tuning 0 vcmref xp xn vdda_in 0 rodqf_input
vvf vf 0 1.2
vgin_out gin_out 0 0.9
vvaref varef 0 {vdd-1.2}
xgin xp xn gin_out gin_out vf gin_a gin_a varef 0 vdda 0 rodqf_ota_in

* LP node behind its own impedance (1/gm and the node capacitance)
blp_p lp_source_p 0 v = 0.9 + 0.045*lp_gain*min(time/100n, 1)*cos(2*pi*fref*time + pi/180*(phase_start + phase_rate*fref*max(time - slide_start, 0)))
blp_n lp_source_n 0 v = 0.9 - 0.045*lp_gain*min(time/100n, 1)*cos(2*pi*fref*time + pi/180*(phase_start + phase_rate*fref*max(time - slide_start, 0)))
vlp_ac_p lp_source_p lp_ac_p dc 0 ac 0.5
vlp_ac_n lp_source_n lp_ac_n dc 0 ac -0.5
rlp_p lp_ac_p lpp 3.3k
rlp_n lp_ac_n lpn 3.3k
clp_p lpp 0 1.1p
clp_n lpn 0 1.1p

* main path into D
xcmpmain lpp lpn main_out tuning 0 ib_main vdda_cmp 0 rodqf_comparator
xbufmain main_out 0 0 vddd vddd dff_d sky130_fd_sc_hd__buf_2

* replica path into CLK
xinrep 0 0 0 ref_hi_m135 vddd tuning 0 vcmref rxp rxn vdda 0 rodqf_input
xcmprep rxp rxn rep_out tuning 0 ib_rep vdda 0 rodqf_comparator
xbufrep rep_out 0 0 vddd vddd clk_early sky130_fd_sc_hd__buf_2
xdelay clk_early 0 0 vddd vddd dff_clk sky130_fd_sc_hd__buf_1
xdff dff_clk dff_d 0 0 vddd vddd phase sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cw_main main_out 0 5f
cw_rep rep_out 0 5f
cw_d dff_d 0 3f
cw_clk dff_clk 0 3f
cw_q phase 0 3f

.control
set num_threads=1
option klu

* first-stage bandwidth at the operating point
ac dec 40 10e6 20e9
let stage1 = mag((v(xcmpmain.out1_p) - v(xcmpmain.out1_n))/(v(xcmpmain.gate_p) - v(xcmpmain.gate_n)))
meas ac stage1_42 find stage1 at=42e6
let stage1_rel = stage1/stage1_42
meas ac stage1_3db when stage1_rel=0.7071 fall=1
let first_stage_ghz = stage1_3db/1e9
echo "first_stage_ghz = $&first_stage_ghz"

* 500 samples a period, so that every DFT window is exactly one period
let step = 1/42.05e6/500
let max_step = 2*step
tran $&step 1.3u 0 $&max_step

meas tran cmp_current avg i(vsense_cmp) from=0.3u to=1.3u
meas tran in_current avg i(vsense_in) from=0.3u to=1.3u
let comparator_ma = cmp_current*1e3
let input_ma = in_current*1e3
echo "comparator_ma = $&comparator_ma"
echo "input_ma = $&input_ma"

linearize v(lpp) v(lpn) v(xp) v(xn) v(phase) v(xcmpmain.out3_p) v(xcmpmain.out3_n)
set sampled_plot = $curplot
let fref = 42.05e6
let period = 1/fref
let step = period/500
let omega = 2*pi*fref
let lp = v(lpp) - v(lpn)
let xd = v(xp) - v(xn)
let lp_cos = integ(lp*cos(omega*time))
let lp_sin = integ(lp*sin(omega*time))
let xp_cos = integ(xd*cos(omega*time))
let xp_sin = integ(xd*sin(omega*time))

* XP fundamental over the 40 whole periods of the slide
let first = floor(0.3e-6/step + 0.5)
let last = first + 40*500
let xp_re = xp_cos[last] - xp_cos[first]
let xp_im = xp_sin[last] - xp_sin[first]
let xp_phase = ph(xp_re - j(xp_im))
let xp_mv = 1e3*mag(xp_re - j(xp_im))*2/(40*period)
echo "xp_mv = $&xp_mv"

* LP phase over one period centred on each sample
let lo = first + 250
let hi = last - 250
let lp_re = lp_cos[lo+250,hi+250] - lp_cos[lo-250,hi-250]
let lp_im = lp_sin[lo+250,hi+250] - lp_sin[lo-250,hi-250]
let lp_mv_each = 1e3*mag(lp_re - j(lp_im))*2/period
let lp_mv = mean(lp_mv_each)
echo "lp_mv = $&lp_mv"
let difference = (ph(lp_re - j(lp_im)) - xp_phase)*180/pi
let phase_window = difference - 360*floor((difference + 180)/360)
let q_window = v(phase)[lo,hi]
let t_window = time[lo,hi]

* main comparator offset from the duty cycle of its last linear stage
let stage3 = v(xcmpmain.out3_p) - v(xcmpmain.out3_n)
let high = stage3[first,last-1] gt 0
let duty = mean(high)
let offset_mv = -lp_mv*sin(pi*(duty - 0.5))
echo "offset_mv = $&offset_mv"

setplot new
let time_window = {$sampled_plot}.t_window
let phase_deg = {$sampled_plot}.phase_window
let phase = {$sampled_plot}.q_window
setscale time_window
wrdata flip.dat phase_deg phase
.endc
.end
