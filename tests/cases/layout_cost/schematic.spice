* Hand schematic for the layout cost's part names
.subckt pair da db sa sb vss
XMA da db sa vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1
XMB db da sb vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1
.ends pair

.subckt varactor g c vss
XV c g c vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1
.ends varactor

.subckt ftvco vss vtune t1p t1n
Xcore t1p t1n s1p s1n vss pair
Xvaractor_p t1p vtune vss varactor
.ends ftvco
