* Extracted ftvco written by hand for the edges and startup tests, in the form desta.extract gives: kit
* devices flat in the cell and renumbered, wire resistors between the pieces NET__k of a net, and each
* spiral in a wrapper cell named after its schematic instance
.subckt ftvco_xtank1 la lc lb sub
XL1 la lc lb sub inductor3 w=8u s=2.1u d=170u nr_r=2 shunt=0
.ends ftvco_xtank1

.subckt ftvco_xtank2 la lc lb sub
XL1 la lc lb sub inductor3 w=6u s=2.1u d=60u nr_r=2 shunt=0
.ends ftvco_xtank2

.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
XM1 t1p__1 t1n__2 s1p__1 vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 pre_layout=0
XM2 t1p__2 t1n__1 s1p vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 pre_layout=0
XM3 t1n__1 t1p__2 s1n__1 vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 pre_layout=0
XM4 t1n__2 t1p__1 s1n vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1 pre_layout=0
XM5 vtune t1p__3 vtune vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1 pre_layout=0
XM6 vtune__1 t1n__3 vtune vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1 pre_layout=0
XM7 tap__1 tailg vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 m=1 pre_layout=0
XM8 vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 pre_layout=0
XM9 ibias ibias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1 pre_layout=0
Xtank1 t1p tap t1n vss ftvco_xtank1
Xtank2 s1p vss s1n vss ftvco_xtank2
Rw1 t1p t1p__1 0.21
Rw2 t1p t1p__2 0.19
Rw3 t1p t1p__3 0.35
Rw4 t1n t1n__1 0.2
Rw5 t1n t1n__2 0.22
Rw6 t1n t1n__3 0.33
Rw7 s1p s1p__1 0.41
Rw8 s1n s1n__1 0.39
Rw9 vtune vtune__1 1.2
Rw10 tap tap__1 0.05
Rf ibias tailg 560k
Cw0 t1p__1 vss 1.3f
Cw1 t1n__2 vss 1.2f
Cw2 s1p__1 vss 0.8f
CL1a t1p vss 9.6f
CL1b t1n vss 9.6f
.ends ftvco
