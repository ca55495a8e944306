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

* CMFF copies, 6 slices a side
* The copies and the node A diode are 1.2 times a side's input and load, which
* puts the node A pole above 100 MHz. With smaller copies the CM loop peaked
* near 20 MHz. An even count lets the copies sit common-centroid.
xcp aown inp scp vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 nf=6 as=0.928 ad=0.696 ps=8.72 pd=6.54
xdcp0 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp1 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp2 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp3 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp4 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcp5 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn aown inn scn vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 nf=6 as=0.928 ad=0.696 ps=8.72 pd=6.54
xdcn0 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn1 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn2 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn3 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn4 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdcn5 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* node A and loads, 5/1 for each slice of current
* L = 1 keeps gm/gout above 45 at ff_hot.
xa aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 as=10.15 ad=8.7 ps=74.06 pd=63.48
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
* Each finger is two 0.42/0.5 halves, so that the p and n fingers and the
* copies can sit common-centroid. The loads and the node A diode are built of
* 5/2 halves for the same reason.
xmp0 outn inp sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmp1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdp0 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn0 outp inn sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmn1 outp inn sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdn0 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CMFF copies, one slice a side
xcp0 aown inp scp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcp1 aown inp scp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdcp0 scp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn0 aown inn scn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcn1 aown inn scn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdcn0 scn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* node A and loads
* L = 2 improves the load matching, which sets how much input CM becomes DM
* here, at the cost of a slower node A.
xa0 aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xa1 aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xa2 aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xa3 aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xlp0 outp aown vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xlp1 outp aown vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xln0 outn aown vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xln1 outn aown vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* CMFB, one slice
xfs0 aown asense vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xfs1 aown asense vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xfr0 fr varef vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xfr1 fr varef vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xfd fr fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfm aown fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends

.subckt rodqf_ota_q inp inn outp outn vtune asense aown varef vbn vdda vss

* one unit a side under a split input finger
* The copy part shares the source, so only 1.0 of the 1.84 finger width reaches
* the output. That puts Q = 10 near the middle of the VQ range once the
* integrator losses are counted. Units in series would do the same, but their
* inner nodes add about 2 degrees of phase lead at 40 MHz. Both parts are
* halves, so that they can sit common-centroid.
xmp0 outn inp sp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmp1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcp0 aown inp sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcp1 aown inp sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdp0 sp vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn0 outp inn sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmn1 outp inn sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcn0 aown inn sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcn1 aown inn sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdn0 sn vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* node A and loads, in the ratio of one main part to both copy parts
xa0 aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=2.95 l=2 as=0.8555 ad=0.8555 ps=6.48 pd=6.48
xa1 aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=2.95 l=2 as=0.8555 ad=0.8555 ps=6.48 pd=6.48
xa2 aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=2.95 l=2 as=0.8555 ad=0.8555 ps=6.48 pd=6.48
xa3 aown aown vdda vdda sky130_fd_pr__pfet_01v8 w=2.95 l=2 as=0.8555 ad=0.8555 ps=6.48 pd=6.48
xlp0 outp aown vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=2 as=1.015 ad=1.015 ps=7.58 pd=7.58
xlp1 outp aown vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=2 as=1.015 ad=1.015 ps=7.58 pd=7.58
xln0 outn aown vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=2 as=1.015 ad=1.015 ps=7.58 pd=7.58
xln1 outn aown vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=2 as=1.015 ad=1.015 ps=7.58 pd=7.58

* CMFB, one slice
xfs0 aown asense vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xfs1 aown asense vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xfr0 fr varef vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xfr1 fr varef vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xfd fr fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfm aown fr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
