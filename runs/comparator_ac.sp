RODQF comparator: stage gains, bandwidths and offsets at the operating point

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
iiref 0 iref dc 10u
ciref iref 0 1p
xbias iref 0 vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vdda 0 rodqf_bias
xlcore ib_core ib_core 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacf ib_dacf ib_dacf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldacq ib_dacq ib_dacq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmpr ib_cmpr ib_cmpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vtune tuning 0 {vdd_digital}
vin_p src_p 0 dc 0.9 ac 0.5
vin_n src_n 0 dc 0.9 ac -0.5
rp src_p lpp 3.3k
rn src_n lpn 3.3k
cp lpp 0 1.1p
cn lpn 0 1.1p
xcmp lpp lpn out tuning 0 ib_cmpm vdda 0 rodqf_comparator
xbuf out 0 0 vddd vddd d sky130_fd_sc_hd__buf_2
.control
set num_threads=1
op
print v(xcmp.out1_p) v(xcmp.out2_p) v(xcmp.out3_p) v(xcmp.tail1) v(xcmp.vcas) v(xcmp.gate_p) v(xcmp.tail2) v(xcmp.casc_n)
let out1_dc = v(xcmp.out1_p) - v(xcmp.out1_n)
let out2_dc = v(xcmp.out2_p) - v(xcmp.out2_n)
let out3_dc = v(xcmp.out3_p) - v(xcmp.out3_n)
set out1_dc = "$&out1_dc"
set out2_dc = "$&out2_dc"
set out3_dc = "$&out3_dc"
ac dec 20 1e6 10e9
let g1 = mag((v(xcmp.out1_p)-v(xcmp.out1_n))/(v(xcmp.gate_p)-v(xcmp.gate_n)))
let g2 = mag((v(xcmp.out2_p)-v(xcmp.out2_n))/(v(xcmp.gate2_p)-v(xcmp.gate2_n)))
let g3 = mag((v(xcmp.out3_p)-v(xcmp.out3_n))/(v(xcmp.out2_p)-v(xcmp.out2_n)))
let gin = mag((v(xcmp.gate_p)-v(xcmp.gate_n))/(v(lpp)-v(lpn)))
meas ac g1_42 find g1 at=42e6
meas ac g2_42 find g2 at=42e6
meas ac g3_42 find g3 at=42e6
meas ac gin_42 find gin at=42e6
meas ac g1_dc find g1 at=2e6
let g1r = g1/g1_dc
meas ac f1_3db when g1r=0.7071 fall=1
let g2r = g2/g2[0]
meas ac f2_3db when g2r=0.7071 fall=1
let g2dc = g2[0]
let g3dc = g3[0]
let offset1_mv = 1e3*$out1_dc/g1_dc
let offset2_mv = 1e3*$out2_dc/g2dc
let offset3_mv = 1e3*($out3_dc/g3dc - $out2_dc)/g2dc
echo "offset1_mv = $&offset1_mv"
echo "offset2_mv = $&offset2_mv"
echo "offset3_mv = $&offset3_mv"
let g3r = g3/g3[0]
meas ac f3_3db when g3r=0.7071 fall=1
.endc
.end
