* Lock-code search by AC, reaching the codes of lock_search.inc in fewer runs.
* Needs fc and qc (start codes) and the code sources of codes.inc; leaves fc, qc and locked.
* The code bits are set by alter, so a step reruns the operating point without reloading the netlist.
* A loop jumps to short of the first flip that its last slope of cot(-phase) predicts, since cot(-phase)
* is nearly linear in either code. A jump across a flip is undone, later jumps are held to half of it, and
* the search goes on from one code past where it jumped, so every decision is the one lock_search.inc makes
* wherever the phases are monotonic in the codes.
* Vectors made before the first analysis live in the const plot and survive every analysis.
let high = @vbench[dc]
let last_loop = -1
let last_up = -1
let steps = 0
let locked = 0
let previous = 0
let previous_fc = 0
let previous_qc = 0
let previous_y1 = 0
let previous_y2 = 0
let moved_loop = 0
let f_known = 0
let f_rate1 = 0
let f_rate2 = 0
let q_known = 0
let q_rate1 = 0
let q_rate2 = 0
let jumped = 0
let undone = 0
let jump_from = 0
let jump_steps = 0
let jump_a = 0
let jump_b = 0
let jump_loop = 0
let jump_direction = 0
let jump_stride = 0
let stride_limit = 127
while steps lt 160

  * code bits
  foreach bit 0 1 2 3 4 5 6
    let weight = 2^$bit
    let level = high*(floor(fc/weight) - 2*floor(fc/(2*weight)))
    alter vf$bit dc = $&level
    let level = high*(floor(qc/weight) - 2*floor(qc/(2*weight)))
    alter vq$bit dc = $&level
  end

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

  * undo a jump that crossed a flip, and go on from one code past where it jumped
  * A flag skips the rest of the step, because ngspice's continue leaves the loop altogether when the
  * loop sits inside an if block, as it does in the tune bench.
  let undone = 0
  if jumped = 1
    let jumped = 0
    if (a ne jump_a) or (b ne jump_b)
      echo "search jump undone"
      if jump_loop = 0
        let fc = jump_from + jump_direction
        let f_known = 0
      else
        let qc = jump_from + jump_direction
        let q_known = 0
      end
      let steps = jump_steps + 1
      let previous = 0
      let stride_limit = floor(jump_stride/2)
      let undone = 1
    end
  end

  if undone = 0
    * Table I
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
    let direction = 2*up - 1

    * slopes of cot(-phase) along the loop that made the last move
    let y_valid = (p1 gt -175) and (p1 lt -5) and (p2 gt -175) and (p2 lt -5)
    let y1 = cos(pi/180*p1)/sin(-pi/180*p1)
    let y2 = cos(pi/180*p2)/sin(-pi/180*p2)
    if (previous = 1) and (y_valid = 1)
      if moved_loop = 0
        let f_rate1 = (y1 - previous_y1)/(fc - previous_fc)
        let f_rate2 = (y2 - previous_y2)/(fc - previous_fc)
        let f_known = 1
      else
        let q_rate1 = (y1 - previous_y1)/(qc - previous_qc)
        let q_rate2 = (y2 - previous_y2)/(qc - previous_qc)
        let q_known = 1
      end
    end
    let previous = y_valid
    let previous_fc = fc
    let previous_qc = qc
    let previous_y1 = y1
    let previous_y2 = y2
    let moved_loop = loop

    * stride to short of the first predicted flip
    let stride = 1
    if loop = 0
      let code = fc
      let known = f_known
      let rate1 = direction*f_rate1
      let rate2 = direction*f_rate2
    else
      let code = qc
      let known = q_known
      let rate1 = direction*q_rate1
      let rate2 = direction*q_rate2
    end
    if (known = 1) and (y_valid = 1)
      let flip = 1000
      if rate1*(1 - y1) gt 0
        let flip = (1 - y1)/rate1
      end
      if rate2*(-1 - y2) gt 0
        if (-1 - y2)/rate2 lt flip
          let flip = (-1 - y2)/rate2
        end
      end
      let stride = floor(flip) - 1
      if stride gt floor(0.8*flip)
        let stride = floor(0.8*flip)
      end
      if direction gt 0
        if stride gt 127 - code
          let stride = 127 - code
        end
      else
        if stride gt code
          let stride = code
        end
      end
      if stride gt stride_limit
        let stride = stride_limit
      end
      if stride lt 2
        let stride = 1
      end
    end
    if stride gt 1
      let jumped = 1
      let jump_from = code
      let jump_steps = steps
      let jump_a = a
      let jump_b = b
      let jump_loop = loop
      let jump_direction = direction
      let jump_stride = stride
    end

    if loop = 0
      let fc = fc + direction*stride
    else
      let qc = qc + direction*stride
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
    let steps = steps + stride
  end
end
echo "search_locked = $&locked"
echo "search_fcode = $&fc"
echo "search_qcode = $&qc"
