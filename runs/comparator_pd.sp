RODQF comparator and input network: power-down current and wake-up precharge

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vsense_cmp vdda vdda_cmp 0
vsense_in vdda vdda_in 0
vpd pd 0 pwl(0 {vdd_digital} 2u {vdd_digital} 2.001u 0)

* bias current and VCMREF follow PD as the bias block's would
ibias vdda ib pwl(0 0 2.1u 0 2.3u 10u)
ibias_in vdda ib_in pwl(0 0 2.1u 0 2.3u 5u)
vvcm vcm_source 0 pwl(0 0 2.1u 0 2.4u 0.9)
rvcm vcm_source vcmref 1k

* references keep running and the IF input carries a tone through power-down
vref_lo ref_lo_source 0 pulse(0 {vdd_digital} 0 100p 100p {0.5/38.05e6-100p} {1/38.05e6})
xbuf_lo ref_lo_source 0 0 vddd vddd ref_lo sky130_fd_sc_hd__buf_4
vif_p if_p 0 sin(0 0.05 40e6)
vif_n if_n 0 sin(0 -0.05 40e6)
rif_p if_p inp 100
rif_n if_n inn 100
xin inp inn ref_lo 0 0 0 pd ib_in vcmref xp xn vdda_in 0 rodqf_input
xcmp xp xn cmp_out 0 pd ib vdda_cmp 0 rodqf_comparator
xbuf cmp_out 0 0 vddd vddd cmp_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 1n 4u 0 2n
meas tran cmp_pd avg i(vsense_cmp) from=1u to=2u
meas tran in_pd avg i(vsense_in) from=1u to=2u
let cmp_pd_ua = cmp_pd*1e6
let input_pd_ua = in_pd*1e6
echo "cmp_pd_ua = $&cmp_pd_ua"
echo "input_pd_ua = $&input_pd_ua"

* precharge pulse widths from PD release
let cmp_pre = v(xcmp.pre) - 0.5*v(vdda)
let in_pre = v(xin.pre) - 0.5*v(vdda)
meas tran cmp_pre_end when cmp_pre=0 fall=1 td=2u
meas tran in_pre_end when in_pre=0 fall=1 td=2u
let cmp_precharge_us = (cmp_pre_end - 2e-6)*1e6
let input_precharge_us = (in_pre_end - 2e-6)*1e6
echo "cmp_precharge_us = $&cmp_precharge_us"
echo "input_precharge_us = $&input_precharge_us"

* coupled gates against their bias 2 us after release
let gate_error = v(xcmp.gate_p) - v(xcmp.vcm_in)
let gate2_error = v(xcmp.gate2_p) - v(xcmp.vcm_in)
let xp_error = v(xp) - v(vcmref)
meas tran gate_error_mv find gate_error at=4u
meas tran gate2_error_mv find gate2_error at=4u
meas tran xp_error_mv find xp_error at=4u
.endc
.end
