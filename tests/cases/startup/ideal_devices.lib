* Ideal stand-in for the kit's NMOS

* Drain current gm x Vgs, exactly linear, so that the pair's negative conductance is exactly -gm/2
.subckt ideal_nmos d g s b gm=1m
G1 d s g s {gm}
.ends ideal_nmos

