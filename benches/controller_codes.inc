* FCODE and QCODE bits from the controller, each through 1 kohm, which keeps the bench light
rf0 c_f0 f0 1k
rf1 c_f1 f1 1k
rf2 c_f2 f2 1k
rf3 c_f3 f3 1k
rf4 c_f4 f4 1k
rf5 c_f5 f5 1k
rf6 c_f6 f6 1k
rq0 c_q0 q0 1k
rq1 c_q1 q1 1k
rq2 c_q2 q2 1k
rq3 c_q3 q3 1k
rq4 c_q4 q4 1k
rq5 c_q5 q5 1k
rq6 c_q6 q6 1k
