RODQF transconductor excess phase at 40 MHz

vdd vdda 0 {vdd}
vcm vcmref 0 0.9
vpd pd 0 0
ib vdda ibias 10u
vf vf 0 1.0
vq vq 0 1.0

* 200 ohm differential source
vdm dm 0 dc 0 ac 1
esa spa vcmref dm 0 0.5
esb sna vcmref dm 0 -0.5
rsp spa xp 100
rsn sna xn 100

xcore xp xn bpp bpn lpp lpn vf vq vcmref varef ibias pd vdda 0 rodqf_core

* next stage on BP, comparator input on LP
xnext bpp bpn nop non vf varef anext varef 0 vdda 0 rodqf_ota_in
vnop nop 0 0.9
vnon non 0 0.9
cbp bpp 0 50f
cbn bpn 0 50f
clp lpp 0 30f
cln lpn 0 30f

* AC holders: a capacitor to an AC source on every signal node. They are left
* at 1e-18 F for the centre search and set to 1 uF to hold or drive a node at
* 40 MHz without moving the operating point.
chxp xp hxp 1e-18
vhxp hxp 0 dc 0 ac 0
chxn xn hxn 1e-18
vhxn hxn 0 dc 0 ac 0
chbp bpp hbp 1e-18
vhbp hbp 0 dc 0 ac 0
chbn bpn hbn 1e-18
vhbn hbn 0 dc 0 ac 0
chlp lpp hlp 1e-18
vhlp hlp 0 dc 0 ac 0
chln lpn hln 1e-18
vhln hln 0 dc 0 ac 0

* Gq alone on VQ, outputs held at VCMREF. Its input and output are the same
* nodes inside the core, so its transconductance phase cannot be told apart
* from the BP capacitance there.
xgqs gqip gqin gqop gqon vq varef agqs varef 0 vdda 0 rodqf_ota_q
vgqip gqip 0 dc 0.9 ac 0
vgqin gqin 0 dc 0.9 ac 0
vgqop gqop 0 0.9
vgqon gqon 0 0.9

.include ../benches/core_centre.inc

.control
set num_threads=1
alter vdm ac = 0
alter chxp 1e-6
alter chxn 1e-6
alter chbp 1e-6
alter chbn 1e-6
alter chlp 1e-6
alter chln 1e-6

* Gin: drive XP/XN, BP current
alter @vhxp[acmag] = 0.5
alter @vhxn[acmag] = 0.5
alter @vhxn[acphase] = 180
ac lin 1 40e6 40e6
let y = (i(vhbp) - i(vhbn))/(v(xp) - v(xn))
let ph = -180/pi*cph(y)
echo "ota_gin_excess_deg = $&ph"
let gin = mag(y)
set gin = "$&gin"
alter @vhxp[acmag] = 0
alter @vhxn[acmag] = 0

* G1: drive BP, LP current
alter @vhbp[acmag] = 0.5
alter @vhbn[acmag] = 0.5
alter @vhbn[acphase] = 180
ac lin 1 40e6 40e6
let y = (i(vhlp) - i(vhln))/(v(bpp) - v(bpn))
let ph = -180/pi*cph(y)
echo "ota_g1_excess_deg = $&ph"
let g1 = mag(y)
set g1 = "$&g1"
let ybp = -(i(vhbp) - i(vhbn))/(v(bpp) - v(bpn))
let ybp = real(ybp)
set gbp = "$&ybp"

alter @vhbp[acmag] = 0
alter @vhbn[acmag] = 0

* Gq: drive its inputs, current into the held outputs
alter @vgqip[acmag] = 0.5
alter @vgqin[acmag] = 0.5
alter @vgqin[acphase] = 180
ac lin 1 40e6 40e6
let y = (i(vgqop) - i(vgqon))/(v(gqip) - v(gqin))
let ph = -180/pi*cph(y)
echo "ota_gq_excess_deg = $&ph"
let gq = real(y)
set gq = "$&gq"
alter @vgqip[acmag] = 0
alter @vgqin[acmag] = 0

* G2: drive LP, BP current; its inputs are swapped so the ideal is -gm
alter @vhlp[acmag] = 0.5
alter @vhln[acmag] = 0.5
alter @vhln[acphase] = 180
ac lin 1 40e6 40e6
let y = -(i(vhbp) - i(vhbn))/(v(lpp) - v(lpn))
let ph = -180/pi*cph(y)
echo "ota_g2_excess_deg = $&ph"

* Integrator quality: gm over the real part of the node admittance. At BP the
* damping Gq, taken from the standalone copy, is removed first.
let g2 = mag(y)
* Gin against a tenth of G1, the ratio that sets the passband gain with Q
let gin_tenths = 10*$gin/$g1
echo "gin_over_tenth_g1 = $&gin_tenths"
let ylp = -(i(vhlp) - i(vhln))/(v(lpp) - v(lpn))
let ratio_lp = $g1/real(ylp)
let ratio_bp = g2/($gbp - $gq)
echo "integrator_lp_gm_over_gout = $&ratio_lp"
echo "integrator_bp_gm_over_gout = $&ratio_bp"
.endc
.end
