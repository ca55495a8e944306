RODQF input network IF path: switch on-resistance and distortion

.param fif=40e6 amp=0.1

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vvcm vcm_source 0 0.9
rvcm vcm_source vcmref 1k

* IF tone of 100 mV differential peak from a 200 ohm differential source
vif_p if_p 0 sin(0 {amp/2} {fif}) ac 0.5
vif_n if_n 0 sin(0 {-amp/2} {fif}) ac -0.5
rif_p if_p inp 100
rif_n if_n inn 100

* normal mode: TUNING low, references running
vref_lo ref_lo_source 0 pulse(0 {vdd_digital} 0 100p 100p {0.5/38.05e6-100p} {1/38.05e6})
xbuf_lo ref_lo_source 0 0 vddd vddd ref_lo sky130_fd_sc_hd__buf_4
vbias_in vdda ib_in_source 0
ib_in_src ib_in_source ib_in 5u
xin inp inn ref_lo 0 0 0 0 ib_in vcmref xp xn vdda 0 rodqf_input

* Gin as the load
vvf vf 0 1.2
vgin_out gin_out 0 0.9
vvaref varef 0 {vdd-1.2}
xgin xp xn gin_out gin_out vf gin_a gin_a varef 0 vdda 0 rodqf_ota_in

.control
set num_threads=1

op
let ron_ohm = 1/@m.xin.xswif_p.msky130_fd_pr__nfet_01v8[gds]
echo "ron_ohm = $&ron_ohm"

ac lin 1 40e6 40e6
let if_gain = mag((v(xp) - v(xn))/(v(inp) - v(inn)))
let if_gain_db = 20*log10(if_gain)
echo "if_gain_db = $&if_gain_db"

tran 50p 500n 0 50p
let out = v(xp) - v(xn)
linearize out
let cycles = 10
let n = length(out)
let nper = floor(1/40e6/50e-12 + 0.5)
let first = n - 1 - cycles*nper
let seg = out[first, n-1]
let tseg = time[first, n-1]
let w = 2*pi*40e6
let h1 = sqrt(mean(seg*cos(w*tseg))^2 + mean(seg*sin(w*tseg))^2)
let h2 = sqrt(mean(seg*cos(2*w*tseg))^2 + mean(seg*sin(2*w*tseg))^2)
let h3 = sqrt(mean(seg*cos(3*w*tseg))^2 + mean(seg*sin(3*w*tseg))^2)
let h4 = sqrt(mean(seg*cos(4*w*tseg))^2 + mean(seg*sin(4*w*tseg))^2)
let h5 = sqrt(mean(seg*cos(5*w*tseg))^2 + mean(seg*sin(5*w*tseg))^2)
let thd_db = 10*log10((h2^2 + h3^2 + h4^2 + h5^2)/h1^2)
echo "thd_db = $&thd_db"
.endc
.end
