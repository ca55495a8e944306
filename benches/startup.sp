Bias start-up after PD release and after a slow supply ramp

* Case A: VDDA steady, PD released at 1 us
vddaa vdda_a 0 {vdd}
vpda pds_a 0 pwl(0 {vdd_digital} 1u {vdd_digital} 1.001u 0)
rpda pds_a pd_a 1k

* Case B: PD low, VDDA rising from 0 over 10 us
vddab vdda_b 0 pwl(0 0 10u {vdd})
vpdb pds_b 0 0
rpdb pds_b pd_b 1k

* IREF, exactly 10 uA into each case's pin, as in the fixture
iirefa 0 iref_a 10u
cirefa iref_a 0 1p
iirefb 0 iref_b 10u
cirefb iref_b 0 1p

xbiasa iref_a pd_a vcm_a core_a dacf_a dacq_a cmpm_a cmpr_a spare_a vdda_a 0 rodqf_bias
xbiasb iref_b pd_b vcm_b core_b dacf_b dacq_b cmpm_b cmpr_b spare_b vdda_b 0 rodqf_bias

* Loads: each consumer's NMOS diode behind an ammeter, and on VCMREF the
* coupling resistors and gates of the blocks it biases
vma1 core_a core_ma 0
vma2 dacf_a dacf_ma 0
vma3 dacq_a dacq_ma 0
vma4 cmpm_a cmpm_ma 0
vma5 cmpr_a cmpr_ma 0
vma6 spare_a spare_ma 0
xla1 core_ma core_ma 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xla2 dacf_ma dacf_ma 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xla3 dacq_ma dacq_ma 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xla4 cmpm_ma cmpm_ma 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xla5 cmpr_ma cmpr_ma 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xla6 spare_ma spare_ma 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrva vcm_a vcmc_a 0 sky130_fd_pr__res_high_po w=0.35 l=500
xcva vcmc_a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xgva 0 vcm_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwva vcm_a 0 0.5p

vmb1 core_b core_mb 0
vmb2 dacf_b dacf_mb 0
vmb3 dacq_b dacq_mb 0
vmb4 cmpm_b cmpm_mb 0
vmb5 cmpr_b cmpr_mb 0
vmb6 spare_b spare_mb 0
xlb1 core_mb core_mb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlb2 dacf_mb dacf_mb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb3 dacq_mb dacq_mb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb4 cmpm_mb cmpm_mb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb5 cmpr_mb cmpr_mb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlb6 spare_mb spare_mb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrvb vcm_b vcmc_b 0 sky130_fd_pr__res_high_po w=0.35 l=500
xcvb vcmc_b 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xgvb 0 vcm_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwvb vcm_b 0 0.5p

.csparam vddd = {vdd_digital}

.control
set num_threads=1
tran 2n 14u

* Settling: the last time any output is more than 5% from its value at the end
let out_a = time * 0
let out_b = time * 0
* A failed meas keeps an old value, so each final value starts at 0,
* which fails the run rather than passing it.
foreach name vma1 vma2 vma3 vma4 vma5 vma6
  let ia = i($name)
  let final_a = 0
  meas tran final_a avg i($name) from=13.5u to=14u
  let out_a = out_a + (abs(ia - final_a) gt 0.05 * abs(final_a))
end
foreach name vmb1 vmb2 vmb3 vmb4 vmb5 vmb6
  let ib = i($name)
  let final_b = 0
  meas tran final_b avg i($name) from=13.5u to=14u
  let out_b = out_b + (abs(ib - final_b) gt 0.05 * abs(final_b))
end
meas tran vcm_fin_a avg v(vcm_a) from=13.5u to=14u
meas tran vcm_fin_b avg v(vcm_b) from=13.5u to=14u
let out_a = out_a + (abs(v(vcm_a) - vcm_fin_a) gt 0.05 * vcm_fin_a)
let out_b = out_b + (abs(v(vcm_b) - vcm_fin_b) gt 0.05 * vcm_fin_b)

* Case A counts from PD release, case B from VDDA reaching 1.71 V on its ramp
* (the lowest supply). Case B is printed as it is: a negative figure means the
* bias had settled before VDDA reached 1.71 V. t_vdda_low starts at -1 s, so a
* failed meas gives a figure near 1e6 us.
let pdhalf = vddd / 2
meas tran t_release when v(pd_a)=$&pdhalf fall=1
let t_vdda_low = -1
meas tran t_vdda_low when v(vdda_b)=1.71 rise=1
let last_a = vecmax((out_a gt 0) * time)
let last_b = vecmax((out_b gt 0) * time)
let settle_pd = (last_a - t_release) * 1e6
let settle_ramp = (last_b - t_vdda_low) * 1e6
let vdda_low_us = t_vdda_low * 1e6
echo "vdda_low_us = $&vdda_low_us"
echo "settle_us = $&settle_pd"
echo "settle_us = $&settle_ramp"
echo "settle_pd_release_us = $&settle_pd"
echo "settle_supply_ramp_us = $&settle_ramp"

* Final values of case A
meas tran i_core avg i(vma1) from=13.5u to=14u
meas tran i_dacf avg i(vma2) from=13.5u to=14u
echo "vcmref_v = $&vcm_fin_a"
.endc
.end
