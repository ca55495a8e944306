* Centre search for rodqf_core benches: VF and VQ for f0 = 40 MHz and Q = 10.
* The deck must hold DC sources vf and vq, a DM input with AC magnitude 1 and
* the LP nodes lpp and lpn. It leaves vf_centre, vq_centre, f0, q and found.
.control
set num_threads=1
* f0 is where LP lags by 90 degrees and Q comes from the -45 and -135 degree
* points. Values that outlive an analysis are kept in shell variables, because
* each analysis opens a new plot.
set vfx = 1.0
set vqx = 1.0
set slope_f = 1e8
set slope_q = 0.14
set f0 = 0
set q = 0
set found = 0
set lastvf = 0
set lastf0 = 0
set lastvq = 0
set lastiq = 0
set step = 0
repeat 16
  alter vf dc = $vfx
  alter vq dc = $vqx
  ac lin 351 25e6 60e6
  let hl = v(lpp) - v(lpn)
  let ph = 180/pi*cph(hl)
  let n = length(ph)
  let k45 = mean(ph gt -45)*n
  let k90 = mean(ph gt -90)*n
  let k135 = mean(ph gt -135)*n
  let inside = (k45 ge 1)*(k135 le n-1)
  if inside = 0
    * out of the window: move VF 0.1 V toward it
    let vnew = $vfx + 0.1*((k90 lt n/2) - (k90 ge n/2))
    set vfx = "$&vnew"
  else
    let fr = real(frequency)
    let a = k45 - 1
    let f45 = fr[a] + (fr[k45]-fr[a])*(-45-ph[a])/(ph[k45]-ph[a])
    let a = k90 - 1
    let f0v = fr[a] + (fr[k90]-fr[a])*(-90-ph[a])/(ph[k90]-ph[a])
    let a = k135 - 1
    let f135 = fr[a] + (fr[k135]-fr[a])*(-135-ph[a])/(ph[k135]-ph[a])
    let qv = f0v/(f135 - f45)
    set f0 = "$&f0v"
    set q = "$&qv"
    let step = $step + 1
    set step = "$&step"
    let errf = abs(f0v/40e6 - 1)
    let errq = abs(qv/10 - 1)
    if errf < 2e-4
      if errq < 2e-3
        set found = 1
        break
      end
    end
    * secant slopes, kept only while they have the expected sign
    if step > 1
      if abs($vfx - $lastvf) > 1e-4
        let sl = (f0v - $lastf0)/($vfx - $lastvf)
        if sl > 0
          set slope_f = "$&sl"
        end
      end
      if abs($vqx - $lastvq) > 1e-4
        let sl = (1/qv - $lastiq)/($vqx - $lastvq)
        if sl > 0
          set slope_q = "$&sl"
        end
      end
    end
    set lastvf = $vfx
    set lastf0 = $f0
    set lastvq = $vqx
    let iq = 1/qv
    set lastiq = "$&iq"
    * steps are clipped to 0.15 V
    let dv = (40e6 - f0v)/$slope_f
    let dv = dv*(abs(dv) le 0.15) + 0.15*((dv gt 0.15) - (dv lt -0.15))
    let vnew = $vfx + dv
    set vfx = "$&vnew"
    let dv = (0.1 - 1/qv)/$slope_q
    let dv = dv*(abs(dv) le 0.15) + 0.15*((dv gt 0.15) - (dv lt -0.15))
    let vnew = $vqx + dv
    set vqx = "$&vnew"
  end
end

echo "vf_centre = $vfx"
echo "vq_centre = $vqx"
echo "centre_steps = $step"
let f0m = $f0/1e6
echo "f0_centre_mhz = $&f0m"
echo "q_centre = $q"

alter vf dc = $vfx
alter vq dc = $vqx
set vf_centre = $vfx
set vq_centre = $vqx
.endc
