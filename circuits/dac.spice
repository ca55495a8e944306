* RODQF tuning DACs: equal-ratio current DACs whose servos hold the transconductance of replica slices
*
* Each servo drives a replica slice pair, one side at VCMREF + dV and one at VCMREF - dV, and sets the
* triode gate (VF or VQ) so that the pair's current difference equals the DAC current. The slices are the
* core's own, so gm = I_DAC / (2 dV N) for N slices a side, and dV = VDDA/18 comes from a resistor ratio.
* f0 at a code then depends mainly on VDDA and the capacitors; what the slice's gm at a large step leaves
* over process and temperature still moves it, so the filter is tuned again after a change of temperature.
*
* Servo, the same in both DACs:
*   side A (gate VP) sinks I_A from node RA, side B (gate VN) sinks I_B from node RB
*   the DAC sources I_DAC into RA, so the cascode above RA carries I_A - I_DAC
*   that current is mirrored onto YB, where cascode B takes I_B: YB rises when I_A - I_B > I_DAC
*   a PMOS common-source stage from YB drives the triode gate, Miller-compensated from YB
* Both cascodes carry the same current when the loop holds, so RA and RB sit at the same voltage and the
* two replica sides see the same drain voltage.

* Logic gates for the segment decoder, on VDDA
* Minimum width. PMOS L=0.35 because at L=0.15 each one leaks 30 nA at ff_hot.
.subckt rodqf_dac_inv a y vdda vss
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt rodqf_dac_nand2 a b y vdda vss
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt rodqf_dac_nand3 a b c y vdda vss
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt rodqf_dac_nor2 a b y vdda vss
xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt rodqf_dac_nor3 a b c y vdda vss
xpa mid1 a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb mid2 b mid1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c mid2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

* y = not(a1 a2 + b)
.subckt rodqf_dac_aoi21 a1 a2 b y vdda vss
xpa1 mid a1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpa2 mid a2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna1 y a1 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna2 low a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

* y = not((a1 + a2) b)
.subckt rodqf_dac_oai21 a1 a2 b y vdda vss
xpa1 mid a1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpa2 y a2 mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna1 y a1 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna2 y a2 low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb low b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

* Segment decoder. The code is 16 s + d: b6..b4 pick the segment s, b3..b0 the sixteenths d.
* t(j) = (s > j) with complement nt(j); sel(j) is low when s = j. nb and pb are the bits at VDDA level.
.subckt rodqf_dac_decode b0 b1 b2 b3 b4 b5 b6 nt0 nt1 nt2 nb6 nt4 nt5 nt6 t0 sel1 sel2 sel3 sel4 sel5 sel6
+ nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3 vdda vss
xib0 b0 nb0 vdda vss rodqf_dac_inv
xib1 b1 nb1 vdda vss rodqf_dac_inv
xib2 b2 nb2 vdda vss rodqf_dac_inv
xib3 b3 nb3 vdda vss rodqf_dac_inv
xib4 b4 nb4 vdda vss rodqf_dac_inv
xib5 b5 nb5 vdda vss rodqf_dac_inv
xib6 b6 nb6 vdda vss rodqf_dac_inv
xjb0 nb0 pb0 vdda vss rodqf_dac_inv
xjb1 nb1 pb1 vdda vss rodqf_dac_inv
xjb2 nb2 pb2 vdda vss rodqf_dac_inv
xjb3 nb3 pb3 vdda vss rodqf_dac_inv
xjb4 nb4 pb4 vdda vss rodqf_dac_inv
xjb5 nb5 pb5 vdda vss rodqf_dac_inv
xjb6 nb6 pb6 vdda vss rodqf_dac_inv
xt0 pb4 pb5 pb6 nt0 vdda vss rodqf_dac_nor3
xt1 pb5 pb6 nt1 vdda vss rodqf_dac_nor2
xt2 pb5 pb4 pb6 nt2 vdda vss rodqf_dac_aoi21
xt4 pb5 pb4 pb6 nt4 vdda vss rodqf_dac_oai21
xt5 pb6 pb5 nt5 vdda vss rodqf_dac_nand2
xt6 pb6 pb5 pb4 nt6 vdda vss rodqf_dac_nand3
xu0 nt0 t0 vdda vss rodqf_dac_inv
xu1 nt1 t1 vdda vss rodqf_dac_inv
xu2 nt2 t2 vdda vss rodqf_dac_inv
xu4 nt4 t4 vdda vss rodqf_dac_inv
xu5 nt5 t5 vdda vss rodqf_dac_inv
xd1 t0 nt1 sel1 vdda vss rodqf_dac_nand2
xd2 t1 nt2 sel2 vdda vss rodqf_dac_nand2
xd3 t2 nb6 sel3 vdda vss rodqf_dac_nand2
xd4 pb6 nt4 sel4 vdda vss rodqf_dac_nand2
xd5 t4 nt5 sel5 vdda vss rodqf_dac_nand2
xd6 t5 nt6 sel6 vdda vss rodqf_dac_nand2
.ends

* Inverter whose low level is VLOW (the cascode gate PCAS), for the gates of the divider devices
.subckt rodqf_dac_lsinv a y vlow vdda vss
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn y a vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

* Current array: base plus eight segments of PMOS units W=0.5 L=0.5 on gate PG, steered by the decoder.
* Code 16 s + d gives base + segments 0..s-1 + d/16 of segment s, monotonic by construction. Each step
* inside segment s is useg(s)/16 units, so a segment of ratio r has steps from (r-1)/16 down to
* (r-1)/16/r. Every group has an LVT cascode on PCAS at the same current density, so all unit drains sit
* at one voltage whether the group is divided, fully on or at the diode. PC is low when the DAC runs.
.subckt rodqf_dac_array pg pcas pc out vdda vss nt0 nt1 nt2 nb6 nt4 nt5 nt6 t0 sel1 sel2 sel3 sel4 sel5 sel6 nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3
+ ubase=400 useg0=108 useg1=40 useg2=43 useg3=47 useg4=50 useg5=54 useg6=59 useg7=63
xpbase dbase pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={ubase} mult={ubase} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpseg0 dseg0 pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={useg0} mult={useg0} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpseg1 dseg1 pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={useg1} mult={useg1} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpseg2 dseg2 pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={useg2} mult={useg2} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpseg3 dseg3 pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={useg3} mult={useg3} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpseg4 dseg4 pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={useg4} mult={useg4} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpseg5 dseg5 pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={useg5} mult={useg5} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpseg6 dseg6 pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={useg6} mult={useg6} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpseg7 dseg7 pg vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={useg7} mult={useg7} as=0.145 ad=0.145 ps=1.58 pd=1.58
* cascodes on PCAS, W/L of 0.1 a unit: the unit drains sit at VDDA - 0.5 V in every state
xcbase out pcas dbase vdda sky130_fd_pr__pfet_01v8_lvt w={ubase*0.05} l=0.5 as={ubase*0.0145} ad={ubase*0.0145} ps={ubase*0.1+0.58} pd={ubase*0.1+0.58}
xcseg0 eseg0 pcas dseg0 vdda sky130_fd_pr__pfet_01v8_lvt w={max(useg0*0.05,0.42)} l=0.5 as={useg0*0.0145} ad={useg0*0.0145} ps={useg0*0.1+0.58} pd={useg0*0.1+0.58}
xcseg1 eseg1 pcas dseg1 vdda sky130_fd_pr__pfet_01v8_lvt w={max(useg1*0.05,0.42)} l=0.5 as={useg1*0.0145} ad={useg1*0.0145} ps={useg1*0.1+0.58} pd={useg1*0.1+0.58}
xcseg2 eseg2 pcas dseg2 vdda sky130_fd_pr__pfet_01v8_lvt w={max(useg2*0.05,0.42)} l=0.5 as={useg2*0.0145} ad={useg2*0.0145} ps={useg2*0.1+0.58} pd={useg2*0.1+0.58}
xcseg3 eseg3 pcas dseg3 vdda sky130_fd_pr__pfet_01v8_lvt w={max(useg3*0.05,0.42)} l=0.5 as={useg3*0.0145} ad={useg3*0.0145} ps={useg3*0.1+0.58} pd={useg3*0.1+0.58}
xcseg4 eseg4 pcas dseg4 vdda sky130_fd_pr__pfet_01v8_lvt w={max(useg4*0.05,0.42)} l=0.5 as={useg4*0.0145} ad={useg4*0.0145} ps={useg4*0.1+0.58} pd={useg4*0.1+0.58}
xcseg5 eseg5 pcas dseg5 vdda sky130_fd_pr__pfet_01v8_lvt w={max(useg5*0.05,0.42)} l=0.5 as={useg5*0.0145} ad={useg5*0.0145} ps={useg5*0.1+0.58} pd={useg5*0.1+0.58}
xcseg6 eseg6 pcas dseg6 vdda sky130_fd_pr__pfet_01v8_lvt w={max(useg6*0.05,0.42)} l=0.5 as={useg6*0.0145} ad={useg6*0.0145} ps={useg6*0.1+0.58} pd={useg6*0.1+0.58}
xcseg7 eseg7 pcas dseg7 vdda sky130_fd_pr__pfet_01v8_lvt w={max(useg7*0.05,0.42)} l=0.5 as={useg7*0.0145} ad={useg7*0.0145} ps={useg7*0.1+0.58} pd={useg7*0.1+0.58}
* segments below s to the output through their cascodes; segment s straight from its units to the
* divider, whose devices cascode it; segments above s left open (no current). The switches to the
* divider are standard-threshold: as LVT devices they leaked several uA from the open segments at ff_hot.
xso0 out nt0 eseg0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso1 out nt1 eseg1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso2 out nt2 eseg2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso3 out nb6 eseg3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso4 out nt4 eseg4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso5 out nt5 eseg5 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso6 out nt6 eseg6 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsv0 div t0 dseg0 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsv1 div sel1 dseg1 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsv2 div sel2 dseg2 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsv3 div sel3 dseg3 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsv4 div sel4 dseg4 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsv5 div sel5 dseg5 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsv6 div sel6 dseg6 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsv7 div nt6 dseg7 vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
* divider of the active segment, 8:4:2:1 plus one unit always dumped: sixteenths d of the segment.
* Its LVT devices have their gates at PCAS when on and at VDDA when off, so DIV sits where the
* cascodes hold the unit drains.
xlo0 pb0 go0 pcas vdda vss rodqf_dac_lsinv
xld0 nb0 gd0 pcas vdda vss rodqf_dac_lsinv
xlo1 pb1 go1 pcas vdda vss rodqf_dac_lsinv
xld1 nb1 gd1 pcas vdda vss rodqf_dac_lsinv
xlo2 pb2 go2 pcas vdda vss rodqf_dac_lsinv
xld2 nb2 gd2 pcas vdda vss rodqf_dac_lsinv
xlo3 pb3 go3 pcas vdda vss rodqf_dac_lsinv
xld3 nb3 gd3 pcas vdda vss rodqf_dac_lsinv
xlt pcn gt pcas vdda vss rodqf_dac_lsinv
xlp pc pcn vdda vss rodqf_dac_inv
xv3o out go3 div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=8 mult=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xv3d vss gd3 div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=8 mult=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xv2o out go2 div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xv2d vss gd2 div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xv1o out go1 div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xv1d vss gd1 div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xv0o out go0 div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xv0d vss gd0 div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xvt vss gt div vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwdiv div vss 10f
.ends

* Replica step VCMREF +- dV, dV = VDDA/18, and the cascode gate VC
* Each half is nine equal resistors, eight from the rail to the tap and one from the tap to VCMREF, so
* VP - VN = (VDDA - VCMREF)/9 + VCMREF/9 = VDDA/9 whatever the VCMREF buffer's offset, and the pair's
* centre follows VCMREF. W=1 L=140 segments (about 45 kohm each, 2.2 uA) match to 0.2%. VC sits three
* segments above VP, VT four below VN. Both ends are switched, so VP, VN and VC fall to VCMREF (0 V) in power-down.
.subckt rodqf_dac_step vdda vcmref vp vn vc vt pda pdb vss
xrt0 rtop t7 vss sky130_fd_pr__res_high_po w=1 l=140
xrt1 t7 t6 vss sky130_fd_pr__res_high_po w=1 l=140
xrt2 t6 t5 vss sky130_fd_pr__res_high_po w=1 l=140
xrt3 t5 t4 vss sky130_fd_pr__res_high_po w=1 l=140
xrt4 t4 vc vss sky130_fd_pr__res_high_po w=1 l=140
xrt5 vc t2 vss sky130_fd_pr__res_high_po w=1 l=140
xrt6 t2 t1 vss sky130_fd_pr__res_high_po w=1 l=140
xrt7 t1 vp vss sky130_fd_pr__res_high_po w=1 l=140
xrp vp vcmref vss sky130_fd_pr__res_high_po w=1 l=140
xrn vcmref vn vss sky130_fd_pr__res_high_po w=1 l=140
xrb0 vn b1 vss sky130_fd_pr__res_high_po w=1 l=140
xrb1 b1 b2 vss sky130_fd_pr__res_high_po w=1 l=140
xrb2 b2 b3 vss sky130_fd_pr__res_high_po w=1 l=140
xrb3 b3 vt vss sky130_fd_pr__res_high_po w=1 l=140
xrb4 vt b5 vss sky130_fd_pr__res_high_po w=1 l=140
xrb5 b5 b6 vss sky130_fd_pr__res_high_po w=1 l=140
xrb6 b6 b7 vss sky130_fd_pr__res_high_po w=1 l=140
xrb7 b7 rbot vss sky130_fd_pr__res_high_po w=1 l=140
xswt rtop pda vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xswb rbot pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

* Servo amplifier
* DA: PMOS diode of cascode A's current; its mirror and cascode B meet at YB. MO (LVT, near weak
* inversion, so that VF reaches VDDA - 0.1 V) drives the triode gate from YB, with a source switch so that
* YB can rest at 0 V in power-down and MO starts fully on. Miller capacitor CC with nulling resistor RZ
* from YB to the output; RZ above 1/gm(MO) puts the zero in the left half plane near 15 MHz. NB is the
* NMOS bias gate (2.5 uA a W=2 L=1 unit) for the output stage sink of nsink units.
.subckt rodqf_dac_amp da yb vout nb pda vdda vss md=6 mdd=24 ldd=0.5 mo=7 nsink=20 ccw=55 rzl=3
* self-cascoded mirror: the source-side devices run near triode under drain-side devices of eight
* times their W/L, so the mirror's output resistance is high and YB can sit above DA. A plain mirror
* at L=1 lost 13% of its current at ff_hot, where MO's VSG leaves YB 0.35 V below VDDA.
xpds xd da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m={md} mult={md} as=1.74 ad=1.74 ps=12.58 pd=12.58
xpdd da da xd vdda sky130_fd_pr__pfet_01v8_lvt w=6 l={ldd} m={mdd} mult={mdd} as=1.74 ad=1.74 ps=12.58 pd=12.58
xpms xm da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1 m={md} mult={md} as=1.74 ad=1.74 ps=12.58 pd=12.58
xpmd yb da xm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l={ldd} m={mdd} mult={mdd} as=1.74 ad=1.74 ps=12.58 pd=12.58
xmsw vsrc pda vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmo vout yb vsrc vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m={mo} mult={mo} as=1.45 ad=1.45 ps=10.58 pd=10.58
xns vout nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={nsink} mult={nsink} as=0.58 ad=0.58 ps=4.58 pd=4.58
xrz yb cz vss sky130_fd_pr__res_high_po w=0.35 l={rzl}
xcc cz vout sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
* power-down clamps: YB and the output to 0 V
xky yb pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkv vout pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwyb yb vss 10f
.ends

* F DAC: FCODE to VF
* Range: 382 units at code 0, segment 0 of 1.52 (3.2 to 2.1% steps over codes 0 to 16), segments 1 to 6
* of 1.083 (0.46 to 0.52% current steps over the middle 96 codes, 0.43 to 0.50% in f0, since f0 follows
* the current to the power 0.86 to 0.95) and segment 7 of 1.32 (2.0 to 1.5% steps), with ndiode units
* carrying 20 uA from IBIAS: 57, 87, 140 and 182 uA at codes 0, 16, 112 and 127 with 10 uA into IREF.
* Every corner's AC lock code falls in the middle 96 codes, the fast corners stay under 28 MHz at code 0
* and the slow ones reach 52 MHz at code 127, with VF about 0.2 V under VDDA at ss_hot.
* ISHD sources an eighth of the DAC current, the reference of the Q DAC.
.subckt rodqf_dac b0 b1 b2 b3 b4 b5 b6 pd ibias vcmref vout ishd vdda vss
+ ubase=382 useg0=198 useg1=48 useg2=52 useg3=56 useg4=61 useg5=66 useg6=72 useg7=300 ndiode=134

* power-down polarity
xipd1 pd pdb vdda vss rodqf_dac_inv
xipd2 pdb pda vdda vss rodqf_dac_inv

xdec b0 b1 b2 b3 b4 b5 b6 nt0 nt1 nt2 nb6 nt4 nt5 nt6 t0 sel1 sel2 sel3 sel4 sel5 sel6 nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3 vdda vss rodqf_dac_decode

* IBIAS: 2.5 uA a W=4 L=4 unit, 20 uA to the array's diode (its gate wakes in 0.15 us). The ratio sets
* the DAC current, so the units are 16 um2: at W=2 L=1 the pair alone moved gm by 2.3% rms. The cascode
* bias and the servo's output stage take W=2 L=1 copies at about 1.7 and 50 uA.
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xna pgc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode gate: a standard-threshold diode, so the LVT cascodes hold the unit drains about one threshold
* difference (0.45 to 0.6 V) below VDDA
xpcs pcas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* array diode, cascoded like every group of the array
xpd pgd pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={ndiode} mult={ndiode} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpdc pgc pcas pgd vdda sky130_fd_pr__pfet_01v8_lvt w={ndiode*0.05} l=0.5 as={ndiode*0.0145} ad={ndiode*0.0145} ps={ndiode*0.1+0.58} pd={ndiode*0.1+0.58}
xarr pgc pcas pda ra vdda vss nt0 nt1 nt2 nb6 nt4 nt5 nt6 t0 sel1 sel2 sel3 sel4 sel5 sel6 nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3 rodqf_dac_array ubase={ubase} useg0={useg0} useg1={useg1}
+ useg2={useg2} useg3={useg3} useg4={useg4} useg5={useg5} useg6={useg6} useg7={useg7}
* shadow: an eighth of every group (cumulative counts rounded), the Q DAC's reference
xshd pgc pcas pda ishd vdda vss nt0 nt1 nt2 nb6 nt4 nt5 nt6 t0 sel1 sel2 sel3 sel4 sel5 sel6 nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3 rodqf_dac_array ubase=48 useg0=24 useg1=7 useg2=6 useg3=7
+ useg4=8 useg5=8 useg6=9 useg7=34

xstep vdda vcmref vp vn vc vt pda pdb vss rodqf_dac_step

* replica: 20 slices a side, each an input finger 1.6/0.5 over a triode unit 1/1 on VF, as in rodqf_ota
* (common-centroid when drawn). The triode gates VFR join the output through VBRK, a 0 V source where the
* loop bench breaks the servo loop.
vbrk vfr vout 0
xraf0 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf1 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf2 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf3 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf4 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf5 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf6 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf7 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf8 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf9 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf10 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf11 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf12 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf13 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf14 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf15 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf16 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf17 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf18 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xraf19 ra vp sa vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrau0 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau1 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau2 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau3 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau4 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau5 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau6 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau7 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau8 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau9 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau10 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau11 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau12 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau13 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau14 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau15 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau16 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau17 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau18 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrau19 sa vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbf0 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf1 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf2 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf3 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf4 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf5 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf6 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf7 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf8 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf9 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf10 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf11 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf12 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf13 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf14 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf15 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf16 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf17 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf18 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbf19 rb vn sb vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xrbu0 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu1 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu2 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu3 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu4 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu5 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu6 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu7 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu8 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu9 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu10 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu11 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu12 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu13 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu14 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu15 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu16 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu17 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu18 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbu19 sb vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* cascodes: both carry I_B once the loop holds
xca da vc ra vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcb yb vc rb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* start-up: while side A carries less than the DAC current, RA rises towards VDDA - 0.5 V and the excess
* DAC current flows through XBD and is mirrored onto YB, which pulls the output stage on. XBD's gate is
* VT = VN/2 (0.38 to 0.42 V), so it conducts once RA is a threshold above that and is off (VSG at most
* 0.1 V) while the loop holds RA near 0.45 V. Without it VF could rest near 0.4 V with side A off.
xbd bd vt ra vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbn bd bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbm yb bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

xamp da yb vout ibias pda vdda vss rodqf_dac_amp md=6 mdd=24 ldd=0.5 mo=7 nsink=16 ccw=55 rzl=3

* power-down clamps
xkd ibias pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* L=0.35 on the PMOS clamp, because at L=0.15 it leaks 30 nA at ff_hot
xkp pgc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire loads
cwra ra vss 30f
cwrb rb vss 20f
cwda da vss 20f
cwpg pgc vss 30f
.ends

* Q DAC: QCODE to VQ, on a reference that follows the F DAC current
* ISHD (an eighth of the F DAC current) is mirrored into the diode of a second array, so the Q DAC current
* and with it Gq/G depend on QCODE alone. The bits are inverted, so that a higher QCODE lowers Gq and
* raises Q. Range: 120 units at inverted code 0 and eight segments of 1.21 (1.2% steps, 4.5:1 in all).
* The diode's 440 units put the lock codes of ss_cold and ff_hot about equally far from 0 and 127.
* The replica is 4 slices a side of Gq's slice (fingers 1.4/0.5 and 1.2/0.5 over one triode unit, as
* in rodqf_ota_q), both fingers into the replica drain.
.subckt rodqf_dac_q b0 b1 b2 b3 b4 b5 b6 pd ibias ishd vcmref vout vdda vss
+ ubase=120 useg0=25 useg1=31 useg2=37 useg3=44 useg4=55 useg5=65 useg6=79 useg7=96 ndiode=440

xipd1 pd pdb vdda vss rodqf_dac_inv
xipd2 pdb pda vdda vss rodqf_dac_inv
xi0 b0 n0 vdda vss rodqf_dac_inv
xi1 b1 n1 vdda vss rodqf_dac_inv
xi2 b2 n2 vdda vss rodqf_dac_inv
xi3 b3 n3 vdda vss rodqf_dac_inv
xi4 b4 n4 vdda vss rodqf_dac_inv
xi5 b5 n5 vdda vss rodqf_dac_inv
xi6 b6 n6 vdda vss rodqf_dac_inv
xdec n0 n1 n2 n3 n4 n5 n6 nt0 nt1 nt2 nb6 nt4 nt5 nt6 t0 sel1 sel2 sel3 sel4 sel5 sel6 nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3 vdda vss rodqf_dac_decode

* reference from the F DAC, mirrored 1:2 into the array diode
xnr ishd ishd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnra pgc ishd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpd pgd pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m={ndiode} mult={ndiode} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpdc pgc pcas pgd vdda sky130_fd_pr__pfet_01v8_lvt w={ndiode*0.05} l=0.5 as={ndiode*0.0145} ad={ndiode*0.0145} ps={ndiode*0.1+0.58} pd={ndiode*0.1+0.58}
xarr pgc pcas pda ra vdda vss nt0 nt1 nt2 nb6 nt4 nt5 nt6 t0 sel1 sel2 sel3 sel4 sel5 sel6 nb0 nb1 nb2 nb3 pb0 pb1 pb2 pb3 rodqf_dac_array ubase={ubase} useg0={useg0} useg1={useg1}
+ useg2={useg2} useg3={useg3} useg4={useg4} useg5={useg5} useg6={useg6} useg7={useg7}

* IBIAS: 2.5 uA a W=2 L=1 unit, 2.5 uA to the cascode bias and 20 uA to the servo's output stage
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnc pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpcs pcas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

xstep vdda vcmref vp vn vc vt pda pdb vss rodqf_dac_step

* replica: 4 Gq slices a side; VBRK as in the F DAC
vbrk vfr vout 0
xraf0 ra vp sa0 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrac0 ra vp sa0 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrau0 sa0 vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xraf1 ra vp sa1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrac1 ra vp sa1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrau1 sa1 vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xraf2 ra vp sa2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrac2 ra vp sa2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrau2 sa2 vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xraf3 ra vp sa3 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrac3 ra vp sa3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrau3 sa3 vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbf0 rb vn sb0 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrbc0 rb vn sb0 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrbu0 sb0 vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbf1 rb vn sb1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrbc1 rb vn sb1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrbu1 sb1 vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbf2 rb vn sb2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrbc2 rb vn sb2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrbu2 sb2 vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbf3 rb vn sb3 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 as=0.406 ad=0.406 ps=3.38 pd=3.38
xrbc3 rb vn sb3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrbu3 sb3 vfr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xca da vc ra vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcb yb vc rb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* start-up as in the F DAC
xbd bd vt ra vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbn bd bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbm yb bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

xamp da yb vout ibias pda vdda vss rodqf_dac_amp md=3 mdd=12 ldd=0.5 mo=3 nsink=8 ccw=28 rzl=6

xkd ibias pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xks ishd pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkp pgc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

cwra ra vss 20f
cwrb rb vss 10f
cwda da vss 10f
cwpg pgc vss 30f
.ends
