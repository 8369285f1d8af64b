* Edges: f0 rejection, 3f0 swing, core current and device stress at both band ends

Xdut vdd vddb vss vtune sw ibias out3p out3n t1p t1n ftvco
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0
Vtune vtune 0 0
Vsw sw 0 {vdd}
Ibias ibias 0 50u

* Output load of the next stage
Cloadp out3p 0 50f
Cloadn out3n 0 50f

* Start the tank with 2 mA into t1p for 100 ps, 20 ps after the operating point
Ikick t1n t1p pulse(0 2m 20p 10p 10p 100p 1)

* coil coupling: begin
* tank1 and tank2: M -5.608 pH, k -0.006977, geometric sign -, bench sign +
K_tank1_tank2_11 l.xdut.xtank1.xl1.l1 l.xdut.xtank2.xl1.l1 5.461374e-03
K_tank1_tank2_14 l.xdut.xtank1.xl1.l1 l.xdut.xtank2.xl1.l4 5.461374e-03
K_tank1_tank2_41 l.xdut.xtank1.xl1.l4 l.xdut.xtank2.xl1.l1 5.461374e-03
K_tank1_tank2_44 l.xdut.xtank1.xl1.l4 l.xdut.xtank2.xl1.l4 5.461374e-03
* tank1 and load: M -0.9785 pH, k -0.0008321, geometric sign -, bench sign +
K_tank1_load_11 l.xdut.xtank1.xl1.l1 l.xdut.xload.xl1.l1 6.540798e-04
K_tank1_load_14 l.xdut.xtank1.xl1.l1 l.xdut.xload.xl1.l4 6.540798e-04
K_tank1_load_41 l.xdut.xtank1.xl1.l4 l.xdut.xload.xl1.l1 6.540798e-04
K_tank1_load_44 l.xdut.xtank1.xl1.l4 l.xdut.xload.xl1.l4 6.540798e-04
* tank2 and load: M -0.9913 pH, k -0.001493, geometric sign -, bench sign +
K_tank2_load_11 l.xdut.xtank2.xl1.l1 l.xdut.xload.xl1.l1 1.174652e-03
K_tank2_load_14 l.xdut.xtank2.xl1.l1 l.xdut.xload.xl1.l4 1.174652e-03
K_tank2_load_41 l.xdut.xtank2.xl1.l4 l.xdut.xload.xl1.l1 1.174652e-03
K_tank2_load_44 l.xdut.xtank2.xl1.l4 l.xdut.xload.xl1.l4 1.174652e-03
* coil coupling: end

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Low end: vtune 0 with the switch on. Each run is 9 ns with a 1 ps step, 65 cycles of f0 or more, which
* settles both windows within 0.2 %. Reset before the second run, because a tran after alter starts from a
* broken operating point.
tran 1p 9n 0 1p
wrdata edges_low.txt v(t1p) v(t1n) v(out3p) v(out3n) i(vdd) v(vdd) v(vddb) v(vss) v(vtune) v(sw) v(ibias) v(xdut.s1p) v(xdut.s1n) v(xdut.tap) v(xdut.tailg) v(xdut.bpp) v(xdut.bpn) v(xdut.bgp) v(xdut.bgn) v(xdut.btail) v(xdut.bref)

* High end: vtune 1.2 V with the switch off
reset
alter vtune dc=1.2
alter vsw dc=0
tran 1p 9n 0 1p
wrdata edges_high.txt v(t1p) v(t1n) v(out3p) v(out3n) i(vdd) v(vdd) v(vddb) v(vss) v(vtune) v(sw) v(ibias) v(xdut.s1p) v(xdut.s1n) v(xdut.tap) v(xdut.tailg) v(xdut.bpp) v(xdut.bpn) v(xdut.bgp) v(xdut.bgn) v(xdut.btail) v(xdut.bref)
.endc
.end
