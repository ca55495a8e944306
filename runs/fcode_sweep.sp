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
* only what the measures need, and each pass's plots destroyed: 128 passes of the whole top otherwise
* grow ngspice past 4 GB
save v(xdut.lpp) v(xdut.lpn) v(xdut.xp) v(xdut.xn) v(xdut.vf)
* f0: LP lags XP by 90 degrees. Each code is searched in a window just above the previous code's f0,
* which a step of -0.5% to +4% cannot leave; a miss falls back to a wide sweep.
* Vectors made before the first analysis live in the const plot and survive every reset.
let code = 0
let previous = 0
let f0 = 0
let f0_code0 = 0
let f0_mhz = 0
let vf_dc = 0
let worst_mid = 0
let worst_mid_code = 0
let worst_outer = 0
let worst_outer_code = 0
let code40 = -1
let f0_40 = 0
while code lt 128
  alterparam fcode = $&code
  reset
  * VF every eighth code only: an operating point costs as much as the AC analysis
  let vf_dc = 0
  if code - 8*floor(code/8) eq 0
    op
    let vf_dc = v(xdut.vf)
  end
  let f0 = -1
  if previous gt 0
    let fa = previous * 0.995
    let fb = previous * 1.04
    ac lin 46 $&fa $&fb
    let p = 180 / pi * cph((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn)))
    meas ac f0 when p=-90
  end
  if f0 lt 0
    ac dec 400 12e6 120e6
    let p = 180 / pi * cph((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn)))
    meas ac f0 when p=-90
  end
  if f0 lt 0
    echo "fcode_sweep: no f0 at code $&code"
    quit 1
  end
  let f0_mhz = f0 / 1e6
  if code gt 0
    let step_pct = 100 * (f0 / previous - 1)
    echo "code $&code f0_mhz $&f0_mhz step_pct $&step_pct vf $&vf_dc"
    if code gt 16
      if code lt 113
        if step_pct gt worst_mid
          let worst_mid = step_pct
          let worst_mid_code = code
        end
      end
    end
    let outer = (code lt 17) + (code gt 112)
    if outer gt 0
      if step_pct gt worst_outer
        let worst_outer = step_pct
        let worst_outer_code = code
      end
    end
    if step_pct le 0
      echo "fcode_sweep: f0 does not rise at code $&code"
    end
  else
    echo "code 0 f0_mhz $&f0_mhz vf $&vf_dc"
    let f0_code0 = f0_mhz
  end
  if previous lt 40e6
    if f0 ge 40e6
      if f0 - 40e6 lt 40e6 - previous
        let code40 = code
      else
        let code40 = code - 1
      end
    end
  end
  let previous = f0
  let code = code + 1
  destroy all
end
echo "f0_code0_mhz = $&f0_code0"
echo "f0_code127_mhz = $&f0_mhz"
echo "worst_step_mid_pct = $&worst_mid"
echo "worst_step_mid_code = $&worst_mid_code"
echo "worst_step_outer_pct = $&worst_outer"
echo "worst_step_outer_code = $&worst_outer_code"
echo "code_40mhz = $&code40"
.endc
.end
