DAC wake-up from PD release, both DACs at the code extremes, and power-down current

* Supplies, one source per block to split the currents
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
.csparam vddd = {vdd_digital}

* PD from the VDDD domain, released at 2 us with a 1 ns edge
vpd pds 0 pwl(0 {vdd_digital} 2u {vdd_digital} 2.001u 0)
rpd pds pd 1k

* IREF from a current source with its own impedance
iiref 0 iref 10u
rirefsrc iref 0 20meg
cirefsrc iref 0 1p

* Bias block and the consumers' NMOS diodes
xbias iref pd vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vddb 0 rodqf_bias
xlcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpm ib_cmpm ib_cmpm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpr ib_cmpr ib_cmpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Code bits through 1 kohm: the F DAC at code 0, the Q DAC at code 127
vlow low 0 0
vhigh highs 0 {vdd_digital}
rhigh highs high 1k
xdacf low low low low low low low pd ib_dacf vf vdda 0 rodqf_dac
xdacq high high high high high high high pd ib_dacq vq vdda 0 rodqf_dac

* Core gate loads, about 3 pF each
xlgatef 0 vf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
clwiref vf 0 2.8p
xlgateq 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
clwireq vq 0 2.8p

.control
set num_threads=1
tran 1n 5u

* Power-down current of both DACs and of the bias block
meas tran idac_pd avg i(vdda) from=1.5u to=1.9u
meas tran ibias_pd avg i(vddb) from=1.5u to=1.9u
let dac_pd_ua = -idac_pd * 1e6 / 2
let bias_pd_ua = -ibias_pd * 1e6
echo "dac_pd_current_ua = $&dac_pd_ua"
echo "bias_pd_current_ua = $&bias_pd_ua"

* Settling: last time VF or VQ is more than 5 mV (about one code) from its final value
let pdhalf = vddd / 2
meas tran trel when v(pd)=$&pdhalf fall=1
meas tran vffinal avg v(vf) from=4.5u to=5u
meas tran vqfinal avg v(vq) from=4.5u to=5u
let outf = abs(v(vf) - vffinal) gt 5e-3
let outq = abs(v(vq) - vqfinal) gt 5e-3
let tlastf = vecmax(outf * time)
let tlastq = vecmax(outq * time)
let settlef = (tlastf - trel) * 1e6
let settleq = (tlastq - trel) * 1e6
echo "dac_settle_us = $&settlef"
echo "dac_settle_us = $&settleq"
echo "dac_settle_code0_us = $&settlef"
echo "dac_settle_code127_us = $&settleq"
meas tran iop avg i(vdda) from=4.5u to=5u
let dac_run_ua = -iop * 1e6 / 2
echo "dac_supply_current_ua = $&dac_run_ua"
.endc
.end
