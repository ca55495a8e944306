DAC static transfer: the F DAC current, its eighth (the Q DAC reference), VF and VQ at every code

* Supplies and IREF as in the fixture: exactly 10 uA into the pin
vdda vdda 0 {vdd}
vpd pd 0 0
iiref 0 iref dc 10u
ciref iref 0 1p

* Bias block and the consumers' NMOS diodes
xbias iref pd vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vdda 0 rodqf_bias
xlcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpm ib_cmpm ib_cmpm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpr ib_cmpr ib_cmpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Code source: the swept value is decoded into seven bits, the same code on both DACs
vcode code 0 0
bb0 b0 0 v = {vdd} * (floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
bb1 b1 0 v = {vdd} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bb2 b2 0 v = {vdd} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bb3 b3 0 v = {vdd} * (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bb4 b4 0 v = {vdd} * (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bb5 b5 0 v = {vdd} * (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
bb6 b6 0 v = {vdd} * (floor(v(code)/64 + 1e-3) - 2*floor(v(code)/128 + 1e-3))

* the eighth of the F DAC current reaches the Q DAC through vsh
xdacf b0 b1 b2 b3 b4 b5 b6 pd ib_dacf vcmref vf qref vdda 0 rodqf_dac
vsh qref qrefq 0
xdacq b0 b1 b2 b3 b4 b5 b6 pd ib_dacq qrefq vcmref vq vdda 0 rodqf_dac_q

* A copy of the F array on the F DAC's own gate, cascode bias and decoder, into 0.45 V (where the servo
* holds the replica drain): the F DAC current itself
vcopy rcopy 0 0.45
xcopy xdacf.pgc xdacf.pcas xdacf.pda rcopy vdda 0 xdacf.nt0 xdacf.nt1 xdacf.nt2 xdacf.nb6 xdacf.nt4 xdacf.nt5
+ xdacf.nt6 xdacf.t0 xdacf.sel1 xdacf.sel2 xdacf.sel3 xdacf.sel4 xdacf.sel5 xdacf.sel6 xdacf.nb0 xdacf.nb1
+ xdacf.nb2 xdacf.nb3 xdacf.pb0 xdacf.pb1 xdacf.pb2 xdacf.pb3 rodqf_dac_array ubase=382 useg0=198 useg1=48
+ useg2=52 useg3=56 useg4=61 useg5=66 useg6=72 useg7=300

* Core gate loads: 69 triode units on VF, 2 on VQ
xlgatef 0 vf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=69 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlgateq 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
dc vcode 0 127 1
let ishd = i(vsh)
let icopy = -i(vcopy)
let idac_ua = 1e6 * icopy
let ishd_ua = 1e6 * ishd
let steps = 100 * (icopy[1,127] / icopy[0,126] - 1)
let ssteps = 100 * (ishd[1,127] / ishd[0,126] - 1)
let mid = steps[16,111]
let k = 0
while k lt 128
  let a = idac_ua[k]
  let b = v(vf)[k]
  let c = v(vq)[k]
  let d = ishd_ua[k]
  echo "code $&k idac_ua $&a vf $&b vq $&c ishadow_ua $&d"
  let k = k + 1
end
let i0 = idac_ua[0]
let i64 = idac_ua[64]
let i127 = idac_ua[127]
let ratio = i127 / i0
let mid_max = vecmax(mid)
let mid_min = vecmin(mid)
let all_min = vecmin(steps)
let sh_min = vecmin(ssteps)
let sh_max = vecmax(ssteps)
let shratio = ishd[64] / icopy[64]
echo "ishadow_step_min_pct = $&sh_min"
echo "ishadow_step_max_pct = $&sh_max"
echo "ishadow_ratio_code64 = $&shratio"
echo "idac_code0_ua = $&i0"
echo "idac_code64_ua = $&i64"
echo "idac_code127_ua = $&i127"
echo "idac_range = $&ratio"
echo "idac_step_mid_max_pct = $&mid_max"
echo "idac_step_mid_min_pct = $&mid_min"
echo "idac_step_min_pct = $&all_min"
let vf0 = v(vf)[0]
let vf127 = v(vf)[127]
let vq0 = v(vq)[0]
let vq127 = v(vq)[127]
echo "vf_code0_v = $&vf0"
echo "vf_code127_v = $&vf127"
echo "vq_code0_v = $&vq0"
echo "vq_code127_v = $&vq127"
.endc
.end
