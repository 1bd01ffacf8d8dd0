Filter outputs with known phase and amplitude error

* I at 80 mV differential peak, Q at 72 mV lagging by 88 degrees, both on vcm
Vip i_p 0 sin(1.46  0.040 1.895g 0 0    0)
Vin i_n 0 sin(1.46 -0.040 1.895g 0 0    0)
Vqp q_p 0 sin(1.46  0.036 1.895g 0 0  -88)
Vqn q_n 0 sin(1.46 -0.036 1.895g 0 0  -88)

.control
set num_threads=1
tran 1p 30n
write case.raw v(i_p) v(i_n) v(q_p) v(q_n)
.endc
.end
