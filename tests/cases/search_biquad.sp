Behavioural biquad for the lock-code searches
* The filter's gm follows FCODE by 0.49% a code (1% more above 111 and below 16) and its Q follows QCODE by
* 0.6% a code, with LP behind an RC as in the macro. The test fills in CENTRE, QCENTRE and SEARCH.
.param fcode=64 qcode=64 vdd_digital=1.8
vbench vbench 0 dc 1.8
.include codes.inc

.subckt biquad f0 f1 f2 f3 f4 f5 f6 q0 q1 q2 q3 q4 q5 q6
vxp xp 0 dc 0 ac 0.5
vxn xn 0 dc 0 ac -0.5
bfcode fcode 0 v = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6))/1.8
bqcode qcode 0 v = (v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5) + 64*v(q6))/1.8
bgm gm 0 v = 2.513e-4*exp(0.0049*(v(fcode) - CENTRE) + 0.01*max(v(fcode) - 111, 0) - 0.01*max(16 - v(fcode), 0))
bgq gq 0 v = v(gm)/(10*exp(0.006*(v(qcode) - QCENTRE)))
rgm gm 0 1meg
rgq gq 0 1meg

* integrators
bin 0 bp i = v(gm)*(v(xp) - v(xn))
bfeedback 0 bp i = -v(gm)*v(lp)
bdamping 0 bp i = -v(gq)*v(bp)
cbp bp 0 1p
bforward 0 lp i = v(gm)*v(bp)
clp lp 0 1p
rlp lp lpp 100
clpp lpp 0 0.2p
vlpn lpn 0 0
.ends

xdut f0 f1 f2 f3 f4 f5 f6 q0 q1 q2 q3 q4 q5 q6 biquad

.control
* inside an if block, as in the tune bench
let mode = 0
if mode = 0
  let fc = 64
  let qc = 64
.include SEARCH
end
.endc
.end
