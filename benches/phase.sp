RODQF phase error of the comparator and replica paths at 42.05 MHz

* A first run measures the main XP fundamental and the LP node's own transfer.
* The second drives LP at the tuned filter's 0.673 of that XP and slides its
* phase 0.3 degrees a cycle from -135 - slide/2 to -135 + slide/2 against XP.
* flip.dat holds the LP phase against the XP fundamental and the flip-flop
* output at each sample of the slide.
.param fref=42.05e6 period={1/fref}
.param lp_amp=0.09 lp_shift=0 phase_rate=0.3 slide_start=0.5u

* supplies, IREF and the bias block
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vsense_cmp vdda vdda_cmp 0
vsense_in vdda vdda_in 0
iiref 0 iref dc 10u
ciref iref 0 1p
xbias iref 0 vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vdda 0 rodqf_bias
xlcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacf ib_dacf ib_dacf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacq ib_dacq ib_dacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* references through kit buffers, SEL high
vref_hi ref_hi_source 0 pulse(0 {vdd_digital} 0 100p 100p {period/2-100p} {period})
vref_135 ref_135_source 0 pulse(0 {vdd_digital} {0.375*period} 100p 100p {period/2-100p} {period})
xbuf_hi ref_hi_source 0 0 vddd vddd ref_hi sky130_fd_sc_hd__buf_4
xbuf_135 ref_135_source 0 0 vddd vddd ref_hi_m135 sky130_fd_sc_hd__buf_4
vsel sel 0 {vdd_digital}

vtune tuning 0 pwl(0 0 1n 0 1.1n {vdd_digital})

* main input network into Gin, IF input quiet behind 200 ohm
rif_p inp 0 100
rif_n inn 0 100
xinmain inp inn 0 ref_hi sel tuning 0 ib_spare vcmref xp xn vdda_in 0 rodqf_input
vvf vf 0 1.2
vgin_out gin_out 0 0.9
vvaref varef 0 {vdd-1.2}
xgin xp xn gin_out gin_out vf gin_a gin_a varef 0 vdda 0 rodqf_ota_in

* LP node behind its own impedance (1/gm and the node capacitance)
blp_p lp_source_p 0 v = 0.9 + 0.5*lp_amp*(0.5 - 0.5*cos(pi*min(time/200n, 1)))*cos(2*pi*fref*time + lp_shift + pi/180*phase_rate*fref*max(time - slide_start, 0))
blp_n lp_source_n 0 v = 0.9 - 0.5*lp_amp*(0.5 - 0.5*cos(pi*min(time/200n, 1)))*cos(2*pi*fref*time + lp_shift + pi/180*phase_rate*fref*max(time - slide_start, 0))
rlp_p lp_source_p lpp 3.3k
rlp_n lp_source_n lpn 3.3k
clp_p lpp 0 1.1p
clp_n lpn 0 1.1p

* main path into D
xcmpmain lpp lpn main_out tuning 0 ib_cmpm vdda_cmp 0 rodqf_comparator
xbufmain main_out 0 0 vddd vddd dff_d sky130_fd_sc_hd__buf_2

* replica path into CLK
xinrep 0 0 0 ref_hi_m135 sel tuning 0 ib_spare vcmref rxp rxn vdda 0 rodqf_input
xcmprep rxp rxn rep_out tuning 0 ib_cmpr vdda 0 rodqf_comparator
xbufrep rep_out 0 0 vddd vddd clk_early sky130_fd_sc_hd__buf_2
xdelay clk_early 0 0 vddd vddd dff_clk sky130_fd_sc_hd__buf_1
xdff dff_clk dff_d 0 0 vddd vddd phase sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cw_lpp lpp 0 15f
cw_lpn lpn 0 15f
cw_main main_out 0 5f
cw_rep rep_out 0 5f
cw_d dff_d 0 3f
cw_clk dff_clk 0 3f
cw_q phase 0 3f

.control
set num_threads=1
option klu

* first run: the XP fundamental and the LP node's transfer after the fade-in
* Both runs keep the 95.1 ps step limit. At twice that PHASE flips 1.5 degrees later at tt, and any change
* to the numerics, even the solver, can move the flip by one cycle of the slide (0.3 degree).
save v(xp) v(xn) v(lpp) v(lpn)
tran 47.56p 0.595u 0 95.1p
linearize v(xp) v(xn) v(lpp) v(lpn)
let omega = 2*pi*42.05e6
let last = length(time) - 1
let first = last - 10*500
let t = time[first,last-1]
let xd = v(xp)[first,last-1] - v(xn)[first,last-1]
let lp = v(lpp)[first,last-1] - v(lpn)[first,last-1]
let xp_phasor = mean(xd*cos(omega*t)) - j(mean(xd*sin(omega*t)))
let node_phasor = (mean(lp*cos(omega*t)) - j(mean(lp*sin(omega*t))))/0.045
let xp_first_mv = 2e3*mag(xp_phasor)
let source_amp = 0.673*2*mag(xp_phasor)/mag(node_phasor)
let source_shift = ph(xp_phasor) - ph(node_phasor) - pi/180*(135 + 8)
echo "xp_first_mv = $&xp_first_mv"
set source_amp = "$&source_amp"
set source_shift = "$&source_shift"

* second run: LP at 0.673 of XP, sliding 16 degrees
alterparam lp_amp = $source_amp
alterparam lp_shift = $source_shift
reset
save v(xp) v(xn) v(lpp) v(lpn) v(phase) v(xcmpmain.out3_p) v(xcmpmain.out3_n) v(xcmprep.out3_p) v(xcmprep.out3_n) v(rxp) v(rxn) v(xcmprep.gate_p) v(xcmprep.gate_n) i(vsense_cmp) i(vsense_in)
tran 47.56p 1.77u 0 95.1p

meas tran cmp_current avg i(vsense_cmp) from=0.5u to=1.75u
meas tran in_current avg i(vsense_in) from=0.5u to=1.75u
let comparator_ma = cmp_current*1e3
let input_ma = in_current*1e3
echo "comparator_ma = $&comparator_ma"
echo "input_ma = $&input_ma"

linearize v(lpp) v(lpn) v(xp) v(xn) v(phase) v(xcmpmain.out3_p) v(xcmpmain.out3_n) v(xcmprep.out3_p) v(xcmprep.out3_n) v(rxp) v(rxn) v(xcmprep.gate_p) v(xcmprep.gate_n)
set sampled_plot = $curplot
let fref = 42.05e6
let period = 1/fref
let omega = 2*pi*fref
let lp = v(lpp) - v(lpn)
let xd = v(xp) - v(xn)
let lp_cos = integ(lp*cos(omega*time))
let lp_sin = integ(lp*sin(omega*time))
let xp_cos = integ(xd*cos(omega*time))
let xp_sin = integ(xd*sin(omega*time))

* XP fundamental over the 53 whole periods of the slide
let first = floor(0.5e-6/(period/500) + 0.5)
let last = first + 53*500
let xp_re = xp_cos[last] - xp_cos[first]
let xp_im = xp_sin[last] - xp_sin[first]
let xp_phase = ph(xp_re - j(xp_im))
let xp_mv = 1e3*mag(xp_re - j(xp_im))*2/(53*period)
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
let slide_from = phase_window[0]
let slide_to = phase_window[length(phase_window) - 1]
echo "slide_from_deg = $&slide_from"
echo "slide_to_deg = $&slide_to"

* main comparator offset from the duty cycle of its last linear stage
let stage3 = v(xcmpmain.out3_p) - v(xcmpmain.out3_n)
let high = stage3[first,last-1] gt 0
let duty = mean(high)
let offset_mv = -lp_mv*sin(pi*(duty - 0.5))
echo "offset_mv = $&offset_mv"

* replica comparator's duty on the triangle, as a time shift of its crossings
let stage3_rep = v(xcmprep.out3_p) - v(xcmprep.out3_n)
let high_rep = stage3_rep[first,last-1] gt 0
let replica_duty_ps = (mean(high_rep) - 0.5)*period*1e12
echo "replica_duty_ps = $&replica_duty_ps"

* replica input: the duty of XP at the replica and the DC left at its gate
let rx_d = v(rxp) - v(rxn)
let rg_d = v(xcmprep.gate_p) - v(xcmprep.gate_n)
let d1 = (mean(rx_d[first,last-1] gt 0) - 0.5)*period*1e12
let rx_mean = 1e3*mean(rx_d[first,last-1])
let rg_mean = 1e3*mean(rg_d[first,last-1])
echo "replica_xp_duty_ps = $&d1"
echo "replica_xp_dc_mv = $&rx_mean"
echo "replica_gate_dc_mv = $&rg_mean"

setplot new
let time_window = {$sampled_plot}.t_window
let phase_deg = {$sampled_plot}.phase_window
let phase = {$sampled_plot}.q_window
setscale time_window
wrdata flip.dat phase_deg phase
.endc
.end
