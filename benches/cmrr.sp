RODQF core common-mode rejection at 40 MHz

vdd vdda 0 {vdd}
vcm vcmref 0 0.9
vpd pd 0 0
ib vdda ibias 10u
vf vf 0 1.0
vq vq 0 1.0

* 200 ohm differential source, DM and CM drives
vdm dm 0 dc 0 ac 1
vcmac cm 0 dc 0 ac 0
esp sp cm dm 0 0.5
esn sn cm dm 0 -0.5
rsp spa xp 100
rsn sna xn 100
esa spa vcmref sp 0 1
esb sna vcmref sn 0 1

xcore xp xn bpp bpn lpp lpn vf vq vcmref varef ibias pd vdda 0 rodqf_core

* next stage on BP, the input side of a Gin-sized transconductor in kit
* devices, so that the core stays the only cell here, and 50 fF a side
vnext nd 0 0.9
xnfp0 nd bpp nsp0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnup0 nsp0 vf 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xncp0 nd bpp ncp0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnvp0 ncp0 vf 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xnfp1 nd bpp nsp1 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnup1 nsp1 vf 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xncp1 nd bpp ncp1 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnvp1 ncp1 vf 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xnfn0 nd bpn nsn0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnun0 nsn0 vf 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xncn0 nd bpn ncn0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnvn0 ncn0 vf 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xnfn1 nd bpn nsn1 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnun1 nsn1 vf 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xncn1 nd bpn ncn1 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnvn1 ncn1 vf 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
cbp bpp 0 50f
cbn bpn 0 50f
* comparator input on LP
clp lpp 0 30f
cln lpn 0 30f

.include core_centre.inc

.control
set num_threads=1

* DM, then CM, at 40 MHz
ac lin 1 40e6 40e6
let hdm = v(bpp) - v(bpn)
let dm_db = 20*log10(real(abs(hdm)))
set dm_db = "$&dm_db"
alter vdm ac = 0
alter vcmac ac = 1
ac lin 1 40e6 40e6
let hcm = v(bpp) - v(bpn)
let cm_db = 20*log10(real(abs(hcm)))
let rej = $dm_db - cm_db
echo "dm_gain_db = $dm_db"
echo "cm_to_dm_db = $&cm_db"
if $found = 1
  echo "rejection_db = $&rej"
else
  echo "centre search did not converge, so rejection_db is not printed"
end
.endc
.end
