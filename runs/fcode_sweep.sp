RODQF FCODE sweep: f0 of the macro in normal mode at every FCODE, QCODE 64

.include ../circuits/analog.spice
.include ../benches/fixture.sp

.param fcode = 0 qcode = 64
.include ../benches/codes.inc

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
