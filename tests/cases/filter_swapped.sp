Filter outputs with Q leading I

* I at 80 mV differential peak, Q at 76 mV leading by 90 degrees
Vip i_p 0 sin(1.46  0.040 1.895g 0 0    0)
Vin i_n 0 sin(1.46 -0.040 1.895g 0 0    0)
Vqp q_p 0 sin(1.46  0.038 1.895g 0 0   90)
Vqn q_n 0 sin(1.46 -0.038 1.895g 0 0   90)

.control
set num_threads=1
tran 1p 30n
write case.raw v(i_p) v(i_n) v(q_p) v(q_n)
.endc
.end
