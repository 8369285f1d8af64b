* Cross pair operating point: each side diode-connected through the other at 2.5 mA

Xdut da db sa sb vss xpair_w48_l0p13_nf24_d1_ring
Vss vss 0 0
Vsa sa 0 0
Vsb sb 0 0
Ida 0 da 2.5m
Idb 0 db 2.5m

.control
set num_threads=1
op
let vgs_v = 0.5 * (v(da) + v(db)) + 0.5 * abs(v(da) - v(db))
print vgs_v
.endc
.end
