RODQF tune bench, transient: the macro locks with the controller in d_cosim

.include fixture.sp

* references: 50% squares from kit buffers, -45 and -135 degree copies
.param period_lo = {1/38.05e6}
.param period_hi = {1/42.05e6}
.param edge = 100p
vsrclo srclo 0 pulse(0 {vdd_digital} {period_lo/2} {edge} {edge} {period_lo/2-edge} {period_lo})
vsrchi srchi 0 pulse(0 {vdd_digital} {period_hi/2} {edge} {edge} {period_hi/2-edge} {period_hi})
vsrclo45 srclo45 0 pulse(0 {vdd_digital} {period_lo/2+period_lo/8} {edge} {edge} {period_lo/2-edge} {period_lo})
vsrchi135 srchi135 0 pulse(0 {vdd_digital} {period_hi/2+3*period_hi/8} {edge} {edge} {period_hi/2-edge} {period_hi})
xreflo srclo 0 0 vbench vbench ref_lo sky130_fd_sc_hd__buf_4
xrefhi srchi 0 0 vbench vbench ref_hi sky130_fd_sc_hd__buf_4
xreflo45 srclo45 0 0 vbench vbench ref_lo_m45 sky130_fd_sc_hd__buf_4
xrefhi135 srchi135 0 0 vbench vbench ref_hi_m135 sky130_fd_sc_hd__buf_4

* pins: PD low, RESET_N released at 20 ns, TUNE rises at 100 ns
vpdsrc pdsrc 0 dc 0
xpd pdsrc 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
vreset reset_n 0 pwl(0 0 20n 0 20.1n {vdd_digital})
vtune tune 0 pwl(0 0 100n 0 100.1n {vdd_digital})

* IF input idle: the 200 ohm source terminates the input
rifp inp 0 100
rifn inn 0 100

* controller
.model ctrl_model d_cosim simulation="ivlng" sim_args=["rodqf_ctrl.vvp"]
.model to_logic adc_bridge(in_low={vdd_digital/2} in_high={vdd_digital/2} rise_delay=1p fall_delay=1p)
.model to_volts dac_bridge(out_low=0 out_high={vdd_digital} out_undef=0 input_load=1f t_rise=50p t_fall=50p)
aread [ref_lo reset_n pd tune phase] [d_ref_lo d_reset_n d_pd d_tune d_phase] to_logic
actrl [d_ref_lo d_reset_n d_pd d_tune d_phase]
+ [d_sel d_tuning d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_lock] ctrl_model
adrive [d_sel d_tuning d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_lock]
+ [c_sel c_tuning c_f0 c_f1 c_f2 c_f3 c_f4 c_f5 c_f6 c_q0 c_q1 c_q2 c_q3 c_q4 c_q5 c_q6 lock] to_volts

* the controller's output cells drive the macro's control pins
xbsel c_sel 0 0 vddd vddd sel sky130_fd_sc_hd__buf_2
xbtuning c_tuning 0 0 vddd vddd tuning sky130_fd_sc_hd__buf_2
xbf0 c_f0 0 0 vddd vddd f0 sky130_fd_sc_hd__buf_2
xbf1 c_f1 0 0 vddd vddd f1 sky130_fd_sc_hd__buf_2
xbf2 c_f2 0 0 vddd vddd f2 sky130_fd_sc_hd__buf_2
xbf3 c_f3 0 0 vddd vddd f3 sky130_fd_sc_hd__buf_2
xbf4 c_f4 0 0 vddd vddd f4 sky130_fd_sc_hd__buf_2
xbf5 c_f5 0 0 vddd vddd f5 sky130_fd_sc_hd__buf_2
xbf6 c_f6 0 0 vddd vddd f6 sky130_fd_sc_hd__buf_2
xbq0 c_q0 0 0 vddd vddd q0 sky130_fd_sc_hd__buf_2
xbq1 c_q1 0 0 vddd vddd q1 sky130_fd_sc_hd__buf_2
xbq2 c_q2 0 0 vddd vddd q2 sky130_fd_sc_hd__buf_2
xbq3 c_q3 0 0 vddd vddd q3 sky130_fd_sc_hd__buf_2
xbq4 c_q4 0 0 vddd vddd q4 sky130_fd_sc_hd__buf_2
xbq5 c_q5 0 0 vddd vddd q5 sky130_fd_sc_hd__buf_2
xbq6 c_q6 0 0 vddd vddd q6 sky130_fd_sc_hd__buf_2

* time in us as a node, for the stop condition
vclock clock_us 0 pwl(0 0 100u 100)

.control
set num_threads=1
* @SETTINGS@
save v(lock) v(sel) v(tuning) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
save v(xdut.lpp) v(xdut.lpn) v(xdut.xp) v(xdut.xn) v(clock_us) i(vvdda) i(vvddd)

* run to LOCK, then on through one more update's windows at the held codes
stop when v(lock) > 0.8
tran 0.1n $&stop_time 0 50p
if v(lock)[length(time) - 1] > 0.8
  let extra = time[length(time) - 1] * 1e6 + 0.83
  echo "lock_seen_us = $&time[length(time) - 1]"
  delete all
  stop when v(clock_us) > $&extra
  resume
end
linearize 0.25n
wrdata tran.dat v(lock) v(sel) v(tuning) v(xdut.lpp)-v(xdut.lpn) v(xdut.xp)-v(xdut.xn) i(vvdda) i(vvddd)
let fsum = v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6)
let qsum = v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5) + 64*v(q6)
wrdata codes.dat fsum qsum
.endc
.end
