RODQF core operating point at the centre setting

vdd vdda 0 {vdd}
vcm vcmref 0 0.9
vpd pd 0 0
vdig vdig 0 {vdd_digital}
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

* next stage on BP, on its own supply, and the comparator input on LP
vddn vddn 0 {vdd}
xnext bpp bpn nop non vf varef anext varef 0 vddn 0 rodqf_ota_in
vnop nop 0 0.9
vnon non 0 0.9
cbp bpp 0 50f
cbn bpn 0 50f
clp lpp 0 30f
cln lpn 0 30f

.include ../benches/core_centre.inc

.control
set num_threads=1

op
let vdd_v = v(vdda)
let a1 = v(xcore.a1)
let a2 = v(xcore.a2)
let ain = v(xcore.xbody.ain)
let aq = v(xcore.xbody.aq)
let vr = v(varef)
let bpcm = (v(bpp) + v(bpn))/2
let lpcm = (v(lpp) + v(lpn))/2
let bpdm = (v(bpp) - v(bpn))*1e3
let lpdm = (v(lpp) - v(lpn))*1e3
let vsg_a = vdd_v - vr
let icore = -i(vdd)*1e3
echo "node_a_g1_v = $&a1"
echo "node_a_g2_v = $&a2"
echo "node_a_gin_v = $&ain"
echo "node_a_gq_v = $&aq"
echo "varef_v = $&vr"
echo "varef_vsg_v = $&vsg_a"
echo "bp_cm_v = $&bpcm"
echo "lp_cm_v = $&lpcm"
echo "bp_offset_mv = $&bpdm"
echo "lp_offset_mv = $&lpdm"
echo "core_current_ma = $&icore"

* power-down: PD high, VF, VQ and IBIAS off, taken from a transient
let vdig = v(vdig)
alter vpd dc = $&vdig
alter vf dc = 0
alter vq dc = 0
alter ib dc = 0
tran 1n 2u 1.5u
let ipd_ua = -mean(i(vdd))*1e6
echo "pd_current_ua = $&ipd_ua"
.endc
.end
