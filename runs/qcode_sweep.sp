RODQF QCODE sweep: Q of the macro in normal mode at every QCODE, at the corner's 40 MHz FCODE

.include ../circuits/analog.spice
.include ../benches/fixture.sp

.param fcode = 64 qcode = 64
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
* only what the measures need, and each pass's plots destroyed: 128 passes of the whole top otherwise
* grow ngspice past 4 GB
save v(xdut.lpp) v(xdut.lpn) v(xdut.xp) v(xdut.xn) v(xdut.vq)
* LP against XP: f0 where it lags by 90 degrees, Q = f0 / (f(-135) - f(-45)), as the core's centre search
* Vectors made before the first analysis live in the const plot and survive every reset.
let lo = 0
let hi = 127
let fc = 64
let f0 = 0
let f45 = 0
let f135 = 0
let f0_lo = 0
let f0_hi = 0
let q = 0
let previous = 0
let worst = 0
let worst_code = 0
let q10_code = -1
let q_code0 = 0
let vq_dc = 0
let code = 0
let step_pct = 0
let f0_mhz = 0
let miss = 0

* the FCODE nearest 40 MHz at QCODE 64, by bisection (f0 rises with FCODE)
while hi - lo gt 1
  let fc = floor((lo + hi) / 2)
  alterparam fcode = $&fc
  alterparam qcode = 64
  reset
  ac lin 111 20e6 75e6
  let p = 180 / pi * cph((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn)))
  let f0 = -1
  meas ac f0 when p=-90
  if f0 lt 0
    echo "qcode_sweep: no f0 at FCODE $&fc"
    quit 1
  end
  if f0 lt 40e6
    let lo = fc
    let f0_lo = f0
  else
    let hi = fc
    let f0_hi = f0
  end
  destroy all
end
if f0_lo eq 0
  let fc = hi
else
  if f0_hi eq 0
    let fc = lo
  else
    if f0_hi - 40e6 lt 40e6 - f0_lo
      let fc = hi
    else
      let fc = lo
    end
  end
end
echo "fcode_40mhz = $&fc"
alterparam fcode = $&fc

while code lt 128
  alterparam qcode = $&code
  reset
  * VQ every eighth code only: an operating point costs as much as the AC analysis
  let vq_dc = 0
  if code - 8*floor(code/8) eq 0
    op
    let vq_dc = v(xdut.vq)
  end
  ac lin 221 30e6 52e6
  let p = 180 / pi * cph((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn)))
  let f0 = -1
  let f45 = -1
  let f135 = -1
  meas ac f0 when p=-90
  meas ac f45 when p=-45
  meas ac f135 when p=-135
  let miss = (f45 lt 0) + (f135 lt 0)
  if miss gt 0
    ac lin 801 15e6 80e6
    let p = 180 / pi * cph((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn)))
    let f0 = -1
    let f45 = -1
    let f135 = -1
    meas ac f0 when p=-90
    meas ac f45 when p=-45
    meas ac f135 when p=-135
  end
  let miss = (f0 lt 0) + (f45 lt 0) + (f135 lt 0)
  if miss gt 0
    echo "qcode_sweep: no Q at code $&code"
    quit 1
  end
  let q = f0 / (f135 - f45)
  let f0_mhz = f0 / 1e6
  if code gt 0
    let step_pct = 100 * (q / previous - 1)
    echo "code $&code q $&q step_pct $&step_pct f0_mhz $&f0_mhz vq $&vq_dc"
    if abs(step_pct) gt abs(worst)
      let worst = step_pct
      let worst_code = code
    end
    if step_pct le 0
      echo "qcode_sweep: Q does not rise at code $&code"
    end
    if previous lt 10
      if q ge 10
        if q - 10 lt 10 - previous
          let q10_code = code
        else
          let q10_code = code - 1
        end
      end
    end
  else
    echo "code 0 q $&q f0_mhz $&f0_mhz vq $&vq_dc"
    let q_code0 = q
  end
  let previous = q
  let code = code + 1
  destroy all
end
echo "q_code0 = $&q_code0"
echo "q_code127 = $&q"
echo "worst_step_pct = $&worst"
echo "worst_step_code = $&worst_code"
echo "qcode_q10 = $&q10_code"
.endc
.end
