* Stand-in for a flat extracted ftvco with rc parasitics: each pair side is split in two
.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
XM1 t1p__2 t1n__4 s1p vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1
XM2 t1p t1n__5 s1p__1 vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1
XM3 t1n__3 t1p s1n vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1
XM4 t1n t1p__6 s1n__1 vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1
XM5 vtune t1p__3 vtune vss sg13_lv_nmos w=100u l=0.3u ng=20 m=1
XM6 vtune t1n__2 vtune vss sg13_lv_nmos w=100u l=0.3u ng=20 m=1
XM7 bpp sw vss vss sg13_lv_nmos w=60u l=0.13u ng=16 m=1
XM8 bpn sw vss vss sg13_lv_nmos w=60u l=0.13u ng=16 m=1
XM9 t1p__x t1n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM10 xt1n t1p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM11 tap tailg vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 m=1
XL1 t1p tap t1n vss inductor3 w=8u s=2.1u d=170u nr_r=2
R1 t1p t1p__2 0.21
R2 t1p t1p__3 0.18
R3 t1p t1p__6 0.3
R4 t1n t1n__2 0.19
R5 t1n t1n__3 0.21
R6 t1n t1n__4 0.33
R7 t1n t1n__5 0.31
C1 t1p__2 vss 1.1f
C2 t1n__3 vss 1.2f
.ends ftvco
