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

* the search and the sweeps set the code bits by alter, without reloading the netlist
if mode = 0
  option klu
end

* vectors made before the first analysis live in the const plot and survive every reset
let codes = vector(5)
let point = 0
let code = 0
if mode = 0
  let fc = fcode_start
  let qc = qcode_start
.include code_search.inc

  * f0 around the lock code and at both ends of the range, never outside 0 to 127
  let fk = fc
  if fk lt 1
    let fk = 1
  end
  if fk gt 126
    let fk = 126
  end
  let codes[0] = fk - 1
  let codes[1] = fk
  let codes[2] = fk + 1
  let codes[3] = 0
  let codes[4] = 127
  let point = 0
  while point lt 5
    let code = codes[point]
    foreach bit 0 1 2 3 4 5 6
      let weight = 2^$bit
      let level = high*(floor(code/weight) - 2*floor(code/(2*weight)))
      alter vf$bit dc = $&level
      let level = high*(floor(qc/weight) - 2*floor(qc/(2*weight)))
      alter vq$bit dc = $&level
    end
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
