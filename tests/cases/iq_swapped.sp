I/Q pair with Q leading I

* I at 0.5 V peak, Q at 0.475 V peak leading by 90 degrees
Vip lo_ip 0 sin(1.4  0.25   1.895g 0 0    0)
Vin lo_in 0 sin(1.4 -0.25   1.895g 0 0    0)
Vqp lo_qp 0 sin(1.4  0.2375 1.895g 0 0   90)
Vqn lo_qn 0 sin(1.4 -0.2375 1.895g 0 0   90)

.control
set num_threads=1
tran 1p 30n
write case.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
