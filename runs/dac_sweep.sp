DAC static transfer, replica conductance and VF at every code

* Supplies
vdda vdda 0 {vdd}
.csparam vddd = {vdd_digital}

* IREF from a current source with its own impedance
iiref 0 iref 10u
rirefsrc iref 0 20meg
cirefsrc iref 0 1p
vpd pd 0 0

* Bias block and the consumers' NMOS diodes
xbias iref pd vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vdda 0 rodqf_bias
xlcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacq ib_dacq ib_dacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpm ib_cmpm ib_cmpm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpr ib_cmpr ib_cmpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Code source: the swept value is decoded into seven bits, each through 1 kohm
vcode code 0 0
bb0 s0 0 v = {vdd_digital} * (floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
bb1 s1 0 v = {vdd_digital} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bb2 s2 0 v = {vdd_digital} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bb3 s3 0 v = {vdd_digital} * (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bb4 s4 0 v = {vdd_digital} * (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bb5 s5 0 v = {vdd_digital} * (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
bb6 s6 0 v = {vdd_digital} * (floor(v(code)/64 + 1e-3) - 2*floor(v(code)/128 + 1e-3))
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k
rb4 s4 b4 1k
rb5 s5 b5 1k
rb6 s6 b6 1k

xdac b0 b1 b2 b3 b4 b5 b6 pd ib_dacf vout vdda 0 rodqf_dac

* Core gate load on VF: 16 degeneration units and wiring, about 3 pF in all
xlgate 0 vout 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
clwire vout 0 2.8p

* Probe unit: same gate and drain voltage as the replica, so it carries the replica current
eprobe pdrive 0 xdac.rep 0 1
vprobe pdrive pdrain 0
xprobe pdrain vout 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
dc vcode 0 127 1

* Replica conductance and current
let irep = i(vprobe)
let grep = irep / v(xdac.rep)
let gus = grep * 1e6
let vf = v(vout)

* Step statistics
let ratio = grep[127] / grep[0]
let steps = 100 * (grep[1,127] / grep[0,126] - 1)
let step_mean = 100 * (ratio^(1/127) - 1)
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let step_worst_dev = 100 * vecmax(abs(steps / step_mean - 1))

let g0 = gus[0]
let g64 = gus[64]
let g127 = gus[127]
let icode64 = irep[64] * 1e6
let vf0 = vf[0]
let vf64 = vf[64]
let vf127 = vf[127]
echo "g_code0_us = $&g0"
echo "g_code64_us = $&g64"
echo "g_code127_us = $&g127"
echo "i_code64_ua = $&icode64"
echo "vf_code0_v = $&vf0"
echo "vf_code64_v = $&vf64"
echo "vf_code127_v = $&vf127"
echo "range_ratio = $&ratio"
echo "step_mean_pct = $&step_mean"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "step_worst_dev_pct = $&step_worst_dev"
let vrepmax = vecmax(v(xdac.rep))
let vrepmin = vecmin(v(xdac.rep))
echo "vrep_min_v = $&vrepmin"
echo "vrep_max_v = $&vrepmax"
.endc
.end
