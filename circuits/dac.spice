* Equal-ratio conductance DAC with triode-replica servo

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

* The output current is piecewise exponential. b6..b4 pick a segment s, and
* every segment below s goes to the replica. Segment s itself is split by a
* 16-unit divider under b3..b0, so each segment is 16 equal steps and the
* segments grow by the same ratio (about 1.17). We chose this over a chain of
* switched mirrors because it is monotonic by construction and needs only one
* mirror, so it wakes quickly. The price is a step that varies by 8% inside a
* segment (about 0.9% to 1.1% in conductance).
*
* Range and centre: ubase and useg0..useg7 are unit counts of the PMOS array.
* Each segment is (ratio - 1) times the current below it, rounded, so code 0
* is ubase units and code 127 about 3.5 ubase. ndiode sets the unit current
* (10 uA / ndiode), so code 64 carries 10 uA * 108 / ndiode, 11.9 uA with 91.
* Code 0 gives 27 MHz at tt, just under the 28 MHz of the tuning range, and
* the slow corners need the top codes to reach 40 MHz at all, since the
* servo copies the triode conductance but not the input devices' gm.
* A higher top current leaves no headroom for VF at code 127 at ss_hot.
.subckt rodqf_dac b0 b1 b2 b3 b4 b5 b6 pd ibias vout vdda vss
+ ubase=58 useg0=10 useg1=11 useg2=13 useg3=16 useg4=18 useg5=22 useg6=25 useg7=29 ndiode=91

* Power-down polarity
xipd1 pd pdb vdda vss rodqf_dac_inv
xipd2 pdb pda vdda vss rodqf_dac_inv

* Bit buffers: nb is the complement, pb the true bit at VDDA level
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

* Thermometer t(j) = (s > j), with complement nt(j)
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
xu6 nt6 t6 vdda vss rodqf_dac_inv

* Active segment select, low when s = j
xd1 t0 nt1 sel1 vdda vss rodqf_dac_nand2
xd2 t1 nt2 sel2 vdda vss rodqf_dac_nand2
xd3 t2 nb6 sel3 vdda vss rodqf_dac_nand2
xd4 pb6 nt4 sel4 vdda vss rodqf_dac_nand2
xd5 t4 nt5 sel5 vdda vss rodqf_dac_nand2
xd6 t5 nt6 sel6 vdda vss rodqf_dac_nand2

* Bias mirror from ibias: 2.5 uA a unit of W/L 2 keeps VGS near 0.75 V
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* array diode feed 10 uA, tail bias 5 uA, output stage sink 15 uA
xna pgc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xns vout ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PMOS current array, unit W=0.5 L=1 at about 0.22 uA
* Diode and cascode: the cascode (gate low) holds the diode drain at the same
* potential as the array drains, so the unit current does not move with VDS.
* Cascodes are sized to the current density of the segment switches.
xpd pgd pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={ndiode} mult={ndiode} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpdc pgc pda pgd vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 as=1.015 ad=1.015 ps=7.58 pd=7.58
* base current, always to the replica
xpb dbase pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={ubase} mult={ubase} as=0.145 ad=0.145 ps=1.58 pd=1.58
xpbc rep pda dbase vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* segments
xps0 dseg0 pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={useg0} mult={useg0} as=0.145 ad=0.145 ps=1.58 pd=1.58
xps1 dseg1 pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={useg1} mult={useg1} as=0.145 ad=0.145 ps=1.58 pd=1.58
xps2 dseg2 pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={useg2} mult={useg2} as=0.145 ad=0.145 ps=1.58 pd=1.58
xps3 dseg3 pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={useg3} mult={useg3} as=0.145 ad=0.145 ps=1.58 pd=1.58
xps4 dseg4 pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={useg4} mult={useg4} as=0.145 ad=0.145 ps=1.58 pd=1.58
xps5 dseg5 pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={useg5} mult={useg5} as=0.145 ad=0.145 ps=1.58 pd=1.58
xps6 dseg6 pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={useg6} mult={useg6} as=0.145 ad=0.145 ps=1.58 pd=1.58
xps7 dseg7 pgc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 m={useg7} mult={useg7} as=0.145 ad=0.145 ps=1.58 pd=1.58

* Segment steering. An on switch has its gate at 0 V and runs saturated, so it
* also cascodes its segment. W/L 1.7 matches the divider's current density.
xso0 rep nt0 dseg0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xso1 rep nt1 dseg1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xso2 rep nt2 dseg2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xso3 rep nb6 dseg3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xso4 rep nt4 dseg4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xso5 rep nt5 dseg5 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xso6 rep nt6 dseg6 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsv0 div t0 dseg0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsv1 div sel1 dseg1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsv2 div sel2 dseg2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsv3 div sel3 dseg3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsv4 div sel4 dseg4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsv5 div sel5 dseg5 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsv6 div sel6 dseg6 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsv7 div nt6 dseg7 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsd1 vss t0 dseg1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsd2 vss t1 dseg2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsd3 vss t2 dseg3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsd4 vss pb6 dseg4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsd5 vss t4 dseg5 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsd6 vss t5 dseg6 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsd7 vss t6 dseg7 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* Divider of the active segment, 8:4:2:1 plus one unit always dumped
* W=0.42 L=4 units sit near 0.2 V overdrive, so a unit matches to about 5%.
xv3o rep nb3 div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=8 mult=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xv3d vss pb3 div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=8 mult=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xv2o rep nb2 div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=4 mult=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xv2d vss pb2 div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=4 mult=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xv1o rep nb1 div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=2 mult=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xv1d vss pb1 div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=2 mult=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xv0o rep nb0 div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xv0d vss pb0 div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvt vss pda div vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Replica of the core's degeneration unit
xrep rep vout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Output load. The servo is compensated for about 3 pF on VF, and the core's
* gates alone are under 1 pF, so the loop rang at low codes at ff_cold.
xcl vout vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Drain reference VDDA/9, 2 uA through nine equal segments
* The switch sits at the bottom, so that VREF rises to VDDA in power-down and
* holds the input pair off.
xr1 vdda r1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xr8 r7 vref vss sky130_fd_pr__res_high_po w=0.35 l=100
xr9 vref rbot vss sky130_fd_pr__res_high_po w=0.35 l=100
* W=4 keeps the switch under 0.5% of a segment
xrsw rbot pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Servo amplifier, first stage
* PMOS pair because both inputs sit near 0.2 V. Wells tied to the tail to
* keep the threshold down for headroom at ss_cold.
xpt ptail ptail vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* tail 10 uA, wide for a low saturation voltage
xptl tail ptail vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* W=3 L=1 pair at 5 uA each, about 0.15 V overdrive
* 10 kohm degeneration sets gm near 70 uS and cuts its spread with temperature
xm1 xload vref sa tail sky130_fd_pr__pfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm2 yout rep sb tail sky130_fd_pr__pfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xrsa tail sa vss sky130_fd_pr__res_high_po w=0.35 l=9
xrsb tail sb vss sky130_fd_pr__res_high_po w=0.35 l=9
* NMOS load, L=2 for low mismatch and output conductance. A larger pair and
* load (for less offset) dropped the margin at ff_cold to 29 degrees.
xml1 xload xload vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xml2 yout xload vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Second stage, PMOS common source so that VF can be pulled up fast on wake-up
* W=10 L=0.5 runs near weak inversion at 15 uA for the most gm per current.
* The source switch lets YOUT rest at 0 V in power-down, so the stage starts
* fully on instead of first slewing YOUT down through the Miller capacitor.
* W=10 drops under 10 mV, L=0.35 against leakage in power-down
xmsw vsrc pda vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmo vout yout vsrc vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Slew boost: while the replica drain is far above VREF (VF too low, as on
* wake-up) this pulls YOUT down hard. It is off once the drain is back near
* 0.2 V, where it leaks only nanoamperes into YOUT (L=0.5 for that).
xbst1 yout rep bst vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* limited to 20 uA by the bias mirror, and off until ibias is up
xbst2 bst ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Miller compensation with a nulling resistor, 1.2 pF below code 64 and
* 0.4 pF above. The loop gain through the replica falls about 3.5 times from
* code 0 to 127, so the upper half gets the smaller capacitor to keep the loop
* bandwidth more even. Switching the tail instead moved the offset by 0.7 mV.
xcc cz vout sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
xccs czs nb6 cz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcc2 czs vout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrz yout cz vss sky130_fd_pr__res_high_po w=0.35 l=35

* Power-down clamps, minimum length where they only need to hold a node
xkd ibias pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkv vout pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xky yout pda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* L=0.35 on the PMOS clamps, because at L=0.15 they leak 30 nA at ff_hot
xkp pgc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkt ptail pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Estimated wire loads
cwrep rep vss 20f
cwdiv div vss 10f
cwpg pgc vss 30f
cwvref vref vss 5f
.ends

* Q DAC: the same cell behind inverted bits, so that a higher QCODE lowers Gq
* and raises Q. The unit current is 8% higher than the F DAC's because Gq
* locks at a somewhat higher conductance per unit than G1 and G2.
.subckt rodqf_dac_q b0 b1 b2 b3 b4 b5 b6 pd ibias vout vdda vss
xi0 b0 n0 vdda vss rodqf_dac_inv
xi1 b1 n1 vdda vss rodqf_dac_inv
xi2 b2 n2 vdda vss rodqf_dac_inv
xi3 b3 n3 vdda vss rodqf_dac_inv
xi4 b4 n4 vdda vss rodqf_dac_inv
xi5 b5 n5 vdda vss rodqf_dac_inv
xi6 b6 n6 vdda vss rodqf_dac_inv
xdac n0 n1 n2 n3 n4 n5 n6 pd ibias vout vdda vss rodqf_dac ndiode=84
.ends
