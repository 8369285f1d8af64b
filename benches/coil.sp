* Differential impedance of the tank coils, spiral capacitance included

* Tank-1 coil at f0, driven between its ends, centre tap open
Xt1 a1 c1 b1 vss inductor_ct_w8_s2p1_d170_n2_ring
It1 b1 a1 dc 0 ac 1

* Tank-2 coil at 3f0
Xt2 a2 c2 b2 vss inductor_ct_w6_s2p1_d60_n2_ring
It2 b2 a2 dc 0 ac 1

* Hold the ends near ground for the operating point
Ra1 a1 0 1e9
Rb1 b1 0 1e9
Ra2 a2 0 1e9
Rb2 b2 0 1e9
Vss vss 0 0

.control
set num_threads=1
ac lin 1 8e9 8e9
let z1 = v(a1) - v(b1)
let tank1_l8_nh = imag(z1) / (2 * pi * 8e9) * 1e9
let tank1_q8 = imag(z1) / real(z1)
print tank1_l8_nh tank1_q8
ac lin 1 24e9 24e9
let z2 = v(a2) - v(b2)
let tank2_l24_nh = imag(z2) / (2 * pi * 24e9) * 1e9
let tank2_q24 = imag(z2) / real(z2)
print tank2_l24_nh tank2_q24
.endc
.end
