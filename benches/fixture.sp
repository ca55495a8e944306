* RODQF bench fixture: supplies, IREF, the macro and its output load

vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vdd_digital}
vbench vbench 0 dc {vdd_digital}

* IREF: exactly 10 uA into the pin, from a cascoded source whose own 1 pF is its only shunt
iiref 0 iref dc 10u
ciref iref 0 1p

xdut vdda 0 vddd inp inn outp outn iref ref_lo ref_hi ref_lo_m45 ref_hi_m135
+ pd tuning sel f0 f1 f2 f3 f4 f5 f6 q0 q1 q2 q3 q4 q5 q6 phase rodqf_analog

* next stage: 50 fF per side (the core's own benches place a Gin-sized gate pair beside it)
cloadp outp 0 50f
cloadn outn 0 50f
