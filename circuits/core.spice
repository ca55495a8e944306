* RODQF biquad core

.subckt rodqf_core xp xn bpp bpn lpp lpn vf vq vcmref varef ibias pd vdda vss
xbody xp xn bpp bpn lpp lpn vf vq vcmref varef ibias pd a1 a1 a2 a2 vdda vss rodqf_core_body
.ends

* The body brings out each CM sense line twice, as the driving node A (a1, a2)
* and as the CMFB inputs it feeds (a1s, a2s), so the loop bench can open them.
.subckt rodqf_core_body xp xn bpp bpn lpp lpn vf vq vcmref varef ibias pd a1 a1s a2 a2s vdda vss

* transconductors
* G1 senses the BP common mode for Gin, Gq and G2, and G2 senses LP for G1.
xgin xp xn bpp bpn vf a1s ain varef ibias vdda vss rodqf_ota_in
xgq bpn bpp bpp bpn vq a1s aq varef ibias vdda vss rodqf_ota_q
xg1 bpp bpn lpp lpn vf a2s a1 varef ibias vdda vss rodqf_ota
xg2 lpn lpp bpp bpn vf a1s a2 varef ibias vdda vss rodqf_ota

* VAREF replica
* One slice at VCMREF into one PMOS slice, the current density of the G1 and G2
* node A diodes, so VAREF is their node A voltage with the inputs at VCMREF.
xrm varef vcmref rs vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrd rs vf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xra varef varef vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* integrating capacitors, near 1.2 pF a node with the wiring and the loads
* The drawn BP wiring carries about 195 fF more than the LP wiring's 135 fF,
* so the BP pair is the smaller one.
xcbp bpp vss sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1
xcbn bpn vss sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1
xclp lpp vss sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
xcln lpn vss sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85

* IBIAS termination
* The current-mode CMFB needs no tail, so IBIAS only ends in this diode.
xbd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* power-down
* PD high pulls VF, VQ and IBIAS low and every node A and VAREF to VDDA, so no
* branch conducts.
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff1 vf pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff2 vq pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff3 ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff4 a1 pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff5 a2 pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff6 ain pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff7 aq pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff8 varef pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends
