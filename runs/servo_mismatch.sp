RODQF servo mismatch: lock-code shift at FCODE 64 and QCODE 64 from the servos' mismatch

* Run once nominal (no samples) for vf_nom, vq_nom, f0 and q, then with --samples 10 and
* --at vfnom=...,vqnom=...,f0nom=...,qnom=... from that run. In each sample the f0 at FCODE 64 with the
* servo is compared with the f0 with VF forced to the nominal VF: their ratio over the local FCODE step is
* the servo's own lock-code shift. The same for Q, VQ and QCODE. The shift against the nominal f0 adds the
* core's mismatch.

.include ../circuits/analog.spice
.include ../benches/fixture.sp

.param fcode = 64 qcode = 64
.param vfnom = 0 vqnom = 0 f0nom = 0 qnom = 0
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

* VF and VQ can be forced to their nominal values through 1 ohm; open (1 Tohm) otherwise
vforcef vfx 0 dc {vfnom}
rforcef vfx xdut.vf 1e12
vforceq vqx 0 dc {vqnom}
rforceq vqx xdut.vq 1e12
* the nominal values as node voltages, for the control block
vpvf pvf 0 dc {vfnom}
vpvq pvq 0 dc {vqnom}
vpf0 pf0 0 dc {f0nom}
vpq pq 0 dc {qnom}

.control
set num_threads=1
* only what the measures need
save v(xdut.lpp) v(xdut.lpn) v(xdut.xp) v(xdut.xn) v(xdut.vf) v(xdut.vq) v(pvf) v(pvq) v(pf0) v(pq)
let fm = vector(3)
let qm = vector(3)
let vf_dc = 0
let vq_dc = 0
let k = 0
let f0 = 0
let f45 = 0
let f135 = 0
let code = 0
let f0_forced = 0
let q_forced = 0
let vfnom_v = 0
let lf = 0
let lq = 0
let fa = 0
let qa = 0
let vqnom_v = 0
let f0nom_v = 0
let qnom_v = 0
* f0 and Q at FCODE 63, 64, 65 with QCODE 64, and at QCODE 63, 64, 65 with FCODE 64
while k lt 3
  let code = 63 + k
  alterparam fcode = $&code
  alterparam qcode = 64
  reset
  ac lin 201 30e6 52e6
  let p = 180 / pi * cph((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn)))
  let f0 = -1
  meas ac f0 when p=-90
  let fm[k] = f0
  alterparam fcode = 64
  alterparam qcode = $&code
  reset
  op
  if k eq 1
    let vf_dc = v(xdut.vf)
    let vq_dc = v(xdut.vq)
    let vfnom_v = v(pvf)
    let vqnom_v = v(pvq)
    let f0nom_v = v(pf0)
    let qnom_v = v(pq)
  end
  ac lin 401 30e6 52e6
  let p = 180 / pi * cph((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn)))
  let f0 = -1
  let f45 = -1
  let f135 = -1
  meas ac f0 when p=-90
  meas ac f45 when p=-45
  meas ac f135 when p=-135
  let qm[k] = f0 / (f135 - f45)
  let k = k + 1
end
let fmin = vecmin(fm)
let qmin = vecmin(qm)
if fmin le 0
  echo "servo_mismatch: no f0"
  quit 1
end
let fstep = sqrt(fm[2] / fm[0]) - 1
let qstep = sqrt(qm[2] / qm[0]) - 1
let f0_mhz = fm[1] / 1e6
let q64 = qm[1]
let fstep_pct = 100 * fstep
let lf = ln(1 + fstep)
let lq = ln(1 + qstep)
let fa = fm[1]
let qa = qm[1]
let qstep_pct = 100 * qstep
echo "vf_nom = $&vf_dc"
echo "vq_nom = $&vq_dc"
echo "f0_mhz = $&f0_mhz"
echo "q = $&q64"
echo "fstep_pct = $&fstep_pct"
echo "qstep_pct = $&qstep_pct"

* with VF and VQ forced to their nominal values
if vfnom_v gt 0
  alterparam fcode = 64
  alterparam qcode = 64
  reset
  alter rforcef = 1
  alter rforceq = 1
  ac lin 401 30e6 52e6
  let p = 180 / pi * cph((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn)))
  let f0 = -1
  let f45 = -1
  let f135 = -1
  meas ac f0 when p=-90
  meas ac f45 when p=-45
  meas ac f135 when p=-135
  let qb = f0 / (f135 - f45)
  let fshift = ln(fa / f0) / lf
  let qshift = ln(qa / qb) / lq
  let fshift_total = ln(fa / (f0nom_v * 1e6)) / lf
  let qshift_total = ln(qa / qnom_v) / lq
  let vf_shift_mv = 1000 * (vf_dc - vfnom_v)
  let vq_shift_mv = 1000 * (vq_dc - vqnom_v)
  echo "vf_shift_mv = $&vf_shift_mv"
  echo "vq_shift_mv = $&vq_shift_mv"
  echo "fcode_shift_servo = $&fshift"
  echo "qcode_shift_servo = $&qshift"
  echo "fcode_shift_total = $&fshift_total"
  echo "qcode_shift_total = $&qshift_total"
end
.endc
.end
