* Lock-code search by AC: LP against XP at both band edges, Table I applied as the controller does, one
* code a step. The benches use code_search.inc, which tests/test_code_search.py holds to this walk.
* Needs fc and qc (start codes) and the deck's parameters fcode and qcode; leaves fc, qc and locked.
* Vectors made before the first analysis live in the const plot and survive every reset.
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
