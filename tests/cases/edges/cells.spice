* Stand-in ftvco for the edges post: pair, varactors, tail and a two-level output buffer

.subckt pair da db sa sb vss
XMA da db sa vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1
XMB db da sb vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1
.ends pair

.subckt varactor g c vss
XV c g c vss sg13_lv_nmos w=120u l=0.25u ng=24 m=1
.ends varactor

.subckt stage in out vdd vss
XMN mid in vss vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMP mid in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMO out mid vss vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
.ends stage

.subckt buffer inp inn outp outn vdd vss
Xsp inp outp vdd vss stage
Xsn inn outn vdd vss stage
.ends buffer

.subckt ftvco vdd vddb vss vtune sw ibias out3p out3n t1p t1n
Xcore t1p t1n s1p s1n vss pair
Xvaractor_p t1p vtune vss varactor
Xvaractor_n t1n vtune vss varactor
XMtail tap tailg vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 m=1
Rfilter ibias tailg 50k
Xcap t1p vss cap_cmim w=6u l=6u
Xbuf s1p s1n out3p out3n vddb vss buffer
.ends ftvco
