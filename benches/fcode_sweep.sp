RODQF FCODE sweep: f0 of the macro in normal mode at every FCODE, QCODE 64

.include ../circuits/analog.spice
.include fixture.sp

.param fcode = 0 qcode = 64
vf0 f0 0 dc {vdd_digital*(fcode-2*floor(fcode/2))}
vf1 f1 0 dc {vdd_digital*(floor(fcode/2)-2*floor(fcode/4))}
vf2 f2 0 dc {vdd_digital*(floor(fcode/4)-2*floor(fcode/8))}
vf3 f3 0 dc {vdd_digital*(floor(fcode/8)-2*floor(fcode/16))}
vf4 f4 0 dc {vdd_digital*(floor(fcode/16)-2*floor(fcode/32))}
vf5 f5 0 dc {vdd_digital*(floor(fcode/32)-2*floor(fcode/64))}
vf6 f6 0 dc {vdd_digital*(floor(fcode/64)-2*floor(fcode/128))}
vq0 q0 0 dc {vdd_digital*(qcode-2*floor(qcode/2))}
vq1 q1 0 dc {vdd_digital*(floor(qcode/2)-2*floor(qcode/4))}
vq2 q2 0 dc {vdd_digital*(floor(qcode/4)-2*floor(qcode/8))}
vq3 q3 0 dc {vdd_digital*(floor(qcode/8)-2*floor(qcode/16))}
vq4 q4 0 dc {vdd_digital*(floor(qcode/16)-2*floor(qcode/32))}
vq5 q5 0 dc {vdd_digital*(floor(qcode/32)-2*floor(qcode/64))}
vq6 q6 0 dc {vdd_digital*(floor(qcode/64)-2*floor(qcode/128))}

vpd pd 0 dc 0
vtuning tuning 0 dc 0
vsel sel 0 dc 0
vreflo ref_lo 0 dc 0
vrefhi ref_hi 0 dc 0
vreflo45 ref_lo_m45 0 dc 0
vrefhi135 ref_hi_m135 0 dc 0
vifp if_p 0 dc 0 ac 0.5
vifn if_n 0 dc 0 ac -0.5
rifp if_p inp 100
rifn if_n inn 100

.control
set num_threads=1
* f0: LP lags XP by 90 degrees
let code = 0
let previous = 0
let worst_step = 0
let worst_code = 0
while code lt 128
  alterparam fcode = $&code
  reset
  ac dec 2000 15e6 100e6
  let h = (v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn))
  let p = 180 / pi * cph(h)
  let f0 = -1
  meas ac f0 when p=-90
  if f0 lt 0
    echo "fcode_sweep: no f0 at code $&code"
    quit 1
  end
  let f0_mhz = f0 / 1e6
  if code gt 0
    let step_pct = 100 * (f0 / previous - 1)
    echo "code $&code f0_mhz $&f0_mhz step_pct $&step_pct"
    if abs(step_pct) gt abs(worst_step)
      let worst_step = step_pct
      let worst_code = code
    end
  else
    echo "code 0 f0_mhz $&f0_mhz"
    echo "f0_code0_mhz = $&f0_mhz"
  end
  let previous = f0
  let code = code + 1
end
echo "f0_code127_mhz = $&f0_mhz"
echo "worst_step_pct = $&worst_step"
echo "worst_step_code = $&worst_code"
.endc
.end
