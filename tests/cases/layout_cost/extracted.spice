* Hand network for the layout cost: t1p fed at t1p__1 by the tank-1 wrapper
* X1 drain through Rw0 and Rw1 in series: 10 + 20 = 30 Ohm
* X2 gate through Rw2 and Rw3 in parallel: 30 * 60 / 90 = 20 Ohm
* t1p capacitance: 10 + 30 = 40 fF to vss (30 fF of it spiral metal), 3 + 4 = 7 fF to t1n,
* 2 fF to vtune, 1 fF within the net
.subckt ftvco vss vtune t1p t1n
X1 t1p__3 t1n__1 s1p__1 vss sg13_lv_nmos w=64u l=0.13u ng=32
X2 vtune__1 t1p__4 vtune__1 vss sg13_lv_nmos w=120u l=0.25u ng=24
Cw0 t1p__2 vss 10f
Cw1 t1p__3 t1n__1 3f
Cw2 vtune__1 t1p__4 2f
Cw3 t1p__4 t1n__1 4f
Cw4 t1p__1 t1p__3 1f
Cw5 s1p__1 vss 5f
Rw0 t1p__1 t1p__2 10
Rw1 t1p__2 t1p__3 20
Rw2 t1p__1 t1p__4 30
Rw3 t1p__1 t1p__4 60
Rfloat0 s1p__1 vss 1e15
Xtank1 t1p__1 tap t1n__1 vss ftvco_xtank1
CL1a t1p__1 vss 30f
CL1b t1n__1 vss 30f
.ends ftvco

.subckt ftvco_xtank1 la lc lb sub
XL1 la lc lb sub inductor3 w=8u s=2.1u d=170u nr_r=2 shunt=0
.ends ftvco_xtank1
