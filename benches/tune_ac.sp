RODQF tune bench, AC part: lock-code search and the filter at held codes

.include fixture.sp

* codes from bench sources at VDDD level
.include codes.inc

* normal mode: IF input passes, references idle
vpd pd 0 dc 0
vtuning tuning 0 dc 0
vsel sel 0 dc 0
vreflo ref_lo 0 dc 0
vrefhi ref_hi 0 dc 0
vreflo45 ref_lo_m45 0 dc 0
vrefhi135 ref_hi_m135 0 dc 0

* IF input, 200 ohm differential
vifp if_p 0 dc 0 ac 0.5
vifn if_n 0 dc 0 ac -0.5
rifp if_p inp 100
rifn if_n inn 100

.control
set num_threads=1
* @SETTINGS@

* LP against XP at both band edges, Table I applied as the controller does
* vectors made before the first analysis live in the const plot and survive every reset
let codes = vector(5)
let point = 0
let code = 0
if mode = 0
  let fc = fcode_start
  let qc = qcode_start
  let last_loop = -1
  let last_up = -1
  let steps = 0
  let locked = 0
  while steps lt 160
    alterparam fcode = $&fc
    alterparam qcode = $&qc
    reset
    ac lin 3 38.05e6 42.05e6
    let h = (v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.xp) - v(xdut.xn))
    let p = 180 / pi * ph(h)
    let p1 = p[0]
    let p2 = p[2]
    if p1 gt 0
      let p1 = p1 - 360
    end
    if p2 gt 0
      let p2 = p2 - 360
    end
    let a = p1 lt -45
    let b = p2 lt -135
    let loop = a ne b
    let up = a
    echo "search fcode $&fc qcode $&qc phase1 $&p1 phase2 $&p2"
    if last_loop = loop
      if last_up ne up
        let locked = 1
      end
    end
    if locked = 1
      break
    end
    let last_loop = loop
    let last_up = up
    if loop = 0
      if up = 1
        let fc = fc + 1
      else
        let fc = fc - 1
      end
    else
      if up = 1
        let qc = qc + 1
      else
        let qc = qc - 1
      end
    end
    if fc lt 0
      break
    end
    if fc gt 127
      break
    end
    if qc lt 0
      break
    end
    if qc gt 127
      break
    end
    let steps = steps + 1
  end
  echo "search_locked = $&locked"
  echo "search_fcode = $&fc"
  echo "search_qcode = $&qc"

  * f0 around the lock code and at both ends of the range
  let codes[0] = fc - 1
  let codes[1] = fc
  let codes[2] = fc + 1
  let codes[3] = 0
  let codes[4] = 127
  let point = 0
  while point lt 5
    let code = codes[point]
    alterparam fcode = $&code
    alterparam qcode = $&qc
    reset
    ac dec 400 10e6 160e6
    let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
    set codename = "$&code"
    wrdata ac_f$codename h
    let point = point + 1
  end
end

* the filter at held codes, normal mode
if mode = 1
  ac dec 400 10e6 160e6
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata ac_held h
end
.endc
.end
