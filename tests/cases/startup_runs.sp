Four start-up runs with known releases and amplitudes

* Each run writes startup_NAME.raw. I is the smaller output, at amp peak
* differential after its release and twice that before, with Q 0.02 V larger and
* lagging by 90 degrees. Releases fall at 30.05, 44.05, 35.05 and 40.05 ns, the
* lowest amplitude is in the third run, and every run ends at 60 ns.
.param f_lo  = 1.9g
.param amp   = 0.4
.param t_rel = 30n

Vdd   vdd 0 1.8
Vbyp  xdut.xbias.bypass 0 pwl(0 0 2.5n 0 2.6n 1.8 {t_rel} 1.8 {t_rel + 0.1n} 0)

Bip lo_ip 0 V = 1.4 + (1 + (time < t_rel)) * amp / 2 * sin(2 * pi * f_lo * time)
Bin lo_in 0 V = 1.4 - (1 + (time < t_rel)) * amp / 2 * sin(2 * pi * f_lo * time)
Bqp lo_qp 0 V = 1.4 + (1 + (time < t_rel)) * (amp + 0.02) / 2 * sin(2 * pi * f_lo * time - pi / 2)
Bqn lo_qn 0 V = 1.4 - (1 + (time < t_rel)) * (amp + 0.02) / 2 * sin(2 * pi * f_lo * time - pi / 2)

* tank at 0.55 V peak a side after the release and 0.65 V before, tail 1.1 V,
* vtune 1.0 V, en rising at 0.55 ns
Btp   xdut.tank_p 0 V = 1.8 + (0.55 + 0.1 * (time < t_rel)) * sin(2 * pi * f_lo * time)
Btn   xdut.tank_n 0 V = 1.8 - (0.55 + 0.1 * (time < t_rel)) * sin(2 * pi * f_lo * time)
Vtail xdut.xcore.tail 0 1.1
Vtune vtune 0 1.0
Ven   en 0 pwl(0 0 0.5n 0 0.6n 1.8)

.control
set num_threads=1
set names    = ( c0_v02 c0_v16 c7_v02 c7_v16 )
set freqs    = ( 1.9g   2.03g  1.7g   1.87g )
set amps     = ( 0.4    0.42   0.36   0.44 )
set releases = ( 30n    44n    35n    40n )
foreach run 1 2 3 4
  alterparam f_lo = $freqs[$run]
  alterparam amp = $amps[$run]
  alterparam t_rel = $releases[$run]
  reset
  tran 2p 60n
  write startup_{$names[$run]}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xcore.tail) v(xdut.xbias.bypass) v(vdd) v(en)
end
* the test fixture looks for case.raw
write case.raw v(lo_ip)
.endc
.end
