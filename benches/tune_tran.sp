RODQF tune bench, transient: the macro locks with the controller in d_cosim

.include fixture.sp

* references: 50% squares from kit buffers, -45 and -135 degree copies
.param period_lo = {1/38.05e6}
.param period_hi = {1/42.05e6}
.param edge = 100p
* Only REF_LO is needed before the first window (2.1 us after reset), so the other
* three start a whole number of their periods late (1.9 us), which saves CPU time.
.param late_lo = {72*period_lo}
.param late_hi = {80*period_hi}
vsrclo srclo 0 pulse(0 {vdd_digital} {period_lo/2} {edge} {edge} {period_lo/2-edge} {period_lo})
vsrchi srchi 0 pulse(0 {vdd_digital} {late_hi+period_hi/2} {edge} {edge} {period_hi/2-edge} {period_hi})
vsrclo45 srclo45 0 pulse(0 {vdd_digital} {late_lo+period_lo/2+period_lo/8} {edge} {edge} {period_lo/2-edge} {period_lo})
vsrchi135 srchi135 0 pulse(0 {vdd_digital} {late_hi+period_hi/2+3*period_hi/8} {edge} {edge} {period_hi/2-edge} {period_hi})
xreflo srclo 0 0 vbench vbench ref_lo sky130_fd_sc_hd__buf_4
xrefhi srchi 0 0 vbench vbench ref_hi sky130_fd_sc_hd__buf_4
xreflo45 srclo45 0 0 vbench vbench ref_lo_m45 sky130_fd_sc_hd__buf_4
xrefhi135 srchi135 0 0 vbench vbench ref_hi_m135 sky130_fd_sc_hd__buf_4

* pins: PD and RESET_N released at 20 ns, TUNE rises at 100 ns
* The run starts in power-down and wakes as the macro does. From PD low the
* operating point at four of the five corners was a false solution of true
* gmin stepping (at ss_cold VF 0.48 V against 1.24 V, VCMREF 47 mV low), and
* the filter then drifted for several microseconds while the loop followed it.
vpdsrc pdsrc 0 pwl(0 {vdd_digital} 20n {vdd_digital} 20.1n 0)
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

* code bits: from the controller, or held at fixed codes for a tolerance check
.include code_bits.inc

* time in us as a node, for the stop condition
vclock clock_us 0 pwl(0 0 100u 100)

.control
set num_threads=1
option klu bypass=1
* @SETTINGS@
save v(lock) v(sel) v(tuning) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
save v(xdut.lpp) v(xdut.lpn) v(xdut.xp) v(xdut.xn) v(clock_us) i(vvdda) i(vvddd)

* run to LOCK, then on through one more update's windows at the held codes
if stop_at_lock = 1
  stop when v(lock) > 0.8
end
tran 0.25n $&stop_time 0 $&max_step
let last = length(time) - 1
let lock_end = v(lock)[last] * stop_at_lock
if lock_end gt 0.8
  let lock_seen_us = time[last] * 1e6
  let extra = lock_seen_us + 0.83
  echo "lock_seen_us = $&lock_seen_us"
  delete all
  stop when v(clock_us) > $&extra
  resume
end
let lp = v(xdut.lpp) - v(xdut.lpn)
let xp = v(xdut.xp) - v(xdut.xn)
let idda = i(vvdda)
let iddd = i(vvddd)
wrdata tran.dat v(lock) v(sel) v(tuning) lp xp idda iddd
let fsum = v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6)
let qsum = v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5) + 64*v(q6)
wrdata codes.dat fsum qsum

* time points, rejected steps, iterations and where the time went, for tran.log
rusage all
.endc
.end
