DAC wake-up from PD release, both DACs at codes 0, 64 and 127, supply and power-down current

* Supplies, one source per block to split the currents
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddd vddd 0 {vdd_digital}

* PD from the VDDD domain, released at 2 us with a 1 ns edge
vpd pds 0 pwl(0 {vdd_digital} 2u {vdd_digital} 2.001u 0)
rpd pds pd 1k

* IREF as in the fixture: exactly 10 uA into the pin
iiref 0 iref dc 10u
ciref iref 0 1p

* Bias block and the consumers' NMOS diodes
xbias iref pd vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vddb 0 rodqf_bias
xlcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpm ib_cmpm ib_cmpm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpr ib_cmpr ib_cmpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Code bits at VDDD level through 1 kohm, the same code on both DACs
.param code = 0
vb0 s0 0 dc {vdd_digital*(code-2*floor(code/2))}
vb1 s1 0 dc {vdd_digital*(floor(code/2)-2*floor(code/4))}
vb2 s2 0 dc {vdd_digital*(floor(code/4)-2*floor(code/8))}
vb3 s3 0 dc {vdd_digital*(floor(code/8)-2*floor(code/16))}
vb4 s4 0 dc {vdd_digital*(floor(code/16)-2*floor(code/32))}
vb5 s5 0 dc {vdd_digital*(floor(code/32)-2*floor(code/64))}
vb6 s6 0 dc {vdd_digital*(floor(code/64)-2*floor(code/128))}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k
rb4 s4 b4 1k
rb5 s5 b5 1k
rb6 s6 b6 1k
xdacf b0 b1 b2 b3 b4 b5 b6 pd ib_dacf vcmref vf qref vdda 0 rodqf_dac
xdacq b0 b1 b2 b3 b4 b5 b6 pd ib_dacq qref vcmref vq vdda 0 rodqf_dac_q

* Core gate loads: 69 triode units on VF (G1, G2, Gin, the VAREF replica and the next stage), 2 on VQ
xlgatef 0 vf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=69 as=0.29 ad=0.29 ps=2.58 pd=2.58
clwiref vf 0 20f
xlgateq 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
clwireq vq 0 20f

.control
set num_threads=1
let codes = vector(3)
let codes[1] = 64
let codes[2] = 127
let n = 0
let worst = 0
while n lt 3
  let c = codes[n]
  alterparam code = $&c
  reset
  tran 1n 4u
  * power-down current of both DACs and of the bias block
  meas tran idac_pd avg i(vdda) from=1.5u to=1.9u
  meas tran ibias_pd avg i(vddb) from=1.5u to=1.9u
  let dac_pd_ua = -idac_pd * 1e6
  let bias_pd_ua = -ibias_pd * 1e6
  * settling: last time VF or VQ is more than 0.5% of its final value away from it
  meas tran vffinal avg v(vf) from=3.5u to=4u
  meas tran vqfinal avg v(vq) from=3.5u to=4u
  let outf = abs(v(vf) - vffinal) gt 0.005 * vffinal
  let outq = abs(v(vq) - vqfinal) gt 0.005 * vqfinal
  let settlef = (vecmax(outf * time) - 2.0005e-6) * 1e6
  let settleq = (vecmax(outq * time) - 2.0005e-6) * 1e6
  meas tran iop avg i(vdda) from=3.5u to=4u
  let dac_run_ua = -iop * 1e6
  echo "code $&c vf $&vffinal vq $&vqfinal settle_vf_us $&settlef settle_vq_us $&settleq dac_ua $&dac_run_ua dac_pd_ua $&dac_pd_ua bias_pd_ua $&bias_pd_ua"
  echo "dac_settle_us = $&settlef"
  echo "dac_settle_us = $&settleq"
  echo "dac_pd_current_ua = $&dac_pd_ua"
  if c eq 64
    echo "dac_supply_current_ua = $&dac_run_ua"
  end
  let n = n + 1
end
.endc
.end
