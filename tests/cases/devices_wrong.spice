* Devices test case: two kit devices outside the allowed set
.subckt devices_wrong a b vdda vss
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* a comment naming sky130_fd_pr__pfet_01v8_hvt is not a device
xp1 a b vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr1 a b vss sky130_fd_pr__res_high_po w=1 l=10
xc1 a
+ b sky130_fd_pr__cap_mim_m3_2 w=10 l=10
xbuf a b vss vss vdda vdda sky130_fd_sc_hd__buf_1
.ends
