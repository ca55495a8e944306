RODQF input network: reference triangle at XP at both band edges

.param sel_level=0 fref=42.05e6

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vsense_in vdda vdda_in 0

* bias block from a 10 uA IREF
iiref 0 iref dc 10u
ciref iref 0 1p
xbias iref 0 vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare_raw vdda 0 rodqf_bias
vsense_spare ib_spare_raw ib_spare 0
xlcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacf ib_dacf ib_dacf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacq ib_dacq ib_dacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpm ib_cmpm ib_cmpm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpr ib_cmpr ib_cmpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reference and control pins through kit buffers
vref ref_source 0 pulse(0 {vdd_digital} 0 100p 100p {0.5/fref-100p} {1/fref})
xbuf_ref ref_source 0 0 vddd vddd ref sky130_fd_sc_hd__buf_4
vsel sel 0 {sel_level*vdd_digital}
vtune tuning 0 pwl(0 0 1n 0 1.1n {vdd_digital})

* main network into Gin, replica network into a comparator
rif_p inp 0 100
rif_n inn 0 100
xinmain inp inn ref ref sel tuning 0 ib_spare vcmref xp xn vdda_in 0 rodqf_input
vvf vf 0 1.2
vgin_out gin_out 0 0.9
vvaref varef 0 {vdd-1.2}
xgin xp xn gin_out gin_out vf gin_a gin_a varef 0 vdda 0 rodqf_ota_in
xinrep 0 0 ref ref sel tuning 0 ib_spare vcmref rxp rxn vdda 0 rodqf_input
xcmprep rxp rxn rep_out tuning 0 ib_cmpr vdda 0 rodqf_comparator

.control
set num_threads=1
option klu
save v(xp) v(xn) v(rxp) v(rxn) i(vsense_in) v(xinmain.int_p) v(xinmain.int_n) v(xinmain.load_g)

* f1 with SEL low, then f2 with SEL high
let index = 0
while index < 2
  if index = 0
    alterparam fref = 38.05e6
    alterparam sel_level = 0
  else
    alterparam fref = 42.05e6
    alterparam sel_level = 1
  end
  reset
  let period = 1/38.05e6
  if index = 1
    let period = 1/42.05e6
  end
  let step = period/200
  tran $&step 2u 0 $&step
  meas tran supply avg i(vsense_in) from=1u to=2u
  meas tran spare avg i(vsense_spare) from=1u to=2u
  linearize v(xp) v(xn) v(rxp) v(rxn) v(xinmain.int_p) v(xinmain.int_n)
  let w = 2*pi/period
  let n = length(time)
  let count = floor(20*period/step + 0.5)
  let seg = v(xp)[n-1-count, n-1] - v(xn)[n-1-count, n-1]
  let rseg = v(rxp)[n-1-count, n-1] - v(rxn)[n-1-count, n-1]
  let tseg = time[n-1-count, n-1]
  let xp_mv = 2e3*sqrt(mean(seg*cos(w*tseg))^2 + mean(seg*sin(w*tseg))^2)
  let rxp_mv = 2e3*sqrt(mean(rseg*cos(w*tseg))^2 + mean(rseg*sin(w*tseg))^2)
  let lp_mv = 0.743*xp_mv
  if index = 1
    let lp_mv = 0.673*xp_mv
  end
  let iseg = v(xinmain.int_p)[n-1-count, n-1] - v(xinmain.int_n)[n-1-count, n-1]
  let int_mv = 2e3*sqrt(mean(iseg*cos(w*tseg))^2 + mean(iseg*sin(w*tseg))^2)
  let int_cm = mean(v(xinmain.int_p)[n-1-count, n-1])
  echo "int_mv = $&int_mv"
  echo "int_cm_v = $&int_cm"
  if index = 0
    echo "xp_f1_mv = $&xp_mv"
    echo "rxp_f1_mv = $&rxp_mv"
    echo "lp_f1_mv = $&lp_mv"
  else
    echo "xp_f2_mv = $&xp_mv"
    echo "rxp_f2_mv = $&rxp_mv"
    echo "lp_f2_mv = $&lp_mv"
  end
  setplot const
  let index = index + 1
end
.endc
.end
