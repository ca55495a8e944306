RODQF wake-up: PD released with held codes and a 40 MHz tone at the input

.include ../circuits/analog.spice
.include fixture.sp

* held codes, replaced by the search below
.param fcode = 64 qcode = 64
.include codes.inc

* PD low for the code search, released at 0.2 us in the transient, through a kit buffer
vpdsrc pdsrc 0 dc 0 pwl(0 {vdd_digital} 0.2u {vdd_digital} 0.2001u 0)
xpd pdsrc 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
vtuning tuning 0 dc 0
vsel sel 0 dc 0
vreflo ref_lo 0 dc 0
vrefhi ref_hi 0 dc 0
vreflo45 ref_lo_m45 0 dc 0
vrefhi135 ref_hi_m135 0 dc 0

* 40 MHz tone, 50 mV peak differential, from 200 ohm
vifp if_p 0 dc 0 ac 0.5 sin(0 25m 40e6)
vifn if_n 0 dc 0 ac -0.5 sin(0 -25m 40e6)
rifp if_p inp 100
rifn if_n inn 100

.control
set num_threads=1

* the corner's own lock codes, from 64 and 64
option klu
let fc = 64
let qc = 64
.include code_search.inc

* wake at those codes; no record, and so no figure, without them
if locked = 1
  alterparam fcode = $&fc
  alterparam qcode = $&qc
  reset
  * no device bypass: with it the power-down operating point left OUTP and OUTN near VCMREF at ss_hot
  option klu bypass=0
  save v(outp) v(outn)
  tran 0.25n 3.2u 0 0.25n
  let differential = v(outp) - v(outn)
  let common = (v(outp) + v(outn)) / 2
  wrdata wake.dat differential common
end
.endc
.end
