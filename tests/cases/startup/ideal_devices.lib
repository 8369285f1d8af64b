* Ideal stand-ins for the kit's NMOS

* Drain current gm_w x w x m x Vgs, exactly linear, so that the pair's negative conductance is exactly
* -gm/2. With rfmode=1 a drain loss of g_rf_w x w x m is added, so that the RF rewrite shows in Goff.
.subckt ideal_nmos d g s b w=1u l=0.13u ng=1 m=1 rfmode=0 gm_w=0 g_rf_w=0
G1 d s g s {gm_w*w*m}
Grf d s d s {rfmode*g_rf_w*w*m}
.ends ideal_nmos

* Varactor between gate and drain: capacitance and conductance per width, times w x m, and a loss that
* only rfmode=1 adds
.subckt ideal_varactor_nmos d g s b w=1u l=0.25u ng=1 m=1 rfmode=0 c_w=0 g_w=0 g_rf_w=0
C1 g d {c_w*w*m}
G1 g d g d {(g_w+rfmode*g_rf_w)*w*m}
.ends ideal_varactor_nmos
