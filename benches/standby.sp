RODQF power-down current: PD high, references and IF running, IREF off

.include ../circuits/analog.spice

vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vdd_digital}
vbench vbench 0 dc {vdd_digital}

* IREF off: its source stays connected and delivers nothing
iiref 0 iref dc 0
ciref iref 0 1p

xdut vdda 0 vddd inp inn outp outn iref ref_lo ref_hi ref_lo_m45 ref_hi_m135
+ pd tuning sel f0 f1 f2 f3 f4 f5 f6 q0 q1 q2 q3 q4 q5 q6 phase rodqf_analog
cloadp outp 0 50f
cloadn outn 0 50f

* codes held at 64, PD high, tuning off
vf0 f0 0 dc 0
vf1 f1 0 dc 0
vf2 f2 0 dc 0
vf3 f3 0 dc 0
vf4 f4 0 dc 0
vf5 f5 0 dc 0
vf6 f6 0 dc {vdd_digital}
vq0 q0 0 dc 0
vq1 q1 0 dc 0
vq2 q2 0 dc 0
vq3 q3 0 dc 0
vq4 q4 0 dc 0
vq5 q5 0 dc 0
vq6 q6 0 dc {vdd_digital}
vpd pd 0 dc {vdd_digital}
vtuning tuning 0 dc 0
vsel sel 0 dc 0

* references running through kit buffers
.param period_lo = {1/38.05e6}
.param period_hi = {1/42.05e6}
vsrclo srclo 0 pulse(0 {vdd_digital} {period_lo/2} 100p 100p {period_lo/2-100p} {period_lo})
vsrchi srchi 0 pulse(0 {vdd_digital} {period_hi/2} 100p 100p {period_hi/2-100p} {period_hi})
vsrclo45 srclo45 0 pulse(0 {vdd_digital} {period_lo*5/8} 100p 100p {period_lo/2-100p} {period_lo})
vsrchi135 srchi135 0 pulse(0 {vdd_digital} {period_hi*7/8} 100p 100p {period_hi/2-100p} {period_hi})
xreflo srclo 0 0 vbench vbench ref_lo sky130_fd_sc_hd__buf_4
xrefhi srchi 0 0 vbench vbench ref_hi sky130_fd_sc_hd__buf_4
xreflo45 srclo45 0 0 vbench vbench ref_lo_m45 sky130_fd_sc_hd__buf_4
xrefhi135 srchi135 0 0 vbench vbench ref_hi_m135 sky130_fd_sc_hd__buf_4

* IF running: 40 MHz, 100 mV peak differential from 200 ohm
vifp if_p 0 sin(0 50m 40e6)
vifn if_n 0 sin(0 -50m 40e6)
rifp if_p inp 100
rifn if_n inn 100

.control
set num_threads=1
option klu bypass=1
save i(vvdda)
tran 0.1n 1u 0 100p
meas tran idda avg i(vvdda) from=0.5u to=1u
let current_ua = -idda * 1e6
echo "current_ua = $&current_ua"
.endc
.end
