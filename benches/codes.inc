* FCODE and QCODE bits at VDDD level from the deck's parameters fcode and qcode
vf0 f0 0 dc {vdd_digital*(fcode-2*floor(fcode/2))}
vf1 f1 0 dc {vdd_digital*(floor(fcode/2)-2*floor(fcode/4))}
vf2 f2 0 dc {vdd_digital*(floor(fcode/4)-2*floor(fcode/8))}
vf3 f3 0 dc {vdd_digital*(floor(fcode/8)-2*floor(fcode/16))}
vf4 f4 0 dc {vdd_digital*(floor(fcode/16)-2*floor(fcode/32))}
vf5 f5 0 dc {vdd_digital*(floor(fcode/32)-2*floor(fcode/64))}
vf6 f6 0 dc {vdd_digital*(floor(fcode/64)-2*floor(fcode/128))}
vq0 q0 0 dc {vdd_digital*(qcode-2*floor(qcode/2))}
vq1 q1 0 dc {vdd_digital*(floor(qcode/2)-2*floor(qcode/4))}
vq2 q2 0 dc {vdd_digital*(floor(qcode/4)-2*floor(qcode/8))}
vq3 q3 0 dc {vdd_digital*(floor(qcode/8)-2*floor(qcode/16))}
vq4 q4 0 dc {vdd_digital*(floor(qcode/16)-2*floor(qcode/32))}
vq5 q5 0 dc {vdd_digital*(floor(qcode/32)-2*floor(qcode/64))}
vq6 q6 0 dc {vdd_digital*(floor(qcode/64)-2*floor(qcode/128))}
