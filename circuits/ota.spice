* RODQF pseudo-differential transconductors

* A slice is an input finger of 0.8/0.5 over one triode unit of 1/1. Each
* transconductor is built from whole slices, so gm scales with the slice count
* and the DAC replica, made of the same unit, tracks the degeneration.

.subckt rodqf_ota inp inn outp outn vtune asense aown varef vbn vdda vss

* p input, 10 slices
xmp outn inp sp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=10 as=1.392 ad=1.16 ps=13.08 pd=10.9
xdp0 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp1 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp2 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp3 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp4 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp5 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp6 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp7 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp8 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdp9 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* n input, 10 slices
xmn outp inn sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=10 as=1.392 ad=1.16 ps=13.08 pd=10.9
xdn0 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn1 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn2 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn3 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn4 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn5 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn6 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn7 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn8 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdn9 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CMFF copies, 5 slices a side
* Half-size copies make the node A diode as large as a load, which puts the
* node A pole above 100 MHz. With smaller copies the CM loop peaked near 20 MHz.
xcp aown inp scp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=5 as=0.696 ad=0.696 ps=6.54 pd=6.54
xdcp0 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp1 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp2 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp3 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp4 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn aown inn scn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=5 as=0.696 ad=0.696 ps=6.54 pd=6.54
xdcn0 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn1 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn2 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn3 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn4 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* node A and loads, 5/1 for each slice of current
* L = 1 keeps gm/gout above 45 at ff_hot.
xa aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 as=8.7 ad=7.25 ps=63.48 pd=52.9
xlp outp aown vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 as=8.7 ad=7.25 ps=63.48 pd=52.9
xln outn aown vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=1 nf=10 as=8.7 ad=7.25 ps=63.48 pd=52.9

* CMFB, two slices
* The neighbour's node A and VAREF each drive a PMOS slice, and the difference
* of the two currents goes into node A. An NMOS pair cannot compare them,
* because node A sits near 0.45 V at ss_cold, below its threshold. vbn is
* therefore unused.
xfs aown asense vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xfr fr varef vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xfd fr fr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfm aown fr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

.subckt rodqf_ota_in inp inn outp outn vtune asense aown varef vbn vdda vss

* a tenth of rodqf_ota, one slice a side
xmp outn inp sp vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18
xdp0 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn outp inn sn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18
xdn0 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CMFF copies, one slice a side
xcp aown inp scp vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18
xdcp0 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn aown inn scn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18
xdcn0 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* node A and loads
* L = 2 improves the load matching, which sets how much input CM becomes DM
* here, at the cost of a slower node A.
xa aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
xlp outp aown vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xln outn aown vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* CMFB, one slice
xfs aown asense vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xfr fr varef vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xfd fr fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfm aown fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends

.subckt rodqf_ota_q inp inn outp outn vtune asense aown varef vbn vdda vss

* one unit a side under a split input finger
* The copy part shares the source, so only 0.7 of the 1.3 finger width reaches
* the output. That puts Q = 10 near the middle of the VQ range once the
* integrator losses are counted. Units in series would do the same, but their
* inner nodes add about 2 degrees of phase lead at 40 MHz.
xmp outn inp sp vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 as=0.203 ad=0.203 ps=1.98 pd=1.98
xcp aown inp sp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdp0 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn outp inn sn vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 as=0.203 ad=0.203 ps=1.98 pd=1.98
xcn aown inn sn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdn0 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* node A and loads, in the ratio of one main part to both copy parts
xa aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xlp outp aown vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58
xln outn aown vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58

* CMFB, one slice
xfs aown asense vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xfr fr varef vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xfd fr fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfm aown fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
