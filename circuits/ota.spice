* RODQF pseudo-differential transconductors

* A slice is an input finger of 1.6/0.5 over one triode unit of 1/1. Each
* transconductor is built from whole slices, so gm scales with the slice count
* and the DAC replica, made of the same unit, tracks the degeneration. The wide
* finger lets a slice reach 52 MHz at ss_hot with VF well under VDDA, where an
* 0.8 finger ran out of gm at 43 MHz.

.subckt rodqf_ota inp inn outp outn vtune asense aown varef vbn vdda vss

* Each slice is one 1.6/0.5 finger over its own 1/1 unit, so the source node
* stays a short local wire. A shared source node across a slice row carried
* about 40 fF of wiring, which doubled the lead that the source node gives.

* p input, 10 slices
xmp0 outn inp sp0 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp0 sp0 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp1 outn inp sp1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp1 sp1 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp2 outn inp sp2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp2 sp2 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp3 outn inp sp3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp3 sp3 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp4 outn inp sp4 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp4 sp4 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp5 outn inp sp5 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp5 sp5 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp6 outn inp sp6 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp6 sp6 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp7 outn inp sp7 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp7 sp7 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp8 outn inp sp8 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp8 sp8 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp9 outn inp sp9 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdp9 sp9 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* n input, 10 slices
xmn0 outp inn sn0 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn0 sn0 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn1 outp inn sn1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn1 sn1 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn2 outp inn sn2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn2 sn2 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn3 outp inn sn3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn3 sn3 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn4 outp inn sn4 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn4 sn4 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn5 outp inn sn5 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn5 sn5 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn6 outp inn sn6 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn6 sn6 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn7 outp inn sn7 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn7 sn7 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn8 outp inn sn8 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn8 sn8 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmn9 outp inn sn9 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdn9 sn9 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CMFF copies, 6 slices a side
* The copies and the node A diode are 1.2 times a side's input and load, which
* puts the node A pole above 100 MHz. With smaller copies the CM loop peaked
* near 20 MHz. An even count lets the copies sit common-centroid.
xcp0 aown inp scp0 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcp0 scp0 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcp1 aown inp scp1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcp1 scp1 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcp2 aown inp scp2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcp2 scp2 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcp3 aown inp scp3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcp3 scp3 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcp4 aown inp scp4 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcp4 scp4 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcp5 aown inp scp5 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcp5 scp5 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn0 aown inn scn0 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcn0 scn0 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn1 aown inn scn1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcn1 scn1 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn2 aown inn scn2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcn2 scn2 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn3 aown inn scn3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcn3 scn3 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn4 aown inn scn4 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcn4 scn4 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn5 aown inn scn5 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xdcn5 scn5 vtune vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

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
* Gin's gates sit at the input's common mode, above BP's, so its fingers carry
* more current for their width than G1's; that raises the Vds of its units and
* lowers their conductance, most where VF is lowest (ff_cold). A narrow finger
* over a unit a tenth wider keeps Gin at 0.95 to 1.09 tenths of G1 over the
* corners (make ota-phase), low at the slow corners and high at the fast ones,
* which offsets the rest of the passband gain's spread over the corners.
* Each side is two halves, a 0.6/0.5 finger over its own 0.55/1 unit, so that
* the p and n fingers and the copies can sit common-centroid while each
* source node stays a short local wire. The loads and the node A diode are
* built of 5/2 halves for the same reason.
xmp0 outn inp sp0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdp0 sp0 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xmp1 outn inp sp1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdp1 sp1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xmn0 outp inn sn0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdn0 sn0 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xmn1 outp inn sn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdn1 sn1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* CMFF copies, one slice a side
xcp0 aown inp scp0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdcp0 scp0 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xcp1 aown inp scp1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdcp1 scp1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xcn0 aown inn scn0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdcn0 scn0 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xcn1 aown inn scn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdcn1 scn1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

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

* a split input finger over one unit a side
* The copy part shares the source, so only 2.0 of the 3.68 finger width reaches
* the output. That puts Q = 10 near the middle of the VQ range once the
* integrator losses are counted. Units in series would do the same, but their
* inner nodes add about 2 degrees of phase lead at 40 MHz. Each side is two
* halves over a 0.5/1 unit each, so that they can sit common-centroid.
xmp0 outn inp sp0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcp0 aown inp sp0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdp0 sp0 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmp1 outn inp sp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcp1 aown inp sp1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdp1 sp1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmn0 outp inn sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn0 aown inn sn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdn0 sn0 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmn1 outp inn sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn1 aown inn sn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdn1 sn1 vtune vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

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
