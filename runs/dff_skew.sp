RODQF phase flip-flop decision point against D-to-CLK skew

.param skew_rn=0 skew_rd=0 skew_fn=0 skew_fd=0 edge=80p

* comparator-like edges on VDDA, buffered on VDDD as in the analog top
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vdr d_rise_source 0 pulse(0 {vdd} 3n {edge} {edge} 10n 20n)
vdf d_fall_source 0 pulse({vdd} 0 3n {edge} {edge} 10n 20n)
vc_rn clk_rn_source 0 pulse(0 {vdd} {1n} {edge} {edge} 0.8n {2n+skew_rn})
vc_rd clk_rd_source 0 pulse(0 {vdd} {1n} {edge} {edge} 0.8n {2n+skew_rd})
vc_fn clk_fn_source 0 pulse(0 {vdd} {1n} {edge} {edge} 0.8n {2n+skew_fn})
vc_fd clk_fd_source 0 pulse(0 {vdd} {1n} {edge} {edge} 0.8n {2n+skew_fd})

* rising D, no delay cell
xbd_rn d_rise_source 0 0 vddd vddd d_rn sky130_fd_sc_hd__buf_2
xbc_rn clk_rn_source 0 0 vddd vddd ck_rn sky130_fd_sc_hd__buf_2
xff_rn ck_rn d_rn 0 0 vddd vddd q_rn sky130_fd_sc_hd__dfxtp_1
* rising D, delay cell
xbd_rd d_rise_source 0 0 vddd vddd d_rd sky130_fd_sc_hd__buf_2
xbc_rd clk_rd_source 0 0 vddd vddd ce_rd sky130_fd_sc_hd__buf_2
xdl_rd ce_rd 0 0 vddd vddd ck_rd sky130_fd_sc_hd__buf_1
xff_rd ck_rd d_rd 0 0 vddd vddd q_rd sky130_fd_sc_hd__dfxtp_1
* falling D, no delay cell
xbd_fn d_fall_source 0 0 vddd vddd d_fn sky130_fd_sc_hd__buf_2
xbc_fn clk_fn_source 0 0 vddd vddd ck_fn sky130_fd_sc_hd__buf_2
xff_fn ck_fn d_fn 0 0 vddd vddd q_fn sky130_fd_sc_hd__dfxtp_1
* falling D, delay cell
xbd_fd d_fall_source 0 0 vddd vddd d_fd sky130_fd_sc_hd__buf_2
xbc_fd clk_fd_source 0 0 vddd vddd ce_fd sky130_fd_sc_hd__buf_2
xdl_fd ce_fd 0 0 vddd vddd ck_fd sky130_fd_sc_hd__buf_1
xff_fd ck_fd d_fd 0 0 vddd vddd q_fd sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cw_d_rn d_rn 0 3f
cw_d_rd d_rd 0 3f
cw_d_fn d_fn 0 3f
cw_d_fd d_fd 0 3f
cw_ck_rn ck_rn 0 3f
cw_ck_rd ck_rd 0 3f
cw_ck_fn ck_fn 0 3f
cw_ck_fd ck_fd 0 3f
cw_q_rn q_rn 0 3f
cw_q_rd q_rd 0 3f
cw_q_fn q_fn 0 3f
cw_q_fd q_fd 0 3f

.control
set num_threads=1

* bisect each case on the source skew; 12 halvings of 800 ps
let lo_rn = -400e-12
let hi_rn = 400e-12
let lo_rd = -400e-12
let hi_rd = 400e-12
let lo_fn = -400e-12
let hi_fn = 400e-12
let lo_fd = -400e-12
let hi_fd = 400e-12
let step = 0
while step < 12
  let mid_rn = (lo_rn + hi_rn)/2
  let mid_rd = (lo_rd + hi_rd)/2
  let mid_fn = (lo_fn + hi_fn)/2
  let mid_fd = (lo_fd + hi_fd)/2
  alterparam skew_rn = $&mid_rn
  alterparam skew_rd = $&mid_rd
  alterparam skew_fn = $&mid_fn
  alterparam skew_fd = $&mid_fd
  reset
  tran 1p 4.1n 0 5p
  let half = 0.5*v(vddd)[0]
  let last = length(time) - 1
  if v(q_rn)[last] > half
    let hi_rn = mid_rn
  else
    let lo_rn = mid_rn
  end
  if v(q_rd)[last] > half
    let hi_rd = mid_rd
  else
    let lo_rd = mid_rd
  end
  if v(q_fn)[last] < half
    let hi_fn = mid_fn
  else
    let lo_fn = mid_fn
  end
  if v(q_fd)[last] < half
    let hi_fd = mid_fd
  else
    let lo_fd = mid_fd
  end
  let step = step + 1
end

* skew at the buffer outputs at the decision point
let mid_rn = (lo_rn + hi_rn)/2
let mid_rd = (lo_rd + hi_rd)/2
let mid_fn = (lo_fn + hi_fn)/2
let mid_fd = (lo_fd + hi_fd)/2
alterparam skew_rn = $&mid_rn
alterparam skew_rd = $&mid_rd
alterparam skew_fn = $&mid_fn
alterparam skew_fd = $&mid_fd
reset
tran 1p 4.1n 0 5p
let half = 0.5*v(vddd)[0]
let w_d_rn = v(d_rn) - half
let w_d_rd = v(d_rd) - half
let w_d_fn = v(d_fn) - half
let w_d_fd = v(d_fd) - half
let w_c_rn = v(ck_rn) - half
let w_c_rd = v(ce_rd) - half
let w_c_fn = v(ck_fn) - half
let w_c_fd = v(ce_fd) - half
let w_k_rd = v(ck_rd) - half
meas tran td_rn when w_d_rn=0 rise=1
meas tran td_rd when w_d_rd=0 rise=1
meas tran td_fn when w_d_fn=0 fall=1
meas tran td_fd when w_d_fd=0 fall=1
meas tran tc_rn when w_c_rn=0 rise=2
meas tran tc_rd when w_c_rd=0 rise=2
meas tran tc_fn when w_c_fn=0 rise=2
meas tran tc_fd when w_c_fd=0 rise=2
meas tran tk_rd when w_k_rd=0 rise=2
let decision_rise_ps = (tc_rn - td_rn)*1e12
let decision_rise_delay_ps = (tc_rd - td_rd)*1e12
let decision_fall_ps = (tc_fn - td_fn)*1e12
let decision_fall_delay_ps = (tc_fd - td_fd)*1e12
let delay_cell_ps = (tk_rd - tc_rd)*1e12
echo "decision_ps = $&decision_rise_ps"
echo "decision_ps = $&decision_rise_delay_ps"
echo "decision_ps = $&decision_fall_ps"
echo "decision_ps = $&decision_fall_delay_ps"
echo "decision_rise_ps = $&decision_rise_ps"
echo "decision_rise_delay_ps = $&decision_rise_delay_ps"
echo "decision_fall_ps = $&decision_fall_ps"
echo "decision_fall_delay_ps = $&decision_fall_delay_ps"
echo "delay_cell_ps = $&delay_cell_ps"
.endc
.end
