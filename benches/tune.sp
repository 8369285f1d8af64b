* Tune: f0 at both vtune ends, switch on and off

Xdut vdd vddb vss vtune sw ibias out3p out3n t1p t1n ftvco
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0
Vtune vtune 0 0
Vsw sw 0 {vdd}
Ibias ibias 0 50u

* Each run starts from its operating point, which also sets the tail's filtered gate.
* Start the tank with 2 mA into t1p for 100 ps, 20 ps after the operating point
Ikick t1n t1p pulse(0 2m 20p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Run 12 ns with a 1 ps step, over 80 cycles of f0. A second tran after alter
* starts from a broken operating point, so reset first and alter again after it.
tran 1p 12n 0 1p
wrdata tune_v0_on.txt v(t1p) v(t1n) v(xdut.tap)

reset
alter vtune dc=1.2
tran 1p 12n 0 1p
wrdata tune_v1_on.txt v(t1p) v(t1n) v(xdut.tap)

reset
alter vtune dc=1.2
alter vsw dc=0
tran 1p 12n 0 1p
wrdata tune_v1_off.txt v(t1p) v(t1n) v(xdut.tap)

reset
alter vsw dc=0
tran 1p 12n 0 1p
wrdata tune_v0_off.txt v(t1p) v(t1n) v(xdut.tap)
.endc
.end
