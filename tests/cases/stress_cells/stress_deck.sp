device table test bench

Vsupply supply 0 1.8
Vin     input  0 0.9
Xbench  supply 0 input output stress_top
.end
